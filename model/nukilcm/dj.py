import argparse
import math
import sys

import numpy as np

from nukilcm.waveform import MeasurementError, crossings, print_figures, read_table

PHASES = ["ph0", "ph1", "ph2", "ph3", "ph4"]
COLUMNS = PHASES + ["vring"]
PULSE_COLUMNS = ["ref_pad", "fastb", "vring"]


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


def reference_pattern(deviation, ratio, time=None, tone=None, tone_start=0.0):
    """Split locked deviations into the pattern that repeats every reference period,
    one value for each of the ratio cycles, and the rest.

    The injection moves the cycles near its edge by the same amount in every
    period. Without a tone the pattern is each cycle's mean over whole periods.
    With the edges' times and a tone, the pattern is fitted together with a sine
    and cosine at the tone, so that the tone stays whole in the rest over any
    window of whole ring cycles. Over whole periods of both the two agree.
    """
    count = len(deviation)
    if tone is None:
        if count % ratio:
            raise MeasurementError(f"{count} edges are not whole reference periods of {ratio} cycles")
        pattern = deviation.reshape(-1, ratio).mean(axis=0)
        return pattern, deviation - np.tile(pattern, count // ratio)
    if time is None or len(time) != count:
        raise MeasurementError("a tone's fit needs the time of every edge")
    if count < 2 * ratio:
        raise MeasurementError(f"{count} edges are fewer than two reference periods of {ratio} cycles")
    cycle = np.arange(count) % ratio
    angle = 2 * math.pi * tone * (time - tone_start)
    columns = np.column_stack([cycle == k for k in range(ratio)] + [np.cos(angle), np.sin(angle)]).astype(float)
    solution, *_ = np.linalg.lstsq(columns, deviation, rcond=None)
    pattern = solution[:ratio] - np.mean(solution[:ratio])
    return pattern, deviation - pattern[cycle]


def free_deviation(edges, tone=None, tone_start=0.0):
    """Deviations of edges from a straight line, and the line's slope.

    With a tone the line is fitted together with a sine and cosine at the tone,
    so that over a window of one tone period the line takes none of the tone.
    """
    count = np.arange(len(edges))
    columns = [np.ones(len(edges)), count - np.mean(count)]
    if tone is not None:
        angle = 2 * math.pi * tone * (edges - tone_start)
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), edges, rcond=None)
    return edges - (solution[0] + solution[1] * (count - np.mean(count))), solution[1]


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


def drift(time, rest, tone, tone_start):
    """Change over the window of a line fitted to the rest beside a sine and cosine
    at the tone. A phase still settling from the start shows as a drift, which a
    settled run has not."""
    angle = 2 * math.pi * tone * (time - tone_start)
    centred = time - np.mean(time)
    columns = np.column_stack([np.ones_like(time), np.cos(angle), np.sin(angle), centred])
    solution, *_ = np.linalg.lstsq(columns, rest, rcond=None)
    return float(solution[3] * (time[-1] - time[0]))


def locked_figures(table, vdd, reference_period, ratio, window, tone, tone_start, amplitude, first_edge=None,
                   start_limit=None):
    """pp_ps of an injection-locked run with the supply tone on from tone_start,
    over a window of whole tone periods and whole ring cycles.

    pp_ps leaves out the pattern that repeats every reference period, printed
    beside as pattern_pp_ps. total_pp_ps keeps it. drift_ps is the largest
    drift over the window of a phase's rest. Where first_edge, the first
    reference edge's rise, is given, start_error_ps is the largest mean offset of
    a phase's sixteen cycles from 0.5 ns after it against the window's line, how
    far from its rest the ring started, and the run fails where that exceeds
    start_limit.
    """
    check_window(table, *window)
    length = window[1] - window[0]
    whole_periods(length, 1 / tone, "window")
    if window[0] < tone_start:
        raise MeasurementError("the window must start after the tone starts")
    supply_phasor(table, *window, tone, tone_start, amplitude)
    period = reference_period / ratio
    count = whole_periods(length, period, "window")
    edges = phase_edges(table, vdd)
    window_pp = {}
    total_pp = {}
    pattern_pp = {}
    drifts = {}
    starts = {}
    errors = []
    if first_edge is not None and first_edge + 0.5e-9 + reference_period > window[0]:
        raise MeasurementError("the first reference edge leaves no whole period before the window")
    for name in PHASES:
        inside = window_edges(edges[name], *window, period, name, count)
        deviation = locked_deviation(inside, period, name=name)
        pattern, rest = reference_pattern(deviation, ratio, inside, tone, tone_start)
        window_pp[name] = peak_to_peak(rest)
        total_pp[name] = peak_to_peak(deviation)
        pattern_pp[name] = peak_to_peak(pattern)
        drifts[name] = drift(inside, rest, tone, tone_start)
        errors.append((inside[-1] - inside[0]) / (len(inside) - 1) / period - 1)
        if first_edge is not None:
            start = window_edges(edges[name], first_edge + 0.5e-9, window[0], period, name, ratio)
            line = inside[0] - deviation[0] + period * np.round((start - inside[0]) / period)
            starts[name] = float(np.mean(start - line))
    worst_name, worst = worst_phase(window_pp)
    drift_name = max(drifts, key=lambda key: abs(drifts[key]))
    figures = {
        "pp_ps": worst * 1e12,
        "pp_phase": PHASES.index(worst_name),
        "total_pp_ps": worst_phase(total_pp)[1] * 1e12,
        "pattern_pp_ps": worst_phase(pattern_pp)[1] * 1e12,
        "drift_ps": drifts[drift_name] * 1e12,
    }
    for name in PHASES:
        figures[f"pp_{name}_ps"] = window_pp[name] * 1e12
    figures["period_error_max_pct"] = 100 * max(errors, key=abs)
    if first_edge is not None:
        start_name = max(starts, key=lambda key: abs(starts[key]))
        figures["start_error_ps"] = starts[start_name] * 1e12
        if start_limit is not None and abs(starts[start_name]) > start_limit:
            raise MeasurementError(f"{start_name} started {starts[start_name] * 1e12:.3f} ps from its rest, over "
                                   f"{start_limit * 1e12:.3f} ps: the run has not settled")
    return figures


