import argparse
import math
from pathlib import Path

import numpy as np

from nukilcm import dj, injection, spacing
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

# the other phases after the columns that the power and plot readers take
COLUMNS = ["ref", "ph0", "div", "supply", "ring_supply", "early", "late", "ph1", "ph2", "ph3", "ph4"]
PHASES = dj.PHASES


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
    reference_edges, lock = run_lock(table, vdd, ratio, stop, window)
    start = reference_edges[-window - 1]
    return reference_edges, lock, start, start + window / reference_frequency


def run_lock(table, vdd, ratio, stop, window=10):
    """Reference edges and lock figures of a run that must have reached stop."""
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the run stopped at {table['time'][-1]:.4e} s of {stop:.4e} s")
    half = vdd / 2
    reference_edges = crossings(table["time"], table["ref"], half, rising=True)
    clock_edges = crossings(table["time"], table["ph0"], half, rising=True)
    if len(reference_edges) < window + 2:
        raise MeasurementError(f"only {len(reference_edges)} reference edges")
    return reference_edges, lock_figures(reference_edges, clock_edges, ratio, window=window)


def phase_figures(table, vdd, ratio, start, stop, periods, settled=True):
    """Spur of every phase over whole reference periods from start to stop, each
    phase's displacement that repeats every reference period (peak to peak of its
    cycles' mean deviations), and the 72 degree interval that departs most from a
    fifth of the ring's period, late positive. spur_dbc is the worst phase's. A run
    that has not settled, such as a step run whose edge still drifts to its rest,
    has no displacement or interval, which are then nan."""
    missing = [name for name in PHASES if name not in table]
    if missing:
        raise MeasurementError(f"the run has no {', '.join(missing)}")
    reference_period = (stop - start) / periods
    ring_period = reference_period / ratio
    figures = {}
    edges = []
    for name in PHASES:
        figures[f"spur_{name}_dbc"] = spur_dbc(table["time"], table[name], start, stop, 1 / ring_period,
                                               1 / reference_period)
        if settled:
            rises = crossings(table["time"], table[name], vdd / 2, rising=True)
            inside = dj.window_edges(rises, start, stop, ring_period, name, count=ratio * periods)
            # against the reference's own grid: the pattern itself moves a train's mean interval
            deviation = inside - ring_period * np.arange(len(inside))
            pattern, _ = dj.reference_pattern(deviation - np.mean(deviation), ratio)
            edges.append(inside)
        figures[f"displacement_{name}_ps"] = 1e12 * dj.peak_to_peak(pattern) if settled else math.nan
    if settled:
        # lock is the caller's to judge
        _, departures = spacing.deviations(edges, start, settle_limit=math.inf)
        worst = int(np.argmax(np.abs(departures)))
        figures["interval_error_ps"] = 1e12 * float(departures[worst])
        figures["interval_worst"] = worst
    else:
        figures["interval_error_ps"] = math.nan
    name, _ = dj.worst_phase({name: figures[f"spur_{name}_dbc"] for name in PHASES})
    figures["spur_dbc"] = figures[f"spur_{name}_dbc"]
    figures["spur_phase"] = PHASES.index(name)
    return figures


def locked_phase_figures(runs):
    """Largest displacement of each phase and the interval error of largest size
    over the resting runs' phase figures, nan where a run was not locked."""
    figures = {}
    for key in [f"displacement_{name}_ps" for name in PHASES] + ["interval_error_ps"]:
        values = [run[key] for run in runs]
        if not values:
            raise MeasurementError("no run to judge the phases on")
        figures[f"locked_{key}"] = math.nan if any(map(math.isnan, values)) else max(values, key=abs)
    return figures


