import argparse
import sys

import numpy as np

from nukilcm.isf import read_columns
from nukilcm.waveform import MeasurementError


def settle_time(time, values, finals, tolerances):
    """Last time that any vector lies beyond its tolerance of its final value,
    interpolated between the last sample outside and the next. None if the last
    sample is still outside."""
    outside = np.zeros(len(time), dtype=bool)
    for value, final, tolerance in zip(values, finals, tolerances):
        outside |= np.abs(value - final) > tolerance
    if outside[-1]:
        return None
    if not np.any(outside):
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    settled = time[last]
    for value, final, tolerance in zip(values, finals, tolerances):
        before = abs(value[last] - final) - tolerance
        after = abs(value[last + 1] - final) - tolerance
        if before > 0:
            settled = max(settled, time[last] + before / (before - after) * (time[last + 1] - time[last]))
    return float(settled)


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling of vsn and vsp from a discharged start")
    parser.add_argument("data")
    parser.add_argument("--point", type=float, nargs=2, required=True, metavar=("VSN", "VSP"))
    parser.add_argument("--other", type=float, nargs=2, required=True, metavar=("VSN", "VSP"),
                        help="operating point one code away, which sets half an LSB as the tolerance")
    parser.add_argument("--limit", type=float, required=True)
    options = parser.parse_args(argv)
    tolerances = [abs(a - b) / 2 for a, b in zip(options.point, options.other)]
    try:
        if min(tolerances) <= 0:
            raise MeasurementError("one code away leaves vsn or vsp unchanged")
        table = read_columns(options.data, ["vsn", "vsp"])
        time, values = table["time"], [table["vsn"], table["vsp"]]
        settled = settle_time(time, values, options.point, tolerances)
    except MeasurementError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"half_lsb_vsn_uv = {tolerances[0] * 1e6:.4g}")
    print(f"half_lsb_vsp_uv = {tolerances[1] * 1e6:.4g}")
    if settled is None:
        print(f"settle: vsn or vsp is still outside half an LSB at {time[-1] * 1e9:.1f} ns", file=sys.stderr)
        return 1
    print(f"bias_settle_ns = {settled * 1e9:.4g}")
    if settled > options.limit:
        print(f"settle: bias settles at {settled * 1e9:.1f} ns, after {options.limit * 1e9:.0f} ns", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
