import argparse
import json
import math
import sys

import numpy as np

from nukilcm.waveform import MeasurementError, crossings

COLUMNS = ["out", "in", "current_n", "current_p", "vsn", "vsp", "ring_current"]
GRID = 48
SETTLE_EDGES = 6
BIAS_PERIODS = 4
# edges left out after each kick. The second edge after a kick lay within 7 fs of the
# settled line at tt, against kick shifts of 230 to 560 fs rms
KICK_SETTLE = 1


def read_columns(path, names):
    """wrdata with a single time column, then one column a vector named in order."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or len(data) < 3 or data.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path} does not hold a time column and {len(names)} vectors")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} has no increasing time column")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, index + 1]
    return table


def rising_edges(edges):
    """Rising edges, checked for a steady oscillation."""
    if len(edges) < 8:
        raise MeasurementError(f"only {len(edges)} rising edges")
    intervals = np.diff(edges)
    median = np.median(intervals)
    if np.any(np.abs(intervals / median - 1.0) > 0.25):
        worst = intervals[np.argmax(np.abs(intervals / median - 1.0))]
        raise MeasurementError(f"an edge interval of {worst * 1e12:.1f} ps against a median of {median * 1e12:.1f} ps")
    return edges


def kick_shifts(edges, kick_times, settle=KICK_SETTLE, least=2):
    """Shift of the edges that each kick causes, in seconds, positive when later.

    The edges between two kicks form a segment, of which the first settle edges
    after a kick are left out while the amplitude recovers. For each kick, one
    period and one intercept on each side are fitted to the two segments around
    it, so that a slow drift of the bias is followed from kick to kick. The
    shift is the difference of the intercepts.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise MeasurementError("kick times must be given and rise")
    if kick_times[0] <= edges[0] or kick_times[-1] >= edges[-1]:
        raise MeasurementError("kicks lie outside the recorded edges")
    segment = np.searchsorted(kick_times, edges)
    index = np.arange(len(edges), dtype=float)
    keep = np.ones(len(edges), dtype=bool)
    for number in range(len(kick_times) + 1):
        members = np.nonzero(segment == number)[0]
        if number > 0:
            keep[members[:settle]] = False
        if np.count_nonzero(keep[members]) < least:
            raise MeasurementError(f"segment {number} holds fewer than {least} settled edges")
    shifts = []
    periods = []
    residuals = []
    for number in range(len(kick_times)):
        before = keep & (segment == number)
        after = keep & (segment == number + 1)
        # the segment before the first kick is long, so take its last edges alone
        if number == 0:
            before[np.nonzero(before)[0][:-4]] = False
        mask = before | after
        design = np.column_stack([index[mask], before[mask], after[mask]]).astype(float)
        solution, *_ = np.linalg.lstsq(design, edges[mask], rcond=None)
        shifts.append(solution[2] - solution[1])
        periods.append(solution[0])
        residuals.append(edges[mask] - design @ solution)
    residual = np.concatenate(residuals)
    return np.array(shifts), float(np.median(periods)), float(np.sqrt(np.mean(residual**2)))


def kick_phases(edges, kick_times, period):
    """Phase of each kick in cycles after the last rising edge before it."""
    position = np.searchsorted(edges, kick_times) - 1
    if np.any(position < 0):
        raise MeasurementError("a kick comes before the first edge")
    return np.mod((np.asarray(kick_times) - edges[position]) / period, 1.0)


def mean_over_transitions(time, value, current, low, high, falling, start, stop):
    """Mean current between the crossings of high and low on each transition
    of value in the window, averaged over the transitions."""
    first = crossings(time, value, high if falling else low, rising=not falling)
    second = crossings(time, value, low if falling else high, rising=not falling)
    means = []
    for begin in first[(first >= start) & (first < stop)]:
        after = second[second > begin]
        if not len(after) or after[0] > stop:
            continue
        end = after[0]
        mask = (time >= begin) & (time <= end)
        if np.count_nonzero(mask) < 2:
            raise MeasurementError("a transition holds fewer than two samples")
        grid = np.concatenate([[begin], time[mask], [end]])
        samples = np.interp(grid, time, current)
        means.append(np.trapezoid(samples, grid) / (end - begin))
    if len(means) < 2:
        raise MeasurementError("fewer than two transitions in the peak-current window")
    return float(np.mean(means))