def step_run_figures(table, vdd, ratio, reference_frequency, step_period, stop, quiet_from=1, quiet_to=None):
    """Figures of a run started in lock whose reference moves at step_period and
    stays: every period must hold ratio clock cycles, and the step must be taken
    back at a share beta between 0 and 1 a period (a correction of the right sign).
    Spur and power come from the periods from quiet_from up to quiet_to, the run's
    first step, which is this step unless given."""
    if quiet_to is None:
        quiet_to = step_period
    if not quiet_from < quiet_to <= step_period:
        raise MeasurementError(f"no quiet periods from {quiet_from} to {quiet_to} before the step at {step_period}")
    reference_edges, lock = run_lock(table, vdd, ratio, stop, window=quiet_to - quiet_from)
    if len(lock["offsets"]) < step_period + 6:
        raise MeasurementError(f"only {len(lock['offsets'])} reference periods, {step_period + 6} needed")
    beta = step_response(lock["offsets"], step_period)
    # a whole number of reference periods, which the step does not move
    start = reference_edges[quiet_from]
    end = start + (quiet_to - quiet_from) / reference_frequency
    cycles = int(bool(np.all(lock["counts"] == ratio)))
    return {
        "cycles": cycles,
        "beta": beta,
        "corrected": int(cycles and 0 < beta < 1),
        **phase_figures(table, vdd, ratio, start, end, quiet_to - quiet_from, settled=False),
        "power_mw": 1e3 * (average_power(table["time"], table["supply"], vdd, start, end)
                           + average_power(table["time"], table["ring_supply"], vdd, start, end)),
        "ring_power_mw": 1e3 * average_power(table["time"], table["ring_supply"], vdd, start, end),
    }, lock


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
    # a run of held codes that ends at the last code measured may go on beyond it
    for end, beyond in ((high, high + 1), (low, low - 1)):
        if 0 <= beyond <= 63 and beyond not in frequencies:
            raise MeasurementError(f"held code {end} is the last measured on its side, so code {beyond} is needed")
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
        figures[f"bw_err_{name}_pct"] = 100 * abs(measured - predicted) / predicted
        worst = max(worst, figures[f"bw_err_{name}_pct"])
    figures["bw_err_pct"] = worst
    return figures


def rest_figures(table, vdd, ratio, reference_frequency, stop, window=10, share=None):
    """Lock and spur of a resting-code run, and how often the detector spoke in
    its last window. A held code reads one way in less than the tracking filter's
    share of the window, and one that reads early or late in that share or more is
    one that tracking steps away from."""
    if share is None:
        share = tracking_share()
    reference_edges, lock, start, stop = locked_window(table, vdd, ratio, reference_frequency, stop, window)
    half = vdd / 2
    reads = {name: int(sum(np.interp(edge + 0.5 / reference_frequency, table["time"], table[name]) > half
                           for edge in reference_edges[-window - 1 : -1]))
             for name in ("early", "late")}
    steps = {name: int(count >= share * window) for name, count in reads.items()}
    if steps["early"] and steps["late"]:
        raise MeasurementError(f"the detector read early {reads['early']} and late {reads['late']} times in {window} periods")
    return {
        "locked": lock["locked"],
        **phase_figures(table, vdd, ratio, start, stop, window, settled=bool(lock["locked"])),
        "detector_reads": reads["early"] + reads["late"],
        "reads_early": steps["early"],
        "reads_late": steps["late"],
        "held": int(not any(steps.values())),
    }


def codes_beyond(rests, lowest=0, highest=63):
    """Codes still to run before the span where tracking rests is closed, from the
    resting-code runs {code: rest_figures}: the code above the highest run while
    that one does not read early, and the code below the lowest while that one does
    not read late, within the DAC's codes."""
    if not rests:
        raise MeasurementError("no resting-code run")
    codes = sorted(rests)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError(f"the resting-code runs at {codes} leave a gap")
    beyond = []
    if not rests[codes[-1]]["reads_early"] and codes[-1] < highest:
        beyond.append(codes[-1] + 1)
    if not rests[codes[0]]["reads_late"] and codes[0] > lowest:
        beyond.append(codes[0] - 1)
    return beyond


def resting_span(rests, lowest=0, highest=63):
    """Codes where tracking rests: those between the highest code that reads late
    and the lowest that reads early, or the DAC's end where no code beyond reads.
    With no code between, tracking steps between those two codes, and both count."""
    if codes_beyond(rests, lowest, highest):
        raise MeasurementError(f"the resting-code runs at {sorted(rests)} do not close the span")
    late = [code for code, rest in rests.items() if rest["reads_late"]]
    early = [code for code, rest in rests.items() if rest["reads_early"]]
    below = max(late) if late else lowest - 1
    above = min(early) if early else highest + 1
    if below >= above:
        raise MeasurementError(f"code {below} reads late and code {above} below it reads early")
    between = list(range(below + 1, above))
    return between if between else [below, above]


def worst_rest(rests, codes):
    """Code of the worst spur among the resting codes, with its spur."""
    missing = [code for code in codes if code not in rests]
    if missing or not codes:
        raise MeasurementError(f"no resting-code run at {missing or codes}")
    code = max(codes, key=lambda code: rests[code]["spur_dbc"])
    return code, rests[code]["spur_dbc"]


