import math
import re

import numpy as np

from nukilcm.waveform import MeasurementError, read_lines

WHITE_FREQUENCY = 100e6
RAILS = ("vdd", "vss")
# the load of the bias-noise deck's input source, which no circuit holds
BENCH_DEVICES = ("rinput",)


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot, by name, in order."""
    lines = read_lines(path)
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path} is not an ASCII raw file") from None
    names = []
    for line in lines[start : start + count]:
        words = line.split()
        if len(words) < 2:
            raise MeasurementError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1])
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value line {line!r}") from None
    if len(numbers) != count * points or points < 2:
        raise MeasurementError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    return names, data


def device_noise(path):
    """Frequency and, for each device, the densities (A^2/Hz) of its whole noise
    and of its flicker part at the sensed node."""
    names, data = read_raw(path)
    if names[0] != "frequency":
        raise MeasurementError(f"{path}: the first vector is {names[0]}, not frequency")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies must be positive and rise")
    index = {}
    for column, name in enumerate(names):
        index.setdefault(name, column)
    devices = {}
    for name, column in index.items():
        match = re.fullmatch(r"onoise_(.+)_1overf", name)
        if not match or f"onoise_{match.group(1)}" not in index:
            continue
        device = match.group(1)
        total = data[:, index[f"onoise_{device}"]] ** 2
        flicker = data[:, column] ** 2
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
            raise MeasurementError(f"{path}: {device} has a density that is not finite")
        devices[device] = (total, np.minimum(flicker, total))
    if not devices:
        raise MeasurementError(f"{path}: no device noise vectors")
    return frequency, devices


def cycle_mean(phases, values):
    """Mean over one cycle of samples at phases in [0, 1), trapezoidal with wraparound."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) < 4 or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise MeasurementError("phases must rise within one cycle, four at least")
    grid = np.concatenate([phases, [phases[0] + 1.0]])
    samples = np.concatenate([values, values[:1]], axis=0)
    widths = np.diff(grid)
    return np.tensordot(widths, 0.5 * (samples[:-1] + samples[1:]), axes=(0, 0))


def read_devices(path):
    """Lines 'NAME DRAIN SOURCE' of the stage's devices."""
    devices = {}
    for line in read_lines(path):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        devices[words[0].lower()] = (words[1], words[2])
    if not devices:
        raise MeasurementError(f"{path}: no devices")
    return devices


def noise_by_node(paths):
    """Frequency and {node: {device: (total, flicker)}} of runs that hold every
    kicked node and sense one each, given as {node: path}."""
    reference = None
    by_node = {}
    for node, path in paths.items():
        frequency, devices = device_noise(path)
        if reference is None:
            reference = frequency
        elif len(frequency) != len(reference) or not np.allclose(frequency, reference):
            raise MeasurementError(f"{path}: frequencies differ from the other sensed nodes")
        by_node[node] = devices
    if reference is None:
        raise MeasurementError("no sensed node")
    return reference, by_node


def device_kinds(devices, held, rails=RAILS):
    """How each device's channel noise reaches the held nodes, by device.

    shorted: drain and source are one node, so the current circulates inside the
    device and moves no charge. held: both ends lie on held nodes or rails, so
    the whole current reaches each held end. coupled: an end lies on a node that
    is neither, such as a band capacitor's plate, and only a share of the current
    reaches the held nodes through that node's other branches.
    """
    kinds = {}
    for device, (drain, source) in devices.items():
        if drain == source:
            kinds[device] = "shorted"
        elif all(node in held or node in rails for node in (drain, source)):
            kinds[device] = "held"
        else:
            kinds[device] = "coupled"
    return kinds


