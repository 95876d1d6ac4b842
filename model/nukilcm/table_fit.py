import argparse
import json
import math
import shlex
import sys

import numpy as np

from nukilcm.tuning import BANDS, RANGES, TABLE_CODES, read_log
from nukilcm.waveform import MeasurementError

MIDDLE = 32
# band whose runs at every range carry each end code's change with range
RANGE_BAND = {0: 0, 63: 7}


def merged_points(paths):
    """{(range, band, code): frequency} of several tuning logs of one corner.
    A setting measured in two logs must agree to 1e-4."""
    corner = None
    points = {}
    for path in paths:
        log = read_log(path)
        if log["corner"] is not None:
            if corner not in (None, log["corner"]):
                raise MeasurementError(f"{path}: corner {log['corner']}, the other logs {corner}")
            corner = log["corner"]
        for setting, frequency in log["points"].items():
            if setting in points and abs(points[setting] / frequency - 1) > 1e-4:
                raise MeasurementError(f"{setting} measured as {points[setting]:.6e} and {frequency:.6e} Hz")
            points[setting] = frequency
    if corner is None:
        raise MeasurementError("no log names its corner")
    return corner, points


def fitted_middles(points, anchor_range):
    """Code 32 of every range and band, {(range, band): frequency}, fitted.

    Code 32 is measured at every band of the anchor range. At another range it is
    the ratio to the anchor range, in log frequency, interpolated over bands 0 and
    7 of that range. The range trim scales the whole ring's current, so that ratio
    moves little and smoothly with the band.
    """
    for band in BANDS:
        if (anchor_range, band, MIDDLE) not in points:
            raise MeasurementError(f"range {anchor_range} lacks code {MIDDLE} at band {band}")
    ends = (BANDS[0], BANDS[-1])
    middles = {}
    for range_ in RANGES:
        ratios = []
        for band in ends:
            if (range_, band, MIDDLE) not in points:
                raise MeasurementError(f"range {range_} lacks code {MIDDLE} at band {band}")
            ratios.append(math.log(points[(range_, band, MIDDLE)] / points[(anchor_range, band, MIDDLE)]))
        for band in BANDS:
            ratio = float(np.interp(band, ends, ratios))
            middles[(range_, band)] = points[(anchor_range, band, MIDDLE)] * math.exp(ratio)
    return middles


def logarithmic_span(points, setting):
    range_, band, code = setting
    middle = (range_, band, MIDDLE)
    if setting not in points or middle not in points:
        raise MeasurementError(f"range {range_} band {band} lacks code {code} or code {MIDDLE}")
    return math.log(points[setting] / points[middle])


def fitted_frequency(points, middles, anchor_range, range_, band, code):
    """Frequency of an end code (0 or 63) from code 32 of its own range and band.

    The span from code 32 to the end code, in log frequency, is interpolated over
    the bands measured at the anchor range, and moved to the other ranges by the
    change that one band (band 0 for code 0, band 7 for code 63) shows between
    the anchor range and that range. The range trim scales base and units
    together, so the span changes little with range, and that change barely
    depends on the band. Code 32 is the table's, fitted where it was not measured.
    """
    bands = [b for b in BANDS if (anchor_range, b, code) in points]
    if 0 not in bands or 7 not in bands:
        raise MeasurementError(f"range {anchor_range} lacks code {code} at band 0 or band 7")
    span = np.interp(band, bands, [logarithmic_span(points, (anchor_range, b, code)) for b in bands])
    other = RANGE_BAND[code]
    if range_ != anchor_range:
        span += logarithmic_span(points, (range_, other, code)) - logarithmic_span(points, (anchor_range, other, code))
    return middles[(range_, band)] * math.exp(span)


def fit_table(points, anchor_range):
    """Table of codes 0, 32 and 63 at every range and band, measured where a
    run exists and fitted elsewhere, with every other measured code, as
    {setting: (frequency, measured)}, and the largest error of the fit against
    the measured points that it does not use, in percent (None if none).
    An end code is fitted from its band's code 32 as the table holds it, so a
    check run whose code 32 is fitted checks both fits at once."""
    if anchor_range not in RANGES:
        raise MeasurementError(f"anchor range {anchor_range} out of bounds")
    table = {setting: (frequency, True) for setting, frequency in points.items()}
    fitted = fitted_middles(points, anchor_range)
    worst = None

    def check(value, measured):
        nonlocal worst
        error = 100 * abs(value / measured - 1)
        worst = error if worst is None else max(worst, error)

    for (range_, band), value in fitted.items():
        setting = (range_, band, MIDDLE)
        if setting not in points:
            table[setting] = (value, False)
        elif range_ != anchor_range and band not in (BANDS[0], BANDS[-1]):
            check(value, points[setting])
    middles = {(range_, band): table[(range_, band, MIDDLE)][0] for range_, band in fitted}
    for range_ in RANGES:
        for band in BANDS:
            for code in TABLE_CODES:
                if code == MIDDLE:
                    continue
                setting = (range_, band, code)
                anchor = range_ == anchor_range or band == RANGE_BAND[code]
                if setting in points and anchor:
                    continue
                value = fitted_frequency(points, middles, anchor_range, range_, band, code)
                if setting in points:
                    check(value, points[setting])
                else:
                    table[setting] = (value, False)
    return table, worst


def write_table(table, corner, made_by, path):
    points = [
        {"range": range_, "band": band, "code": code, "frequency_hz": frequency, "measured": measured}
        for (range_, band, code), (frequency, measured) in sorted(table.items())
    ]
    with open(path, "w") as stream:
        json.dump({"corner": corner, "made_by": made_by, "points": points}, stream, indent=1)
        stream.write("\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning table of every range and band, fitted where not measured")
    parser.add_argument("logs", nargs="+")
    parser.add_argument("--anchor-range", type=int, required=True, help="range with code 32 at every band and end codes at several bands")
    parser.add_argument("--output", required=True)
    parser.add_argument("--limit", type=float, required=True,
                        help="largest error of the fit against its check runs, in percent")
    options = parser.parse_args(argv)
    try:
        corner, points = merged_points(options.logs)
        table, worst = fit_table(points, options.anchor_range)
        if worst is None:
            raise MeasurementError("no measured end code checks the fit")
    except MeasurementError as error:
        print(f"table_fit: {error}", file=sys.stderr)
        return 1
    fitted = sum(1 for _, measured in table.values() if not measured)
    print(f"table_measured_points = {len(table) - fitted}")
    print(f"table_fitted_points = {fitted}")
    print(f"table_fit_check_pct = {worst:.4g}")
    if worst > options.limit:
        print(f"table_fit: the fit misses a measured end code by {worst:.3f} %, beyond {options.limit} %", file=sys.stderr)
        return 3
    command = shlex.join(["python3", "-m", "nukilcm.table_fit", *(argv if argv is not None else sys.argv[1:])])
    made_by = (f"{command}: code 32 measured at every band of range {options.anchor_range} and at bands 0 and 7 "
               f"of the others, codes 0 and 63 at several bands of range {options.anchor_range} and at band 0 or 7 of "
               f"the others, the rest fitted "
               f"({fitted} points, 'measured' false)")
    write_table(table, corner, made_by, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