def read_rests(items, vdd, ratio, reference_frequency, window):
    """Resting-code runs CODE:PATH:STOP as {code: rest_figures} and {code: deck}."""
    rests, decks = {}, {}
    for item in items:
        name, path, (stop,) = parse_run(item, 3, "resting run")
        if not name.isdigit():
            raise MeasurementError(f"resting run {item} is not named by its code")
        code = int(name)
        if code in rests:
            raise MeasurementError(f"two resting runs at code {code}")
        rests[code] = rest_figures(read_table(path, COLUMNS), vdd, ratio, reference_frequency, stop, window=window)
        decks[code] = deck_of(path)
    return rests, decks


def deck_of(path):
    """Deck that wrote a record, NAME.sp beside NAME.txt."""
    return Path(path).with_suffix(".sp").name


def rest_offset(curve, scale, target):
    """Resting offset of a code whose free-running frequency is scale times the
    curve's own ring, against a reference of target over the curve's ratio."""
    error = scale / (curve.ring_period * target) - 1
    return injection.rest_point(curve, error)


def settle(curve, frequencies, target, code, start, periods=48, steps=((16, 20e-12), (28, -20e-12)),
           window=None, threshold=None, spread_limit=2e-12, last=10):
    """Settling run of the two-run form on the behavioural ring: the edge's offset
    a reference period at a time on the correction curve, from start at code, the
    code stepped by the tracking filter's rule (+1 a late read, -1 an early one,
    one LSB up or down once a window's sum reaches the threshold), and steps of
    (period, size), size positive for a later reference. frequencies {code: Hz}
    are the ring's own in the ilcm. Locked when no offset leaves the curve and the
    last offsets spread by less than spread_limit."""
    if window is None or threshold is None:
        window, threshold = injection.tracking_filter()
    offset, total, count = start, 0, 0
    offsets, codes = [], []
    try:
        for period in range(periods):
            for at, size in steps:
                if period == at:
                    offset -= size
            if code not in frequencies:
                raise MeasurementError(f"the tracking filter stepped to code {code}, which was not measured")
            offsets.append(offset)
            codes.append(code)
            total += int(offset - curve.window_offset > curve.tdz) - int(offset - curve.window_offset < -curve.tdz)
            count += 1
            error = frequencies[code] / target - 1
            offset = offset - float(curve(offset)) - error * curve.reference_period
            if count == window:
                code += 1 if total >= threshold else -1 if total <= -threshold else 0
                total, count = 0, 0
    except injection.OutsideCurve:
        return {"locked": 0, "spread_ps": math.inf, "code": code}, np.array(offsets)
    spread = max(offsets[-last:]) - min(offsets[-last:])
    return {"locked": int(spread < spread_limit), "spread_ps": spread * 1e12, "code": codes[-1]}, np.array(offsets)


