import math
import sys

import numpy as np


class MeasurementError(RuntimeError):
    pass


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


def tuning_figures(table):
    """Range figures from a tuning table {(band, code): frequency in Hz}.

    The table must hold codes 0, 32 and 63 of every band from 0 to 7.
    """
    bands = sorted({band for band, _ in table})
    if bands != list(range(8)):
        raise MeasurementError(f"tuning table has bands {bands}, 0 to 7 needed")
    for band in bands:
        for code in (0, 32, 63):
            value = table.get((band, code))
            if value is None or not math.isfinite(value) or value <= 0:
                raise MeasurementError(f"tuning table lacks band {band} code {code}")
    overlaps = []
    steps = []
    lsbs = []
    for band in bands:
        lsb = (table[(band, 63)] - table[(band, 0)]) / 63
        lsbs.append(100 * lsb / table[(band, 32)])
        if band < 7:
            overlaps.append(table[(band, 63)] - table[(band + 1, 0)])
            steps.append((table[(band + 1, 32)] - table[(band, 32)]) / lsb)
    return {
        "fmin_ghz": min(table[(band, 0)] for band in bands) / 1e9,
        "fmax_ghz": max(table[(band, 63)] for band in bands) / 1e9,
        "overlap_min_mhz": min(overlaps) / 1e6,
        "band3_code32_ghz": table[(3, 32)] / 1e9,
        "band_step_max_lsb": max(steps),
        "lsb_max_pct": max(lsbs),
        "lsb_min_pct": min(lsbs),
    }


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        if isinstance(value, (int, float, np.integer, np.floating)):
            stream.write(f"{name} = {float(value):.6g}\n")