def peak_currents(table, vdd, start, stop):
    """Average peak currents of eq. 1, the NMOS discharging and the PMOS charging
    the node, taken between 80 and 20 % of the swing on each transition."""
    time, out = table["time"], table["out"]
    discharge = mean_over_transitions(time, out, table["current_n"], 0.2 * vdd, 0.8 * vdd, True, start, stop)
    charge = mean_over_transitions(time, out, table["current_p"], 0.2 * vdd, 0.8 * vdd, False, start, stop)
    if discharge <= 0 or charge <= 0:
        raise MeasurementError(f"peak currents of the wrong sign: {discharge:.3e} A, {charge:.3e} A")
    return discharge, charge


def bias_points(table, edges, phases, period, first, count, names):
    """Mean node voltages at each phase over count periods from edge number first,
    edges that come before the kicks."""
    if first + count >= len(edges):
        raise MeasurementError("too few edges before the kicks for the bias points")
    points = {name: np.zeros(len(phases)) for name in names}
    for k in range(first, first + count):
        times = edges[k] + np.asarray(phases) * period
        for name in names:
            points[name] += np.interp(times, table["time"], table[name]) / count
    return points


def supply_current(table, start, stop):
    mask = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasurementError("no samples in the supply window")
    time = table["time"][mask]
    return -float(np.trapezoid(table["ring_current"][mask], time) / (time[-1] - time[0]))


def measure(table, kick_times, kick_nodes, kick_charge, vdd, stages, settle_edges=SETTLE_EDGES, settle=KICK_SETTLE):
    """Ring figures, peak currents and timing sensitivity of one kicked
    transient. The edges before the first kick are the unkicked ring, whose
    first settle_edges are left out while it starts."""
    edges = crossings(table["time"], table["out"], vdd / 2, rising=True)
    if len(edges) <= settle_edges:
        raise MeasurementError(f"only {len(edges)} rising edges")
    edges = rising_edges(edges[settle_edges - 1 :])
    quiet = edges[edges < kick_times[0]]
    if len(quiet) < BIAS_PERIODS + 2:
        raise MeasurementError(f"only {len(quiet)} edges before the first kick")
    start, stop = quiet[0], quiet[-1]
    period = (stop - start) / (len(quiet) - 1)
    shifts, fitted_period, residual = kick_shifts(edges, kick_times, settle=settle)
    phases = kick_phases(edges, kick_times, fitted_period)
    nodes = {}
    for node in sorted(set(kick_nodes)):
        mine = np.array([name == node for name in kick_nodes])
        nodes[node] = {"phases": phases[mine].tolist(), "sensitivity_s_per_c": (shifts[mine] / kick_charge).tolist()}
    i_peak_n, i_peak_p = peak_currents(table, vdd, start, stop)
    supply = supply_current(table, start, stop)
    return {
        "frequency_hz": 1.0 / period,
        "period_s": period,
        "stages": stages,
        "vdd": vdd,
        "i_peak_n": i_peak_n,
        "i_peak_p": i_peak_p,
        "ring_current": supply,
        "kick_charge": kick_charge,
        "edge_residual_s": residual,
        "nodes": nodes,
    }


def periodic_interpolation(phases, values, grid):
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if len(phases) < 4 or np.any(np.diff(phases) <= 0):
        raise MeasurementError("a node needs four kicks at distinct phases")
    return np.interp(grid, phases, values, period=1.0)


def gamma_rms(sensitivity, period, node_charge):
    """rms of the dimensionless impulse sensitivity, phase per kick charge over
    node charge, with a delay taken as a negative phase."""
    gamma = -2 * math.pi / period * np.asarray(sensitivity) * node_charge
    return float(np.sqrt(np.mean(gamma**2)))