def parse_run(item, count, what):
    """NAME:PATH:... split on colons from the right, the fields after the path numbers."""
    parts = item.rsplit(":", count - 2)
    name, _, path = parts[0].partition(":")
    try:
        numbers = [float(part) for part in parts[1:]]
    except ValueError:
        raise MeasurementError(f"unreadable {what} {item}") from None
    if not name or not path or len(numbers) != count - 2:
        raise MeasurementError(f"unreadable {what} {item}")
    return name, path, numbers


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
    offset = commands.add_parser("rest_offset", help="resting offset of a code, in s, late positive")
    offset.add_argument("--correction", required=True)
    offset.add_argument("--scale", type=float, required=True, help="code's frequency over the preset's")
    offset.add_argument("--target", type=float, default=4.0e9)
    following = commands.add_parser("rest_next", help="codes still to run before the resting span is closed")
    following.add_argument("--vdd", type=float, required=True)
    following.add_argument("--ratio", type=int, default=16)
    following.add_argument("--reference", type=float, default=250e6)
    following.add_argument("--rest", action="append", default=[], required=True, help="CODE:PATH:STOP of a resting-code run")
    following.add_argument("--rest-window", type=int, default=10, help="reference periods at the end of a resting-code run that it is judged on")
    run = commands.add_parser("run", help="figures of the step run and the resting-code runs")
    run.add_argument("--vdd", type=float, required=True)
    run.add_argument("--ratio", type=int, default=16)
    run.add_argument("--reference", type=float, default=250e6)
    run.add_argument("--step", action="append", default=[], required=True,
                     help="NAME:PATH:PERIOD:SIZE:STOP of a step, size in s, positive for a later reference; "
                          "steps of one run name the same path")
    run.add_argument("--rest", action="append", default=[], required=True, help="CODE:PATH:STOP of a resting-code run")
    run.add_argument("--rest-window", type=int, default=10, help="reference periods at the end of a resting-code run that it is judged on")
    run.add_argument("--offsets", help="file for the phase offset of each period of each step run")
    run.add_argument("--correction", required=True)
    run.add_argument("--error", type=float, required=True, help="step run's code's frequency error, percent")
    run.add_argument("--near", required=True, help="tuning log of the codes around the preset")
    run.add_argument("--range", type=int, required=True)
    run.add_argument("--band", type=int, required=True)
    run.add_argument("--preset", type=int, required=True, help="preset code, where the settling runs start")
    run.add_argument("--target", type=float, default=4.0e9)
    options = parser.parse_args(arguments)
    if options.command == "rest_next":
        rests, _ = read_rests(options.rest, options.vdd, options.ratio, options.reference, options.rest_window)
        for code, rest in sorted(rests.items()):
            print(f"rest_{code}_reads = {'early' if rest['reads_early'] else 'late' if rest['reads_late'] else 'held'}")
        print("rest_next =" + "".join(f" {code}" for code in codes_beyond(rests)))
        return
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
            "curve_high": high,
            "curve_low": low,
            "rest_nearest": nearest,
            "rest_nearest_error_pct": 100 * (frequencies[nearest] / options.target - 1),
        })
        return
    if options.command == "rest_offset":
        print(f"{rest_offset(curve, options.scale, options.target):.6e}")
        return

    figures = {}
    runs = []
    offsets = []
    steps = [parse_run(item, 5, "step run") for item in options.step]
    # steps of one run share its quiet periods before the first of them
    first_step = {}
    for name, path, (period, size, stop) in steps:
        first_step[path] = min(first_step.get(path, int(period)), int(period))
    for name, path, (period, size, stop) in steps:
        step, lock = step_run_figures(read_table(path, COLUMNS), options.vdd, options.ratio, options.reference,
                                      int(period), stop, quiet_to=first_step[path])
        for key, value in step.items():
            figures[f"step_{name}_{key}"] = value
        figures.update(agreement(lock["offsets"], [(name, int(period), size)], curve, options.error / 100,
                                 options.reference))
        runs.append((name, step))
        offsets.extend((name, k, count, offset) for k, (count, offset) in enumerate(zip(lock["counts"], lock["offsets"])))
    figures["bw_err_pct"] = max(figures[f"bw_err_{name}_pct"] for name, _ in runs)
    rests, rest_decks = read_rests(options.rest, options.vdd, options.ratio, options.reference, options.rest_window)
    span = resting_span(rests)
    for code, rest in rests.items():
        for key, value in rest.items():
            figures[f"rest_{code}_{key}"] = value
    figures["resting_high"] = max(span)
    figures["resting_low"] = min(span)
    # settling runs on the behavioural ring, from the preset with the edge 80 % of the
    # curve's measured span late and early
    table = read_tuning_log(options.near)
    tuned = {code: frequency for (range_, band, code), frequency in table.items()
             if range_ == options.range and band == options.band}
    if options.preset not in tuned:
        raise MeasurementError(f"the preset code {options.preset} was not measured")
    own = {code: frequency / (tuned[options.preset] * curve.ring_period) for code, frequency in tuned.items()}
    settled = []
    for name, start in (("late", 0.8 * curve.offset[-1]), ("early", 0.8 * curve.offset[0])):
        result, _ = settle(curve, own, options.target, options.preset, start)
        for key, value in result.items():
            figures[f"settle_{name}_{key}"] = value
        settled.append(result["locked"])

    # the step run's code is the one its tracking filter holds nearest the target
    figures["spur_nearest_dbc"] = max(step["spur_dbc"] for _, step in runs)
    spur_code, figures["spur_dbc"] = worst_rest(rests, span)
    figures["power_mw"] = float(np.mean([step["power_mw"] for _, step in runs]))
    # beside the spacing row, gating nothing
    figures.update(locked_phase_figures([rests[code] for code in span]))
    figures["locked"] = int(all(settled) and all(step["corrected"] for _, step in runs)
                            and all(rest["locked"] for rest in rests.values()))
    if options.offsets:
        with open(options.offsets, "w") as stream:
            for name, period, count, value in offsets:
                stream.write(f"{name} {period} {count} {value * 1e12:.3f}\n")
    print_figures(figures)
    print(f"spur_dbc_deck = {rest_decks[spur_code]}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"loop: {error}")
