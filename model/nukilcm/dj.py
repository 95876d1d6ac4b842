import argparse
import math
import sys

import numpy as np

from nukilcm.waveform import MeasurementError, crossings, print_figures, read_table

PHASES = ["ph0", "ph1", "ph2", "ph3", "ph4"]
COLUMNS = PHASES + ["vring"]


def window_edges(edges, start, stop, period, name, count=None):
    """Rising edges from start up to stop, each one period or so after the last.

    Where count is given, the count edges from the first at or after start, so
    that an edge near either end of the window is never counted twice or lost.
    A missing edge, a glitch or a slip of the ring shows as an interval far
    from period and fails.
    """
    if count is None:
        inside = edges[(edges >= start) & (edges < stop)]
    else:
        inside = edges[edges >= start][:count]
        if len(inside) < count:
            raise MeasurementError(f"{name} has only {len(inside)} rising edges after {start:.4e} s, {count} needed")
    if len(inside) < 3:
        raise MeasurementError(f"{name} has only {len(inside)} rising edges from {start:.4e} to {stop:.4e} s")
    intervals = np.diff(inside)
    if np.any(intervals < 0.5 * period) or np.any(intervals > 1.5 * period):
        worst = intervals[np.argmax(np.abs(intervals - period))]
        raise MeasurementError(f"{name} has an interval of {worst * 1e12:.1f} ps against {period * 1e12:.1f} ps "
                               f"from {start:.4e} to {stop:.4e} s")
    return inside


def locked_deviation(edges, period, tolerance=5e-4, name="phase"):
    """Deviations of locked edges from a line of slope period with a fitted offset.

    The edges are locked when their mean interval lies within tolerance of
    period, else the train is not locked and the measurement fails.
    """
    mean = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(mean / period - 1) > tolerance:
        raise MeasurementError(f"{name} is not locked: mean period {mean * 1e12:.4f} ps against "
                               f"{period * 1e12:.4f} ps, {100 * (mean / period - 1):+.4f} %")
    deviation = edges - period * np.arange(len(edges))
    return deviation - np.mean(deviation)