def ring_sources(grid, sensitivity, point_files, devices, stages, rails=RAILS):
    """Excess-time rate densities of the ring's own devices, by device.

    point_files holds, for each phase of the grid, {sensed node: noise file}.
    A held device's noise current moves charge from one of its nodes to the
    other, so it acts through the difference of their sensitivities (zero at a
    rail). A coupled device acts through each held node by the share that
    reaches it, added in phase, which bounds the white part from above. The
    white part enters as the cycle mean of h^2 S, since it is uncorrelated from
    one instant to the next. The flicker part is one slow process whose
    amplitude follows the bias, so it enters as the square of the cycle mean of
    h sqrt(S). Each stage adds its own uncorrelated share. Shorted devices are
    left out. Every listed device must appear in every noise file, and every
    device of a noise file in the list, so that a list and a deck written from
    different cells fail. Returns {device: (frequency, white density, flicker
    density)} with densities of d(excess time)/dt in 1/Hz.
    """
    if len(point_files) != len(grid):
        raise MeasurementError(f"{len(point_files)} bias points for {len(grid)} phases")
    kinds = device_kinds(devices, set(sensitivity), rails)
    zero = np.zeros(len(grid))
    listed = set(devices)
    white = {}
    flicker = {}
    reference = None
    for number, paths in enumerate(point_files):
        unknown = set(paths) - set(sensitivity)
        if unknown:
            raise MeasurementError(f"bias point {number}: noise sensed at {sorted(unknown)}, which have no sensitivity")
        frequency, by_node = noise_by_node(paths)
        if reference is None:
            reference = frequency
        elif len(frequency) != len(reference) or not np.allclose(frequency, reference):
            raise MeasurementError(f"bias point {number}: frequencies differ from the first")
        for node, found in by_node.items():
            missing = listed - set(found)
            if missing:
                raise MeasurementError(f"bias point {number}: no noise of {', '.join(sorted(missing))} at {node}, "
                                       "so the device list and the noise deck come from different cells")
            extra = set(found) - listed
            if extra:
                raise MeasurementError(f"bias point {number}: noise of {', '.join(sorted(extra))} at {node}, "
                                       "devices that the list lacks")
        at = int(np.argmin(np.abs(np.log(frequency / WHITE_FREQUENCY))))
        for device, kind in kinds.items():
            if kind == "shorted":
                continue
            if kind == "held":
                # the whole current reaches every held end, so take the largest
                total, flick = max((found[device] for found in by_node.values()), key=lambda pair: pair[0].sum())
                shares = {"own": (total, flick)}
            else:
                shares = {node: found[device] for node, found in by_node.items()}
            for name, (total, flick) in shares.items():
                white.setdefault(device, {}).setdefault(name, np.zeros(len(grid)))[number] = total[at] - flick[at]
                flicker.setdefault(device, {}).setdefault(name, np.zeros((len(grid), len(frequency))))[number] = flick
    sources = {}
    for device, kind in kinds.items():
        if kind == "shorted":
            continue
        if kind == "held":
            drain, source = devices[device]
            h = np.asarray(sensitivity.get(drain, zero)) - np.asarray(sensitivity.get(source, zero))
            amplitude_white = np.abs(h) * np.sqrt(white[device]["own"])
            amplitude_flicker = h[:, None] * np.sqrt(flicker[device]["own"])
        else:
            amplitude_white = sum(np.abs(np.asarray(sensitivity[node])) * np.sqrt(white[device][node])
                                  for node in white[device])
            amplitude_flicker = sum(np.asarray(sensitivity[node])[:, None] * np.sqrt(flicker[device][node])
                                    for node in flicker[device])
        white_rate = stages * cycle_mean(grid, amplitude_white**2)
        sources[device] = (reference, np.full(len(reference), white_rate),
                           stages * cycle_mean(grid, amplitude_flicker) ** 2)
    return sources


def starving_coefficients(grid, sensitivity, admittances, stages):
    """Excess-time rate per volt on vsn and vsp. admittances holds, for each
    starving gate, {node: currents drawn from the held node per volt on the
    grid}, so the charge into the node is their negative. Every stage sees the
    same gate voltage, so the stages add coherently."""
    rates = {}
    for gate, nodes in admittances.items():
        total = np.zeros(len(grid))
        for node, values in nodes.items():
            if node not in sensitivity:
                raise MeasurementError(f"no sensitivity of node {node}")
            total = total - np.asarray(sensitivity[node]) * np.asarray(values)
        rates[gate] = float(stages * cycle_mean(grid, total))
    return rates


