import argparse
import json
import sys

import numpy as np

from nukilcm.waveform import MeasurementError, crossings

COLUMNS = ["ref", "n4", "tap4", "sclk_e", "sclk_l"]


def read_named_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale:
    one header line of names, then one time column and one column a vector."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 4:
        raise MeasurementError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time":
        raise MeasurementError(f"{path} does not start with a time column")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path} has lines without {len(names)} columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} has no increasing time column")
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return table


def free_period(edges, start, stop, least=5):
    """Mean period of the rising edges between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise MeasurementError(f"only {len(inside)} free-running ring edges before the first reference edge")
    return float((inside[-1] - inside[0]) / (len(inside) - 1))


def period_phases(table, vdd, ratio, free_from=1e-9, quiet=0.5e-9):
    """Phase of the ring against the sampling window in each reference period.

    The phase is n4's rising edges in the quiet half period before the window,
    carried forward to the window centre at the free-running period, so that this
    period's pulse has not touched them. It is unwrapped on the count of ring edges,
    N a period, so that a slipped cycle shows as a phase a whole ring period away.
    Returns rows (centre, phase, tap phase, half window, early, late, window
    delay), the free-running period and the reference edges. early and late are
    the detector's outputs 1 ns after the window, 0 or 1, or nan when the record
    lacks them, and the window delay is the centre's time after the reference edge.
    """
    half = vdd / 2
    time = table["time"]
    reference = crossings(time, table["ref"], half, rising=True)
    node = crossings(time, table["n4"], half, rising=True)
    tap = crossings(time, table["tap4"], half, rising=True)
    early = crossings(time, table["sclk_e"], half, rising=True)
    late = crossings(time, table["sclk_l"], half, rising=True)
    if len(reference) < 3:
        raise MeasurementError(f"only {len(reference)} reference edges")
    if not len(tap):
        raise MeasurementError("no rising edge of the tap")
    period = free_period(node, free_from, reference[0])
    rows = []
    for edge in reference:
        after_early = early[early > edge]
        after_late = late[late > edge]
        if not len(after_early) or not len(after_late):
            break
        first, second = after_early[0], after_late[0]
        if second - first > 0.5 * period:
            raise MeasurementError(f"sampling clocks out of order after {edge:.4e} s")
        centre = (first + second) / 2
        inside = np.nonzero((node > centre - period * ratio / 2) & (node < centre - quiet))[0]
        if len(inside) < 2:
            raise MeasurementError(f"too few n4 edges before the window at {centre:.4e} s")
        counts = np.round((centre - node[inside]) / period)
        phase = float(np.mean(node[inside] + counts * period - centre))
        nearest_tap = tap[np.argmin(np.abs(tap - (centre + phase)))]
        # index of the ring edge that the phase stands for
        cycle = int(inside[-1] + counts[-1])
        bits = [detector_output(table, name, centre + 1e-9, vdd) for name in ("early", "late")]
        rows.append((centre, phase, nearest_tap - centre, (second - first) / 2, cycle, *bits, centre - edge))
    if len(rows) < 3:
        raise MeasurementError(f"only {len(rows)} whole reference periods")
    unwrapped = []
    for index, (centre, phase, tap_phase, half_window, cycle, early_bit, late_bit, delay) in enumerate(rows):
        slip = ratio * index - (cycle - rows[0][4])
        unwrapped.append((centre, phase + slip * period, tap_phase, half_window, early_bit, late_bit, delay))
    return unwrapped, period, reference


def detector_output(table, name, time, vdd):
    """Level of a detector output at a time, 1 above mid-rail, nan when the record
    lacks it or has ended."""
    if name not in table or time > table["time"][-1]:
        return np.nan
    return float(np.interp(time, table["time"], table[name]) > vdd / 2)


def detector_window(offset, early, late):
    """The detector's own window from its outputs at each offset. The late edge lies
    midway between the largest offset that read no late and the smallest that read
    late, the early edge likewise, and the window's centre from the tap at zero
    error is their mean. None when the records lack the outputs. Points where both
    outputs read are counted."""
    known = ~np.isnan(early) & ~np.isnan(late)
    if not np.any(known):
        return None
    offset, early, late = offset[known], early[known] > 0.5, late[known] > 0.5
    edges = {}
    for name, fired, sign in (("late", late, 1), ("early", early, -1)):
        if not np.any(fired) or np.all(fired):
            return {"detector_valid": 0}
        # the firing side is positive offsets for late, negative for early
        inner = (sign * offset)[~fired].max()
        outer = (sign * offset)[fired].min()
        edges[name] = sign * (inner + outer) / 2
        edges[name + "_spread"] = max(0.0, inner - outer)
    # a window that the records do not bracket on both sides, or whose edges cross
    # (outputs swapped, or the rest outside the window), is reported as not read
    if edges["late"] <= edges["early"]:
        return {"detector_valid": 0}
    return {
        "detector_valid": 1,
        "detector_late_edge_ps": edges["late"] * 1e12,
        "detector_early_edge_ps": edges["early"] * 1e12,
        "detector_tdz_ps": (edges["late"] - edges["early"]) / 2 * 1e12,
        "detector_offset_ps": (edges["late"] + edges["early"]) / 2 * 1e12,
        "detector_overlap_ps": max(edges["late_spread"], edges["early_spread"]) * 1e12,
        "detector_both": int(np.count_nonzero(early & late)),
    }


def record_points(table, vdd, ratio, free_from=1e-9, skip=1, quiet=0.5e-9):
    """The phase x of each reference period and the correction c that its pulse gave,
    c = x - x_next - (P - N T), where P is the window interval and T the
    free-running ring period."""
    rows, period, reference = period_phases(table, vdd, ratio, free_from=free_from, quiet=quiet)
    if len(rows) < skip + 3:
        raise MeasurementError(f"only {len(rows)} whole reference periods")
    rows = rows[skip:]
    start = rows[0][1]
    points = []
    for (centre, phase, tap_phase, half_window, early_bit, late_bit, delay), following in zip(rows[:-1], rows[1:]):
        if abs(phase - start) > period * 0.75:
            raise MeasurementError(f"the ring phase left the record's start by {(phase - start) * 1e12:+.1f} ps at {centre:.4e} s: a cycle slipped")
        drift = (following[0] - centre) - ratio * period
        correction = phase - following[1] - drift
        points.append((phase, correction, tap_phase, half_window, early_bit, late_bit, delay))
    return np.array(points), period, float(np.median(np.diff(reference)))


def hold_status(table, vdd, ratio, free_from=1e-9, last=3, still=0.5e-12):
    """Frequency error of a record at a constant reference period and whether the ring
    held it. The error is P / (N T) - 1 in percent, positive for a fast ring. The
    ring slipped once its phase lies half a ring period from its start, and held
    if it did not and its phase moved by less than still in each of the last
    periods. Anything else is still moving, and counts as not held."""
    rows, period, _ = period_phases(table, vdd, ratio, free_from=free_from)
    if len(rows) < last + 2:
        raise MeasurementError(f"only {len(rows)} reference periods, {last + 2} needed")
    error = 100 * ((rows[-1][0] - rows[0][0]) / ((len(rows) - 1) * ratio * period) - 1)
    phases = np.array([row[1] for row in rows])
    if np.any(np.abs(phases - phases[0]) > period / 2):
        return error, "slipped"
    if np.all(np.abs(np.diff(phases[-last - 1 :])) < still):
        return error, "held"
    return error, "moving"


def hold_range(results):
    """Largest error magnitude held on each side, with every smaller one of that side
    held too, from (error in percent, status) pairs. A fast ring has a positive error
    and is held by the early side of the curve."""
    ranges = {}
    for side, sign in (("late", -1), ("early", 1)):
        entries = sorted((abs(error), status) for error, status in results if np.sign(error) == sign)
        if not entries:
            raise MeasurementError(f"no record of the {side} side")
        held = 0.0
        for size, status in entries:
            if status != "held":
                break
            held = size
        ranges[side] = (held, any(status != "held" for _, status in entries))
    return ranges


def zero_error_point(phase, correction, rest, span=12e-12):
    """Phase at which the correction is zero. A straight line through the points
    within span of the record's rest phase gives a first guess, and the two
    points that bracket it give the answer, since the slope may differ on
    either side."""
    mask = np.abs(phase - rest) <= span
    if np.count_nonzero(mask) < 3:
        raise MeasurementError(f"fewer than three points within {span * 1e12:.0f} ps of the rest phase")
    slope, intercept = np.polyfit(phase[mask], correction[mask], 1)
    if not slope > 0:
        raise MeasurementError("the correction does not rise through its zero")
    guess = -intercept / slope
    near = np.abs(phase - guess) <= span
    below = near & (correction < 0)
    above = near & (correction > 0)
    if not np.any(below) or not np.any(above):
        return float(guess)
    low = np.nonzero(below)[0][np.argmax(phase[below])]
    high = np.nonzero(above)[0][np.argmin(phase[above])]
    if phase[high] <= phase[low]:
        return float(guess)
    return float(phase[low] - correction[low] * (phase[high] - phase[low]) / (correction[high] - correction[low]))


def slope_through_zero(offset, correction, span):
    """Least-squares slope through the origin of the points within span of zero,
    span signed by the side taken."""
    side = offset > 0 if span > 0 else offset < 0
    mask = side & (np.abs(offset) <= abs(span))
    if np.count_nonzero(mask) < 2:
        # a weak injector leaves no points near zero within the record, so take the
        # side's two points nearest zero, where the curve is still a straight line
        nearest = np.argsort(np.where(side, np.abs(offset), np.inf))[:2]
        if not np.all(side[nearest]):
            raise MeasurementError(f"fewer than two points of offset {'above' if span > 0 else 'below'} zero")
        mask = np.zeros_like(side)
        mask[nearest] = True
    x, c = offset[mask], correction[mask]
    return float(np.sum(x * c) / np.sum(x * x))


def tap_delay(offset, tap_phase, phase, span=10e-12):
    """Median delay from the ring node to the detector's tap over the periods within
    span of zero offset. A weak injector never brings the ring that near in the
    record, and then the two periods nearest zero serve, since the tap's delay
    hardly moves with the offset."""
    if len(offset) < 2:
        raise MeasurementError("fewer than two periods near the zero-error point")
    near = np.abs(offset) < span
    if np.count_nonzero(near) < 2:
        near = np.zeros(len(offset), dtype=bool)
        near[np.argsort(np.abs(offset))[:2]] = True
    return float(np.median(tap_phase[near] - phase[near]))


def rest_after_reference(window_delay, zero, period):
    """Time from the reference edge to the ring's rising edge at zero error, the
    first such edge after the reference edge: the window's median delay after the
    reference edge plus the zero-error phase against the window, within one ring
    period."""
    if not len(window_delay):
        raise MeasurementError("no window delays")
    rest = float(np.median(window_delay)) + zero
    return rest - period * np.floor(rest / period)


def correction_curve(records, vdd, ratio, corner, span=20e-12, free_from=1e-9, skip=1, made_by="", reach=10e-12):
    """Correction curve of the shared contract from records of phase steps of
    both signs at the same codes. Each sign must reach reach from zero for its
    slope. A weak injector leaves a side short of span, the model's step, and the
    curve then says so in short_late and short_early."""
    every = []
    periods = []
    references = []
    for table in records:
        points, period, reference = record_points(table, vdd, ratio, free_from=free_from, skip=skip)
        every.append(points)
        periods.append(period)
        references.append(reference)
    points = np.concatenate(every)
    rest = float(np.mean([record[-1, 0] for record in every]))
    period = float(np.mean(periods))
    if max(periods) - min(periods) > 1e-4 * period:
        raise MeasurementError("the records disagree on the free-running ring period")
    reference = float(np.median(references))
    phase, correction, tap_phase, half_window, early_bit, late_bit, window_delay = points.T
    zero = zero_error_point(phase, correction, rest)
    offset = phase - zero
    order = np.argsort(offset)
    offset, correction = offset[order], correction[order]
    tap_phase, phase = tap_phase[order], phase[order]
    early_bit, late_bit = early_bit[order], late_bit[order]
    detector = detector_window(offset, early_bit, late_bit)
    delay = tap_delay(offset, tap_phase, phase)
    # Merge offsets equal to the written precision. Both step decks share their periods
    # before the step, and the contract asks for ascending offsets
    keys, inverse = np.unique(np.round(offset * 1e12, 4), return_inverse=True)
    correction = np.bincount(inverse, weights=correction) / np.bincount(inverse)
    offset = keys * 1e-12
    late, early = offset > 0, offset < 0
    if offset[-1] < reach or offset[0] > -reach:
        raise MeasurementError(f"the offsets span only {offset[0] * 1e12:+.1f} to {offset[-1] * 1e12:+.1f} ps, "
                               f"{reach * 1e12:.0f} ps of each sign needed")
    peak_late = int(np.argmax(np.where(late, correction, -np.inf)))
    peak_early = int(np.argmin(np.where(early, correction, np.inf)))
    curve = {
        "corner": corner,
        "made_by": made_by,
        "reference_period_s": reference,
        "ring_period_s": period,
        "offset_ps": [round(float(x) * 1e12, 4) for x in offset],
        "correction_ps": [round(float(c) * 1e12, 4) for c in correction],
        "beta_late": slope_through_zero(offset, correction, span),
        "beta_early": slope_through_zero(offset, correction, -span),
        "hold_late_pct": 100 * float(correction[peak_late]) / reference,
        "hold_early_pct": -100 * float(correction[peak_early]) / reference,
        "tdz_ps": float(np.median(half_window)) * 1e12,
        "window_offset_ps": -(zero + delay) * 1e12,
        "rest_after_reference_ps": rest_after_reference(window_delay, zero, period) * 1e12,
        "frequency_error_pct": 100 * (reference / (ratio * period) - 1),
        "peak_late_offset_ps": float(offset[peak_late]) * 1e12,
        "peak_early_offset_ps": float(offset[peak_early]) * 1e12,
        "peak_late_inside": bool(peak_late < len(offset) - 1),
        "peak_early_inside": bool(peak_early > 0),
        "short_late": bool(offset[-1] < span),
        "short_early": bool(offset[0] > -span),
    }
    if detector is not None:
        curve.update(detector)
    return curve


def hold_main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m nukilcm.correction hold", description="hold range from records at constant errors")
    parser.add_argument("records", nargs="+", help="wrdata files, one constant frequency error each")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--free-from", type=float, default=1e-9, help="start of the free-running edges, s")
    options = parser.parse_args(arguments)
    results = []
    for path in options.records:
        error, status = hold_status(read_named_table(path), options.vdd, options.ratio, free_from=options.free_from)
        print(f"record {path} error_pct {error:+.4f} {status}")
        results.append((error, status))
    for side, (held, bounded) in hold_range(results).items():
        print(f"hold_{side}_pct = {held:.6g}")
        if not bounded:
            print(f"correction: every {side} record held, so hold_{side}_pct is a lower bound", file=sys.stderr)


def main(arguments):
    if arguments and arguments[0] == "hold":
        hold_main(arguments[1:])
        return
    parser = argparse.ArgumentParser(prog="python3 -m nukilcm.correction", description="correction curve from phase-step records")
    parser.add_argument("records", nargs="+", help="wrdata files with time, ref, n4, tap4, sclk_e and sclk_l")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--output", required=True, help="correction JSON")
    parser.add_argument("--free-from", type=float, default=1e-9, help="start of the free-running edges, s")
    parser.add_argument("--skip", type=int, default=1, help="reference periods left out at the start")
    options = parser.parse_args(arguments)
    records = [read_named_table(path) for path in options.records]
    made_by = "python3 -m nukilcm.correction " + " ".join(arguments)
    curve = correction_curve(records, options.vdd, options.ratio, options.corner,
                             free_from=options.free_from, skip=options.skip, made_by=made_by)
    with open(options.output, "w") as stream:
        json.dump(curve, stream, indent=1)
        stream.write("\n")
    for name in ("beta_late", "beta_early", "hold_late_pct", "hold_early_pct", "tdz_ps", "window_offset_ps",
                 "rest_after_reference_ps", "frequency_error_pct", "peak_late_offset_ps", "peak_early_offset_ps"):
        print(f"{name} = {curve[name]:.6g}")
    for name in ("detector_late_edge_ps", "detector_early_edge_ps", "detector_tdz_ps", "detector_offset_ps",
                 "detector_overlap_ps", "detector_both"):
        if name in curve:
            print(f"{name} = {curve[name]:.6g}")
    for name, side in (("late", 1), ("early", -1)):
        if curve[f"short_{name}"]:
            reached = max(side * x for x in curve["offset_ps"])
            print(f"correction: the {name} offsets reach only {reached:.1f} ps, short of the model's 20 ps step", file=sys.stderr)
        if not curve[f"peak_{name}_inside"]:
            print(f"correction: the {name} peak lies at the largest offset, so hold_{name}_pct is a lower bound", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        raise SystemExit(f"correction: {error}")