def reference_pattern(deviation, ratio):
    """Split locked deviations over whole reference periods into the pattern that
    repeats every reference period, one mean for each of the ratio cycles, and the
    rest.

    The injection moves the cycles near its edge by the same amount in every
    period. A supply tone with a whole number of periods in the record has no
    mean in any cycle, so it stays whole in the rest.
    """
    if len(deviation) % ratio:
        raise MeasurementError(f"{len(deviation)} edges are not whole reference periods of {ratio} cycles")
    pattern = deviation.reshape(-1, ratio).mean(axis=0)
    return pattern, deviation - np.tile(pattern, len(deviation) // ratio)


def free_deviation(edges):
    """Deviations of edges from a fitted straight line, and the line's slope."""
    count = np.arange(len(edges))
    slope, offset = np.polyfit(count, edges, 1)
    return edges - (offset + slope * count), slope


def peak_to_peak(deviation):
    return float(np.max(deviation) - np.min(deviation))


def worst_phase(values):
    """Name and value of the largest of a dict of figures."""
    if not values:
        raise MeasurementError("no phase to judge")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def tone_phasor(time, value, tone, start, slope=False):
    """Complex amplitude X of value = c + Re(X exp(j w (t - start))) at the tone,
    fitted by least squares, with a term in time when slope is set."""
    angle = 2 * math.pi * tone * (time - start)
    columns = [np.ones_like(time), np.cos(angle), np.sin(angle)]
    if slope:
        columns.append(time - np.mean(time))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return complex(solution[1], -solution[2])


def supply_phasor(table, start, stop, tone, tone_start, amplitude):
    """Ring supply's phasor at the tone over a window, which must carry the stated
    amplitude within 10 %."""
    mask = (table["time"] >= start) & (table["time"] <= stop)
    phasor = tone_phasor(table["time"][mask], table["vring"][mask], tone, tone_start)
    if abs(abs(phasor) / amplitude - 1) > 0.1:
        raise MeasurementError(f"the ring supply carries {abs(phasor) * 1e3:.3f} mV at the tone, "
                               f"not {amplitude * 1e3:.3f} mV")
    return phasor


def quiet_supply(table, start, stop, amplitude):
    """Fail when the ring supply moves by a tenth of the tone's amplitude or more
    over a window that should be quiet."""
    mask = (table["time"] >= start) & (table["time"] <= stop)
    swing = peak_to_peak(table["vring"][mask])
    if swing >= 0.1 * amplitude:
        raise MeasurementError(f"the ring supply moves by {swing * 1e3:.3f} mV in the quiet window")


def supply_sensitivity(edges, deviation, supply, tone, tone_start, vdd):
    """Normalized d ln f / d ln V of a ring from its edges' deviations and the
    supply's phasor, as a complex number.

    The edges come early where the frequency is high, so the deviation is
    minus the integral of the fractional frequency, and the fractional
    frequency's phasor is -j w times the deviation's.
    """
    omega = 2 * math.pi * tone
    deviation_phasor = tone_phasor(edges, deviation, tone, tone_start, slope=True)
    return -1j * omega * deviation_phasor * vdd / supply


def check_window(table, start, stop):
    if stop <= start:
        raise MeasurementError(f"the window from {start:.4e} to {stop:.4e} s is empty")
    if table["time"][0] > start or table["time"][-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the record from {table['time'][0]:.4e} to {table['time'][-1]:.4e} s "
                               f"does not cover {start:.4e} to {stop:.4e} s")


def phase_edges(table, vdd):
    return {name: crossings(table["time"], table[name], vdd / 2, rising=True) for name in PHASES}


def whole_periods(length, period, name):
    count = length / period
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise MeasurementError(f"the {name} of {length:.4e} s is not a whole number of {period:.4e} s periods")
    return round(count)


def locked_figures(table, vdd, reference_period, ratio, quiet, window, tone, tone_start, amplitude,
                   quiet_limit=None):
    """pp_ps and quiet_pp_ps of an injection-locked run whose supply tone starts
    at tone_start, between the quiet window and the measured window.

    Each figure leaves out the pattern that repeats every reference period, which
    the quiet window shows without the tone and which is printed beside as
    pattern_pp_ps. total_pp_ps keeps it.
    """
    for start, stop in (quiet, window):
        check_window(table, start, stop)
    if whole_periods(window[1] - window[0], 1 / tone, "window") < 2:
        raise MeasurementError("the window holds less than two periods of the tone")
    if quiet[1] > tone_start or window[0] < tone_start:
        raise MeasurementError("the quiet window must end and the window start after the tone starts")
    quiet_supply(table, *quiet, amplitude)
    supply_phasor(table, *window, tone, tone_start, amplitude)
    period = reference_period / ratio
    edges = phase_edges(table, vdd)
    counts = {}
    for label, (start, stop) in (("quiet", quiet), ("window", window)):
        counts[label] = ratio * whole_periods(stop - start, reference_period, f"{label} window")
    quiet_pp = {}
    window_pp = {}
    total_pp = {}
    pattern_pp = {}
    errors = []
    for name in PHASES:
        inside = window_edges(edges[name], *quiet, period, name, counts["quiet"])
        pattern, rest = reference_pattern(locked_deviation(inside, period, name=f"{name} in the quiet window"), ratio)
        quiet_pp[name] = peak_to_peak(rest)
        pattern_pp[name] = peak_to_peak(pattern)
        inside = window_edges(edges[name], *window, period, name, counts["window"])
        deviation = locked_deviation(inside, period, name=name)
        window_pp[name] = peak_to_peak(reference_pattern(deviation, ratio)[1])
        total_pp[name] = peak_to_peak(deviation)
        errors.append((inside[-1] - inside[0]) / (len(inside) - 1) / period - 1)
    worst_name, worst = worst_phase(window_pp)
    quiet_name, quiet_worst = worst_phase(quiet_pp)
    figures = {
        "pp_ps": worst * 1e12,
        "pp_phase": PHASES.index(worst_name),
        "quiet_pp_ps": quiet_worst * 1e12,
        "total_pp_ps": worst_phase(total_pp)[1] * 1e12,
        "pattern_pp_ps": worst_phase(pattern_pp)[1] * 1e12,
    }
    for name in PHASES:
        figures[f"pp_{name}_ps"] = window_pp[name] * 1e12
    figures["period_error_max_pct"] = 100 * max(errors, key=abs)
    if quiet_limit is not None and quiet_worst > quiet_limit:
        raise MeasurementError(f"{quiet_name} moves by {quiet_worst * 1e12:.3f} ps in the quiet window, "
                               f"over {quiet_limit * 1e12:.3f} ps: the run has not settled")
    return figures


def free_figures(table, vdd, window, tone, tone_start, amplitude, nominal_period):
    """free_pp_ps, the free-running frequency and the supply sensitivity of a run
    without injection."""
    check_window(table, *window)
    if whole_periods(window[1] - window[0], 1 / tone, "window") < 2:
        raise MeasurementError("the window holds less than two periods of the tone")
    if window[0] < tone_start:
        raise MeasurementError("the window must start after the tone starts")
    supply = supply_phasor(table, *window, tone, tone_start, amplitude)
    edges = phase_edges(table, vdd)
    window_pp = {}
    sensitivities = {}
    periods = []
    for name in PHASES:
        inside = window_edges(edges[name], *window, nominal_period, name)
        deviation, slope = free_deviation(inside)
        window_pp[name] = peak_to_peak(deviation)
        sensitivities[name] = supply_sensitivity(inside, deviation, supply, tone, tone_start, vdd)
        periods.append(slope)
    worst_name, worst = worst_phase(window_pp)
    sensitivity = sensitivities["ph0"]
    spread = max(abs(value - sensitivity) for value in sensitivities.values())
    if spread > 0.05 * abs(sensitivity) + 0.01:
        raise MeasurementError(f"the phases disagree on the supply sensitivity by {spread:.4f}")
    signed = math.copysign(abs(sensitivity), sensitivity.real)
    return {
        "free_pp_ps": worst * 1e12,
        "free_pp_phase": PHASES.index(worst_name),
        "free_frequency_ghz": 1e-9 / float(np.mean(periods)),
        "supply_sensitivity": signed,
        "supply_phase_deg": math.degrees(math.atan2(sensitivity.imag, sensitivity.real)),
    }


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m nukilcm.dj",
                                     description="supply-induced jitter of the phases, locked and free-running")
    parser.add_argument("mode", choices=["locked", "free"])
    parser.add_argument("record", help="wrdata file of ph0 to ph4 and vring")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--quiet", type=float, nargs=2, metavar=("START", "STOP"), help="locked only")
    parser.add_argument("--quiet-limit", type=float, help="largest quiet deviation, s")
    parser.add_argument("--reference-period", type=float, default=4e-9)
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--tone", type=float, default=20e6)
    parser.add_argument("--tone-start", type=float, required=True)
    parser.add_argument("--amplitude", type=float, default=1e-3)
    options = parser.parse_args(arguments)
    table = read_table(options.record, COLUMNS)
    if options.mode == "locked":
        if options.quiet is None:
            raise MeasurementError("a locked run needs --quiet")
        figures = locked_figures(table, options.vdd, options.reference_period, options.ratio, options.quiet,
                                 options.window, options.tone, options.tone_start, options.amplitude,
                                 options.quiet_limit)
    else:
        figures = free_figures(table, options.vdd, options.window, options.tone, options.tone_start,
                               options.amplitude, options.reference_period / options.ratio)
    print_figures(figures, sys.stdout)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        raise SystemExit(f"dj: {error}")