def read_kicks(path):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    charge = None
    times = []
    nodes = []
    for words in lines:
        try:
            if words[0] == "charge" and len(words) == 2:
                charge = float(words[1])
            elif words[0] == "kick" and len(words) == 3:
                times.append(float(words[1]))
                nodes.append(words[2])
            else:
                raise ValueError
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line {' '.join(words)!r}") from None
    if charge is None or not times:
        raise MeasurementError(f"{path}: no charge or no kicks")
    return np.array(times), nodes, charge


def combine(results, grid):
    """Kicks of several runs of one ring on a common grid of phases, node by
    node, with the first run's figures and peak currents."""
    first = dict(results[0])
    frequencies = [result["frequency_hz"] for result in results]
    if max(frequencies) / min(frequencies) - 1 > 1e-3:
        raise MeasurementError(f"runs of one ring differ in frequency: {frequencies}")
    nodes = {}
    for result in results:
        for node, values in result["nodes"].items():
            merged = nodes.setdefault(node, {"phases": [], "sensitivity_s_per_c": []})
            merged["phases"] += values["phases"]
            merged["sensitivity_s_per_c"] += values["sensitivity_s_per_c"]
    first["nodes"] = nodes
    first["grid"] = grid.tolist()
    first["sensitivity_on_grid"] = {
        node: periodic_interpolation(values["phases"], values["sensitivity_s_per_c"], grid).tolist()
        for node, values in nodes.items()
    }
    first["edge_residual_s"] = max(result["edge_residual_s"] for result in results)
    return first


def main(argv=None):
    parser = argparse.ArgumentParser(description="impulse sensitivity and peak currents of a kicked ring")
    parser.add_argument("output")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("DATA", "KICKS"))
    parser.add_argument("--nodes", nargs="*", default=[], help="inner nodes recorded after the fixed columns")
    parser.add_argument("--points", help="file for the bias points, 'in out vsn vsp' and the inner nodes a line")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--stages", type=int, default=5)
    options = parser.parse_args(argv)
    columns = COLUMNS + options.nodes
    grid = np.arange(GRID) / GRID
    try:
        results = []
        for data, kicks in options.run:
            table = read_columns(data, columns)
            kick_times, kick_nodes, kick_charge = read_kicks(kicks)
            unknown = set(kick_nodes) - set(["out"] + options.nodes)
            if unknown:
                raise MeasurementError(f"{kicks}: kicks on unrecorded nodes {sorted(unknown)}")
            results.append(measure(table, kick_times, kick_nodes, kick_charge, options.vdd, options.stages))
        result = combine(results, grid)
        table = read_columns(options.run[0][0], columns)
        edges = crossings(table["time"], table["out"], options.vdd / 2, rising=True)
        names = ["in", "out", "vsn", "vsp"] + options.nodes
        points = bias_points(table, edges, grid, result["period_s"], SETTLE_EDGES, BIAS_PERIODS, names)
        result["bias_points"] = {name: points[name].tolist() for name in names}
    except MeasurementError as error:
        print(f"isf: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as stream:
        json.dump(result, stream, indent=1)
    if options.points:
        with open(options.points, "w") as stream:
            for values in zip(*(result["bias_points"][name] for name in names)):
                stream.write(" ".join(f"{value:.6f}" for value in values) + "\n")
    node_charge = result["ring_current"] / (options.stages * result["frequency_hz"])
    print(f"ring_frequency_ghz = {result['frequency_hz'] / 1e9:.5g}")
    print(f"i_peak_n_ua = {result['i_peak_n'] * 1e6:.4g}")
    print(f"i_peak_p_ua = {result['i_peak_p'] * 1e6:.4g}")
    print(f"ring_current_ua = {result['ring_current'] * 1e6:.4g}")
    print(f"kicks = {sum(len(values['phases']) for values in result['nodes'].values())}")
    print(f"edge_residual_fs = {result['edge_residual_s'] * 1e15:.3g}")
    print(f"gamma_rms_out = {gamma_rms(result['sensitivity_on_grid']['out'], result['period_s'], node_charge):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
