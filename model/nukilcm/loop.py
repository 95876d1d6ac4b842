import argparse
import math

import numpy as np

from nukilcm import injection
from nukilcm.tuning import read_tuning_log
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


def tracking_share(path=injection.TRACKING_FILTER):
    """Share of its window in which one side must read before the tracking filter
    steps, THRESHOLD / WINDOW from the filter's parameters."""
    window, threshold = injection.tracking_filter(path)
    return threshold / window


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


def locked_window(table, vdd, ratio, reference_frequency, stop, window=10):
    """Edges, lock figures and the last window of whole reference periods of a
    run that must have reached stop."""
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the run stopped at {table['time'][-1]:.4e} s of {stop:.4e} s")
    half = vdd / 2
    reference_edges = crossings(table["time"], table["ref"], half, rising=True)
    clock_edges = crossings(table["time"], table["ph0"], half, rising=True)
    if len(reference_edges) < window + 2:
        raise MeasurementError(f"only {len(reference_edges)} reference edges")
    lock = lock_figures(reference_edges, clock_edges, ratio, window=window)
    start = reference_edges[-window - 1]
    return reference_edges, lock, start, start + window / reference_frequency


def loop_figures(table, vdd, ratio, reference_frequency, steps, stop, window=10):
    _, lock, start, stop = locked_window(table, vdd, ratio, reference_frequency, stop, window)
    half = vdd / 2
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


def resting_codes(frequencies, target, curve):
    """Highest and lowest codes of one band and range whose resting edge the
    detector sees inside its window, of the codes around the preset, from their
    free-running frequencies {code: Hz}.

    A code's resting offset is where its drift each period meets the correction,
    and the detector reads early or late once that offset lies more than tdz from
    the window's centre. Only the run of held codes that holds the held code
    nearest the target counts, so that a stray code across a gap is not taken.
    A window off its centre holds codes to one side of the target only.
    """
    if not frequencies:
        raise MeasurementError("no codes to judge")
    held = set()
    for code, frequency in frequencies.items():
        try:
            rest = injection.rest_point(curve, frequency / target - 1)
        except MeasurementError:
            continue
        if abs(rest - curve.window_offset) < curve.tdz:
            held.add(code)
    if not held:
        raise MeasurementError("no code measured around the preset rests inside the detector's window")
    nearest = min(held, key=lambda code: abs(frequencies[code] - target))
    high = low = nearest
    while high + 1 in held:
        high += 1
    while low - 1 in held:
        low -= 1
    return high, low, nearest


def agreement(offsets, steps, curve, error, reference_frequency):
    """Bandwidths of the transistor loop's step responses against the model's for
    the same steps from the same rest point, and the larger error in percent.
    steps holds (name, period, size), size positive for a reference moved later."""
    figures = {}
    worst = 0.0
    for name, period, size in steps:
        measured = injection.bandwidth(step_response(offsets, period), reference_frequency)
        _, model_offsets = injection.phase_step(curve, error, size)
        predicted = injection.bandwidth(injection.step_beta(model_offsets), reference_frequency)
        figures[f"bw_loop_{name}_mhz"] = measured / 1e6
        figures[f"bw_model_{name}_mhz"] = predicted / 1e6
        worst = max(worst, 100 * abs(measured - predicted) / predicted)
    figures["bw_err_pct"] = worst
    return figures


def rest_figures(table, vdd, ratio, reference_frequency, stop, window=10, share=None):
    """Lock and spur of a resting-code run, and how often the detector spoke in
    its last window. A held code reads one way in less than the tracking filter's
    share of the window."""
    if share is None:
        share = tracking_share()
    reference_edges, lock, start, stop = locked_window(table, vdd, ratio, reference_frequency, stop, window)
    half = vdd / 2
    reads = {name: int(sum(np.interp(edge + 0.5 / reference_frequency, table["time"], table[name]) > half
                           for edge in reference_edges[-window - 1 : -1]))
             for name in ("early", "late")}
    return {
        "locked": lock["locked"],
        "spur_dbc": spur_dbc(table["time"], table["ph0"], start, stop, ratio * reference_frequency, reference_frequency),
        "detector_reads": reads["early"] + reads["late"],
        "held": int(max(reads.values()) < share * window),
    }


def worst_spur(main_spur, rests):
    """Worse spur of the codes that tracking holds: the main run's own code, which
    its tracking filter keeps, and each resting run whose detector reads one way
    in less than the filter's share of its window. A code that reads one way more
    often is one that tracking would step away from."""
    return max([main_spur] + [rest["spur_dbc"] for rest in rests if rest["held"]])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="figures of the closed-loop runs")
    commands = parser.add_subparsers(dest="command", required=True)
    resting = commands.add_parser("resting", help="codes that tracking holds around the preset")
    resting.add_argument("log")
    resting.add_argument("--correction", required=True)
    resting.add_argument("--range", type=int, required=True)
    resting.add_argument("--band", type=int, required=True)
    resting.add_argument("--code", type=int, required=True)
    resting.add_argument("--target", type=float, required=True)
    run = commands.add_parser("run", help="figures of the main run and the resting-code runs")
    run.add_argument("data")
    run.add_argument("--vdd", type=float, required=True)
    run.add_argument("--ratio", type=int, default=16)
    run.add_argument("--reference", type=float, default=250e6)
    run.add_argument("--stop", type=float, required=True, help="end time of the main transient")
    run.add_argument("--step", action="append", default=[], help="NAME:PERIOD:SIZE of a phase step, size in s")
    run.add_argument("--offsets", help="file for the phase offset of each period")
    run.add_argument("--correction", required=True)
    run.add_argument("--error", type=float, required=True, help="preset code's frequency error, percent")
    run.add_argument("--rest", action="append", default=[], help="waveform of a resting-code run")
    run.add_argument("--rest-stop", type=float, help="end time of the resting-code runs")
    options = parser.parse_args(arguments)
    curve = injection.read_curve(options.correction)

    if options.command == "resting":
        table = read_tuning_log(options.log)
        frequencies = {code: frequency for (range_, band, code), frequency in table.items()
                       if range_ == options.range and band == options.band}
        if options.code not in frequencies:
            raise MeasurementError(f"the preset code {options.code} was not measured")
        high, low, nearest = resting_codes(frequencies, options.target, curve)
        print_figures({
            "preset_error_pct": 100 * (frequencies[options.code] / options.target - 1),
            "rest_high": high,
            "rest_low": low,
            "rest_nearest": nearest,
            "rest_nearest_error_pct": 100 * (frequencies[nearest] / options.target - 1),
        })
        return

    steps = []
    for item in options.step:
        try:
            name, period, size = item.split(":")
            steps.append((name, int(period), float(size)))
        except ValueError:
            raise MeasurementError(f"unreadable step {item}") from None
    table = read_table(options.data, COLUMNS)
    figures, lock = loop_figures(table, options.vdd, options.ratio, options.reference,
                                 [(name, period) for name, period, _ in steps], options.stop)
    figures.update(agreement(lock["offsets"], steps, curve, options.error / 100, options.reference))
    if options.rest:
        if options.rest_stop is None:
            raise MeasurementError("resting-code runs need --rest-stop")
        rests = []
        for name, path in zip(("high", "low"), options.rest):
            rest = rest_figures(read_table(path, COLUMNS), options.vdd, options.ratio, options.reference,
                                options.rest_stop)
            for key, value in rest.items():
                figures[f"rest_{name}_{key}"] = value
            rests.append(rest)
        figures["spur_preset_dbc"] = figures.pop("spur_dbc")
        figures["spur_dbc"] = worst_spur(figures["spur_preset_dbc"], rests)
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