def read_admittances(path, count, nodes):
    """Lines 'admittance GATE K NODE Y' of the bias-point deck's log, for the
    gates vsn and vsp, every point and every sensed node."""
    values = {gate: {node: {} for node in nodes} for gate in ("vsn", "vsp")}
    for line in read_lines(path):
        words = line.split()
        if not words or words[0] != "admittance":
            continue
        try:
            if len(words) != 5 or words[1] not in values or words[3] not in nodes:
                raise ValueError
            values[words[1]][words[3]][int(words[2])] = float(words[4])
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line {line!r}") from None
    result = {}
    for gate, by_node in values.items():
        result[gate] = {}
        for node, found in by_node.items():
            if sorted(found) != list(range(count)):
                raise MeasurementError(f"{path}: {gate} at {node} for {len(found)} points, {count} expected")
            result[gate][node] = np.array([found[k] for k in range(count)])
    return result


def bias_sources(path, bench_devices=BENCH_DEVICES):
    """Excess-time rate densities of the bias and dac devices, from the noise of
    the combined node that weighs vsn and vsp by their coefficients, as
    {device: (frequency, thermal density, flicker density)}. The gate filters
    shape both, so they are kept as spectra. The deck's own input resistor is
    left out."""
    frequency, devices = device_noise(path)
    return {device: (frequency, total - flick, flick) for device, (total, flick) in devices.items()
            if device not in bench_devices}


def on_offsets(frequency, density, offsets):
    """A density moved onto offsets, as a power law between its points."""
    floor = 1e-300
    if offsets[0] < frequency[0] * (1 - 1e-9) or offsets[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasurementError("offsets lie outside the simulated noise")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, floor))))


def phase_noise_density(sources, carrier, offsets):
    """Single-sideband phase noise L(f) in 1/Hz of rate densities
    {name: (frequency, white density, flicker density)}, summed, and each
    source's (white, flicker) parts."""
    offsets = np.asarray(offsets, dtype=float)
    scale = 0.5 * carrier**2 / offsets**2
    parts = {}
    for name, (frequency, white, flicker) in sources.items():
        parts[name] = (scale * on_offsets(frequency, white, offsets), scale * on_offsets(frequency, flicker, offsets))
    total = sum(white + flick for white, flick in parts.values())
    return total, parts


def flicker_corner(white, flicker, offsets):
    """Offset where the flicker part falls to the white part, both given on offsets."""
    difference = np.log(flicker) - np.log(white)
    if difference[0] <= 0:
        return float(offsets[0])
    if difference[-1] > 0:
        return float(offsets[-1])
    k = int(np.nonzero(difference <= 0)[0][0])
    x0, x1 = math.log(offsets[k - 1]), math.log(offsets[k])
    y0, y1 = difference[k - 1], difference[k]
    return float(math.exp(x0 + y0 * (x1 - x0) / (y0 - y1)))


def injection_highpass(offsets, beta, reference_frequency):
    """|H|^2 of the sampled edge's error against the free-running phase, where
    each reference period removes beta of the error: H(z) = (1 - 1/z) / (1 - (1 - beta)/z)."""
    if not 0.0 < beta < 2.0:
        raise MeasurementError(f"beta {beta} outside 0 to 2")
    z = np.exp(2j * math.pi * np.asarray(offsets, dtype=float) / reference_frequency)
    return np.abs((1 - 1 / z) / (1 - (1 - beta) / z)) ** 2


def integrated_jitter(offsets, density, carrier, low, high, points_per_decade=400):
    """rms jitter in seconds of L(f) from low to high, integrated in ln f with
    L interpolated as a power law between the given offsets."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < offsets[0] * (1 - 1e-9) or high > offsets[-1] * (1 + 1e-9) or low >= high:
        raise MeasurementError("integration band outside the spectrum")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("phase noise density must be positive and finite")
    count = max(int(points_per_decade * math.log10(high / low)), 16)
    grid = np.geomspace(low, high, count)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(density)))
    variance = 2.0 * np.trapezoid(values * grid, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * carrier)


def figure_of_merit(density_dbc, offset, carrier, power):
    return -density_dbc + 20 * math.log10(carrier / offset) - 10 * math.log10(power / 1e-3)


def decibels(value):
    return 10 * math.log10(value)
