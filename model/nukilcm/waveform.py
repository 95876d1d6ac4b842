import math
import sys

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_lines(path):
    """Lines of a text file, or a MeasurementError that names it."""
    try:
        with open(path) as stream:
            return stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def read_table(path, columns):
    """Read an ngspice wrdata file whose value columns are named in order.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns. The first time column is kept.
    """
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasurementError(f"{path} is empty")
    width = 2 * len(columns)
    try:
        data = np.array([[float(x) for x in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise MeasurementError(f"{path} has a line that is not numbers") from error
    if len(data) != len(rows):
        raise MeasurementError(f"{path} has lines without {width} columns")
    if len(data) < 3 or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} has no increasing time column")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference_edges, clock_edges, ratio):
    """For each reference period, the count of clock rising edges in it, and the
    time from the reference edge to the first clock edge in it.

    Each period's window is moved to start half a clock period before the mean
    phase, so that a phase near the reference edge is neither counted twice
    nor lost. A ratio of n clock periods a reference period gives every count n
    when locked.
    """
    period = np.mean(np.diff(reference_edges)) / ratio
    raw = []
    for edge in reference_edges[:-1]:
        after = clock_edges[clock_edges >= edge]
        if len(after):
            raw.append(after[0] - edge)
    if not raw:
        raise MeasurementError("no clock edge after any reference edge")
    angle = np.angle(np.mean(np.exp(2j * math.pi * np.array(raw) / period)))
    centre = np.mod(angle / (2 * math.pi) * period, period)
    counts = []
    offsets = []
    for start, stop in zip(reference_edges[:-1], reference_edges[1:]):
        low, high = start + centre - period / 2, stop + centre - period / 2
        inside = clock_edges[(clock_edges >= low) & (clock_edges < high)]
        counts.append(len(inside))
        offsets.append(inside[0] - start if len(inside) else math.nan)
    return np.array(counts), np.array(offsets)


def lock_figures(reference_edges, clock_edges, ratio, window=10, spread_limit=2e-12):
    """locked is 1 when each of the last window reference periods holds exactly ratio
    clock cycles and the phase offset spreads by less than spread_limit over them."""
    counts, offsets = phase_errors(reference_edges, clock_edges, ratio)
    if len(counts) < window:
        raise MeasurementError(f"only {len(counts)} reference periods, {window} needed")
    last_counts = counts[-window:]
    last_offsets = offsets[-window:]
    if np.any(np.isnan(last_offsets)):
        spread = math.inf
    else:
        spread = float(np.max(last_offsets) - np.min(last_offsets))
    locked = int(bool(np.all(last_counts == ratio)) and spread < spread_limit)
    return {
        "locked": locked,
        "spread_ps": spread * 1e12,
        "counts": counts,
        "offsets": offsets,
    }


def spur_dbc(time, value, start, stop, carrier, offset, samples_per_period=64):
    """Larger of the two sidebands at carrier +- offset, relative to the carrier, in dBc.

    The record from start to stop should hold a whole number of offset periods, so
    that both tones fall on bins of the transform and no window is needed.
    """
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("spur record lies outside the waveform")
    span = stop - start
    count = int(round(span * carrier * samples_per_period))
    grid = start + np.arange(count) * span / count
    samples = np.interp(grid, time, value)
    samples = samples - np.mean(samples)
    spectrum = np.abs(np.fft.rfft(samples))
    resolution = 1.0 / span

    def tone(frequency):
        index = int(round(frequency / resolution))
        if abs(index * resolution - frequency) > 0.01 * resolution:
            raise MeasurementError("record is not a whole number of periods")
        return spectrum[index]

    main = tone(carrier)
    if main <= 0:
        raise MeasurementError("no carrier in the record")
    upper = tone(carrier + offset)
    lower = tone(carrier - offset)
    side = max(upper, lower, 1e-30 * main)
    return 20 * math.log10(side / main)


def average_power(time, current, supply, start, stop):
    """Mean power drawn from a supply between start and stop, from the current
    flowing out of its positive terminal (ngspice gives it negative)."""
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasurementError("no samples in the power window")
    charge = np.trapezoid(current[mask], time[mask])
    return -supply * charge / (time[mask][-1] - time[mask][0])


def tuning_figures(table, ranges=(0, 1, 2, 3), target=(3.5e9, 4.5e9)):
    """Range figures from a tuning table {(range, band, code): frequency in Hz}.

    The table must hold codes 0, 32 and 63 of every band from 0 to 7 at each of
    ranges. The LSB is taken on each half of a band's span, against the frequency
    at its low end for the lower half and at its high end for the upper half, so
    that the largest and smallest lie at the ends of the span.
    """
    for range_ in ranges:
        for band in range(8):
            for code in (0, 32, 63):
                value = table.get((range_, band, code))
                if value is None or not math.isfinite(value) or value <= 0:
                    raise MeasurementError(f"tuning table lacks range {range_} band {band} code {code}")
    overlaps = []
    overlaps_lsb = []
    steps = []
    lsbs = []
    coverages = []
    for range_ in ranges:
        f = {(band, code): table[(range_, band, code)] for band in range(8) for code in (0, 32, 63)}
        for band in range(8):
            lower = (f[(band, 32)] - f[(band, 0)]) / 32
            upper = (f[(band, 63)] - f[(band, 32)]) / 31
            lsbs += [100 * lower / f[(band, 0)], 100 * upper / f[(band, 63)]]
            if band < 7:
                overlap = f[(band, 63)] - f[(band + 1, 0)]
                overlaps.append(overlap)
                overlaps_lsb.append(overlap / upper)
                steps.append((f[(band + 1, 32)] - f[(band, 32)]) / ((lower + upper) / 2))
        coverages.append((f[(0, 0)], f[(7, 63)]))
    low, high = target
    holding = [r for r, (bottom, top) in zip(ranges, coverages) if bottom <= low and top >= high]
    figures = {
        "fmin_ghz": min(table[(r, 0, 0)] for r in ranges) / 1e9,
        "fmax_ghz": max(table[(r, 7, 63)] for r in ranges) / 1e9,
        "overlap_min_mhz": min(overlaps) / 1e6,
        "overlap_min_lsb": min(overlaps_lsb),
        "band_step_max_lsb": max(steps),
        "lsb_max_pct": max(lsbs),
        "lsb_min_pct": min(lsbs),
        "coverage_min": min(top / bottom for bottom, top in coverages),
        "target_ranges": len(holding),
    }
    if 1 in ranges:
        figures["band3_code32_ghz"] = table[(1, 3, 32)] / 1e9
    for lower_range, upper_range in zip(ranges[:-1], ranges[1:]):
        ratio = table[(upper_range, 3, 32)] / table[(lower_range, 3, 32)]
        figures["range_step_max"] = max(figures.get("range_step_max", ratio), ratio)
        figures["range_step_min"] = min(figures.get("range_step_min", ratio), ratio)
    return figures


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        if isinstance(value, (int, float, np.integer, np.floating)):
            stream.write(f"{name} = {float(value):.6g}\n")
