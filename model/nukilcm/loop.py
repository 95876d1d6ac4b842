import argparse
import math

import numpy as np

from nukilcm.waveform import (
    MeasurementError,
    average_power,
    crossings,
    lock_figures,
    print_figures,
    read_table,
    spur_dbc,
)

COLUMNS = ["ref", "ph0", "div", "supply", "ring_supply", "early", "late"]


def step_response(offsets, step_period, count=6):
    """Share of a reference phase step removed each period, from the phase offsets
    that follow the step.

    Successive differences of an exponential settling fall by the same ratio
    whatever its final value, so no settled offset is needed.
    """
    differences = np.diff(offsets[step_period : step_period + count])
    ratios = differences[1:] / differences[:-1]
    ratios = ratios[np.isfinite(ratios) & (np.abs(differences[:-1]) > 1e-15)]
    if len(ratios) == 0:
        return math.nan
    return float(1 - np.median(ratios))


def loop_figures(table, vdd, ratio, reference_frequency, steps, stop, window=10):
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the run stopped at {table['time'][-1]:.4e} s of {stop:.4e} s")
    half = vdd / 2
    reference_edges = crossings(table["time"], table["ref"], half, rising=True)
    clock_edges = crossings(table["time"], table["ph0"], half, rising=True)
    if len(reference_edges) < window + 2:
        raise MeasurementError(f"only {len(reference_edges)} reference edges")
    lock = lock_figures(reference_edges, clock_edges, ratio, window=window)
    start = reference_edges[-window - 1]
    stop = start + window / reference_frequency
    carrier = ratio * reference_frequency
    figures = {
        "locked": lock["locked"],
        "spread_ps": lock["spread_ps"],
        "offset_ps": float(np.median(lock["offsets"][-window:])) * 1e12,
        "start_error_ps": (lock["offsets"][0] - np.median(lock["offsets"][-window:])) * 1e12,
        "spur_dbc": spur_dbc(table["time"], table["ph0"], start, stop, carrier, reference_frequency),
        "power_mw": 1e3 * (
            average_power(table["time"], table["supply"], vdd, start, stop)
            + average_power(table["time"], table["ring_supply"], vdd, start, stop)
        ),
        "ring_power_mw": 1e3 * average_power(table["time"], table["ring_supply"], vdd, start, stop),
    }
    divider_edges = crossings(table["time"], table["div"], half, rising=True)
    late_edges = divider_edges[divider_edges > start]
    if len(late_edges) >= 2:
        figures["div_period_ns"] = float(np.mean(np.diff(late_edges))) * 1e9
    else:
        figures["div_period_ns"] = 0.0
    for name, period in steps:
        figures[f"beta_{name}"] = step_response(lock["offsets"], period)
    return figures, lock


def main():
    parser = argparse.ArgumentParser(description="figures of a closed-loop run")
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--reference", type=float, default=250e6)
    parser.add_argument("--stop", type=float, required=True, help="end time of the transient")
    parser.add_argument("--step", action="append", default=[], help="NAME:PERIOD of a phase step")
    parser.add_argument("--offsets", help="file for the phase offset of each period")
    options = parser.parse_args()
    steps = []
    for item in options.step:
        name, period = item.split(":")
        steps.append((name, int(period)))
    table = read_table(options.data, COLUMNS)
    figures, lock = loop_figures(table, options.vdd, options.ratio, options.reference, steps, options.stop)
    if options.offsets:
        with open(options.offsets, "w") as stream:
            for period, (count, offset) in enumerate(zip(lock["counts"], lock["offsets"])):
                stream.write(f"{period} {count} {offset * 1e12:.3f}\n")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"loop: {error}")