def first_reference(free, pulse, vdd, reference_period, ratio, pulse_rise, lead, beta, earliest, window, tone,
                    tone_start=0.0):
    """Rise of the first reference edge that starts the locked run near its rest.

    The pulse timing run gives the delay from the reference's rise to the falling
    mid-supply crossing of fastb, the pulse generator's drive to the injector's
    ramp. At rest with the ring on frequency, n0's natural falling edge comes lead
    after that crossing, and a ring slow by a drift of d each reference period
    rests d / beta later. The free run from the same held start gives n0's
    natural falling edges and, over window, the ring's period fitted beside the
    tone. The first edge is the earliest at or after earliest.
    """
    check_window(pulse, pulse["time"][0], pulse["time"][-1])
    starts = crossings(pulse["time"], pulse["fastb"], vdd / 2, rising=False)
    starts = starts[starts > pulse_rise]
    if len(starts) != 1:
        raise MeasurementError(f"the pulse timing run has {len(starts)} pulses after the reference, not one")
    delay = starts[0] - pulse_rise
    check_window(free, *window)
    period = reference_period / ratio
    inside = window_edges(crossings(free["time"], free["ph0"], vdd / 2, rising=True), *window, period, "ph0")
    _, free_period = free_deviation(inside, tone, tone_start)
    drift_per_period = ratio * (free_period - period)
    falls = crossings(free["time"], free["n0"], vdd / 2, rising=False)
    rises = falls - lead - drift_per_period / beta - delay
    rises = rises[rises >= earliest]
    if len(rises) == 0:
        raise MeasurementError(f"no natural falling edge of n0 places the reference after {earliest:.4e} s")
    return {
        "first_rise": float(rises[0]),
        "pulse_delay_ps": delay * 1e12,
        "free_drift_ps": drift_per_period * 1e12,
    }


def free_figures(table, vdd, window, tone, tone_start, amplitude, nominal_period):
    """free_pp_ps, the free-running frequency and the supply sensitivity of a run
    without injection."""
    check_window(table, *window)
    if whole_periods(window[1] - window[0], 1 / tone, "window") < 1:
        raise MeasurementError("the window holds no whole period of the tone")
    if window[0] < tone_start:
        raise MeasurementError("the window must start after the tone starts")
    supply = supply_phasor(table, *window, tone, tone_start, amplitude)
    edges = phase_edges(table, vdd)
    window_pp = {}
    sensitivities = {}
    periods = []
    for name in PHASES:
        inside = window_edges(edges[name], *window, nominal_period, name)
        deviation, slope = free_deviation(inside, tone, tone_start)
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
    parser.add_argument("mode", choices=["locked", "free", "place"])
    parser.add_argument("record", help="wrdata file of ph0 to ph4 and vring, and n0 for a free run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--first-edge", type=float, help="locked only, rise of the first reference edge, s")
    parser.add_argument("--start-limit", type=float, help="locked only, largest start error, s")
    parser.add_argument("--reference-period", type=float, default=4e-9)
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--tone", type=float, default=20e6)
    parser.add_argument("--tone-start", type=float, default=0.0)
    parser.add_argument("--amplitude", type=float, default=1e-3)
    parser.add_argument("--pulse", help="place only, wrdata file of ref_pad, fastb and vring")
    parser.add_argument("--pulse-rise", type=float, help="place only, start of the reference's rise, s")
    parser.add_argument("--lead", type=float, help="place only, fastb's crossing to n0's natural falling edge at rest, s")
    parser.add_argument("--beta", type=float, default=0.34)
    parser.add_argument("--earliest", type=float, help="place only, earliest rise, s")
    options = parser.parse_args(arguments)
    if options.mode == "place":
        for name in ("pulse", "pulse_rise", "lead", "earliest"):
            if getattr(options, name) is None:
                raise MeasurementError(f"place needs --{name.replace('_', '-')}")
        figures = first_reference(read_table(options.record, COLUMNS + ["n0"]),
                                  read_table(options.pulse, PULSE_COLUMNS), options.vdd,
                                  options.reference_period, options.ratio, options.pulse_rise, options.lead,
                                  options.beta, options.earliest, options.window, options.tone, options.tone_start)
        print_figures(figures, sys.stdout)
        return
    if options.mode == "locked":
        table = read_table(options.record, COLUMNS)
        figures = locked_figures(table, options.vdd, options.reference_period, options.ratio, options.window,
                                 options.tone, options.tone_start, options.amplitude, options.first_edge,
                                 options.start_limit)
    else:
        table = read_table(options.record, COLUMNS + ["n0"])
        figures = free_figures(table, options.vdd, options.window, options.tone, options.tone_start,
                               options.amplitude, options.reference_period / options.ratio)
    print_figures(figures, sys.stdout)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        raise SystemExit(f"dj: {error}")
