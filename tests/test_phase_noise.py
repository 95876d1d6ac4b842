import math

import numpy as np
import pytest

from nukilcm import phase_noise
from nukilcm.waveform import MeasurementError

CARRIER = 4e9
FREQUENCIES = np.geomspace(1e3, 1e9, 31)


def write_raw(path, devices, frequencies=FREQUENCIES):
    """ASCII raw file of a noise run: {device: (total density, flicker density)} in A^2/Hz."""
    names = ["frequency", "inoise_spectrum"]
    for device in devices:
        names += [f"onoise_{device}", f"onoise_{device}_1overf", f"onoise_{device}_id"]
    names.append("onoise_spectrum")
    columns = [frequencies, np.ones_like(frequencies)]
    for total, flicker in devices.values():
        columns += [np.sqrt(total), np.sqrt(flicker), np.sqrt(total - flicker)]
    columns.append(np.sqrt(sum(total for total, _ in devices.values())))
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(frequencies)):
        lines.append(f" {row}\t{columns[0][row]:.15e}")
        lines += [f"\t{column[row]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_integrator_against_a_known_one_over_f_squared_spectrum():
    level = 1e-9
    offsets = np.geomspace(1e3, 1e9, 61)
    density = level / offsets**2
    low, high = 10e3, 125e6
    exact = math.sqrt(2 * level * (1 / low - 1 / high)) / (2 * math.pi * CARRIER)
    assert phase_noise.integrated_jitter(offsets, density, CARRIER, low, high) == pytest.approx(exact, rel=1e-4)


def test_integrator_against_a_flat_spectrum():
    offsets = np.geomspace(1e3, 1e9, 61)
    density = np.full_like(offsets, 1e-14)
    exact = math.sqrt(2 * 1e-14 * (125e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert phase_noise.integrated_jitter(offsets, density, CARRIER, 10e3, 125e6) == pytest.approx(exact, rel=1e-4)


def test_integrator_fails_outside_its_spectrum_and_on_bad_values():
    offsets = np.geomspace(1e5, 1e8, 31)
    with pytest.raises(MeasurementError):
        phase_noise.integrated_jitter(offsets, 1e-9 / offsets**2, CARRIER, 10e3, 125e6)
    offsets = np.geomspace(1e3, 1e9, 31)
    density = 1e-9 / offsets**2
    density[4] = 0.0
    with pytest.raises(MeasurementError):
        phase_noise.integrated_jitter(offsets, density, CARRIER, 10e3, 125e6)


def test_highpass_of_a_known_beta():
    beta, reference = 0.35, 250e6
    low = phase_noise.injection_highpass([1e3], beta, reference)[0]
    assert low == pytest.approx((2 * math.pi * 1e3 / reference) ** 2 / beta**2, rel=1e-4)
    nyquist = phase_noise.injection_highpass([reference / 2], beta, reference)[0]
    assert nyquist == pytest.approx(4 / (2 - beta) ** 2, rel=1e-9)
    # beta = 1 leaves one reference period's accumulation
    offsets = np.array([1e6, 30e6, 90e6])
    full = phase_noise.injection_highpass(offsets, 1.0, reference)
    assert np.allclose(full, 4 * np.sin(math.pi * offsets / reference) ** 2, rtol=1e-9)


def test_weaker_injection_passes_more_noise_below_its_corner():
    offsets = np.geomspace(1e4, 1e7, 10)
    weak = phase_noise.injection_highpass(offsets, 0.25, 250e6)
    strong = phase_noise.injection_highpass(offsets, 0.45, 250e6)
    assert np.all(weak > strong)


def test_white_rate_gives_known_phase_noise():
    # d(excess time)/dt of density S gives L = f0^2 S / (2 f^2)
    rate = 1e-20
    source = (FREQUENCIES, np.full_like(FREQUENCIES, rate), np.zeros_like(FREQUENCIES))
    total, parts = phase_noise.phase_noise_density({"device": source}, CARRIER, [1e6])
    assert total[0] == pytest.approx(CARRIER**2 * rate / (2 * 1e12), rel=1e-12)
    assert parts["device"][1][0] < 1e-200


def test_flicker_rate_gives_one_over_f_cubed():
    source = (FREQUENCIES, np.zeros_like(FREQUENCIES), 1e-14 / FREQUENCIES)
    total, _ = phase_noise.phase_noise_density({"device": source}, CARRIER, [1e5, 1e6])
    assert phase_noise.decibels(total[0] / total[1]) == pytest.approx(30.0, abs=1e-9)


def test_flicker_corner_of_known_parts():
    offsets = np.geomspace(1e3, 1e8, 501)
    corner = 2.5e6
    assert phase_noise.flicker_corner(1 / offsets**2, corner / offsets**3, offsets) == pytest.approx(corner, rel=1e-3)


def test_cycle_mean_on_uneven_phases():
    phases = np.sort(np.concatenate([np.linspace(0, 0.5, 40, endpoint=False), np.linspace(0.5, 1, 12, endpoint=False)]))
    assert phase_noise.cycle_mean(phases, np.sin(2 * math.pi * phases) ** 2) == pytest.approx(0.5, rel=0.01)
    assert phase_noise.cycle_mean(phases, np.ones_like(phases)) == pytest.approx(1.0, rel=1e-12)


def write_point(folder, number, devices_by_node):
    return {node: write_raw(folder / f"point{number}_{node}.raw", devices) for node, devices in devices_by_node.items()}


def test_ring_sources_of_known_sensitivity(tmp_path):
    grid = np.arange(16) / 16
    white, flicker = 1e-24, 1e-20
    quiet = (np.full_like(FREQUENCIES, 1e-40), np.full_like(FREQUENCIES, 1e-41))
    files = []
    for k in range(16):
        # device a, from out to top, conducts in the first half cycle only
        on = 1.0 if grid[k] < 0.5 else 1e-6
        a = (on * (white + flicker * 1e6 / FREQUENCIES), on * flicker * 1e6 / FREQUENCIES)
        b = (np.full_like(FREQUENCIES, white), np.full_like(FREQUENCIES, 1e-40))
        files.append(write_point(tmp_path, k, {"out": {"a": a, "b": quiet}, "top": {"a": a, "b": b}}))
    sensitivity = {"out": np.full(16, 700.0), "top": np.full(16, 200.0)}
    devices = {"a": ("out", "top"), "b": ("top", "vdd")}
    sources = phase_noise.ring_sources(grid, sensitivity, files, devices, 5)
    _, rate_b, _ = sources["b"]
    assert np.allclose(rate_b, 5 * 200.0**2 * white, rtol=1e-3)
    _, rate_a, flicker_a = sources["a"]
    # device a moves charge between two kicked nodes, so it acts through 700 - 200
    assert np.allclose(rate_a, 5 * 500.0**2 * white * 0.5, rtol=0.1)
    # flicker is coherent over the cycle: the mean of h sqrt(S), squared
    assert np.allclose(flicker_a, 5 * (500.0 * 0.5) ** 2 * flicker * 1e6 / FREQUENCIES, rtol=0.1)


def test_sensitivity_of_opposite_signs_cancels_flicker_not_thermal(tmp_path):
    grid = np.arange(16) / 16
    noise = (2e-20 * 1e6 / FREQUENCIES, 1e-20 * 1e6 / FREQUENCIES)
    files = [write_point(tmp_path, k, {"out": {"a": noise}}) for k in range(16)]
    sensitivity = {"out": np.where(grid < 0.5, 500.0, -500.0)}
    _, white, flicker = phase_noise.ring_sources(grid, sensitivity, files, {"a": ("out", "vss")}, 5)["a"]
    assert np.all(flicker < 1e-6 * white)


def test_device_without_noise_fails(tmp_path):
    grid = np.arange(4) / 4
    noise = (np.full_like(FREQUENCIES, 2e-24), np.full_like(FREQUENCIES, 1e-24))
    files = [write_point(tmp_path, k, {"out": {"a": noise}}) for k in range(4)]
    with pytest.raises(MeasurementError):
        phase_noise.ring_sources(grid, {"out": np.ones(4)}, files, {"a": ("out", "vss"), "c": ("out", "vdd")}, 5)


def test_device_missing_from_the_list_fails(tmp_path):
    grid = np.arange(4) / 4
    noise = (np.full_like(FREQUENCIES, 2e-24), np.full_like(FREQUENCIES, 1e-24))
    files = [write_point(tmp_path, k, {"out": {"a": noise, "b": noise}}) for k in range(4)]
    with pytest.raises(MeasurementError):
        phase_noise.ring_sources(grid, {"out": np.ones(4)}, files, {"a": ("out", "vss")}, 5)


def test_device_kinds():
    devices = {"band": ("plate", "plate"), "push": ("out", "bottom"), "starve": ("bottom", "vss"),
               "switch": ("plate", "vdd")}
    kinds = phase_noise.device_kinds(devices, {"out", "bottom"})
    assert kinds == {"band": "shorted", "push": "held", "starve": "held", "switch": "coupled"}


def test_shorted_device_is_left_out_and_coupled_device_acts_through_its_share(tmp_path):
    grid = np.arange(8) / 8
    white = 1e-24
    full = (np.full_like(FREQUENCIES, white), np.full_like(FREQUENCIES, 1e-40))
    # a tenth of the switch's current reaches out through the plate, a thousandth top
    share = (np.full_like(FREQUENCIES, white / 100), np.full_like(FREQUENCIES, 1e-42))
    small = (np.full_like(FREQUENCIES, white / 1e6), np.full_like(FREQUENCIES, 1e-46))
    files = [write_point(tmp_path, k, {"out": {"band": full, "switch": share}, "top": {"band": full, "switch": small}})
             for k in range(8)]
    sensitivity = {"out": np.full(8, 700.0), "top": np.full(8, -200.0)}
    devices = {"band": ("plate", "plate"), "switch": ("plate", "vdd")}
    sources = phase_noise.ring_sources(grid, sensitivity, files, devices, 5)
    assert set(sources) == {"switch"}
    expected = 5 * (700.0 * 0.1 + 200.0 * 0.001) ** 2 * white
    assert np.allclose(sources["switch"][1], expected, rtol=1e-3)


def test_starving_coefficients_sign():
    grid = np.arange(8) / 8
    sensitivity = {"out": np.full(8, 400.0), "bottom": np.full(8, 100.0)}
    # more vsn draws more current from the nodes, which brings the falling edges early
    admittances = {"vsn": {"out": np.full(8, 1e-4), "bottom": np.full(8, 1e-3)}, "vsp": {"out": np.full(8, -2e-5), "bottom": np.zeros(8)}}
    rates = phase_noise.starving_coefficients(grid, sensitivity, admittances, 5)
    assert rates["vsn"] == pytest.approx(-5 * (400.0 * 1e-4 + 100.0 * 1e-3))
    assert rates["vsp"] == pytest.approx(5 * 400.0 * 2e-5)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        phase_noise.device_noise(tmp_path / "point0.raw")
    path = write_raw(tmp_path / "point0.raw", {"a": (np.full_like(FREQUENCIES, 2e-24), np.full_like(FREQUENCIES, 1e-24))})
    text = path.read_text()
    path.write_text(text.replace("Values:", "Values:\n 99\tnan-ish"))
    with pytest.raises(MeasurementError):
        phase_noise.device_noise(path)
    path.write_text("\n".join(text.splitlines()[:-5]) + "\n")
    with pytest.raises(MeasurementError):
        phase_noise.device_noise(path)
    path.write_text(text.replace("onoise_a_1overf", "onoise_a_flicker"))
    with pytest.raises(MeasurementError):
        phase_noise.device_noise(path)


def test_admittance_lines(tmp_path):
    path = tmp_path / "points.log"
    lines = [f"admittance {gate} {k} {node} {value}" for gate, value in (("vsn", 1e-4), ("vsp", -2e-5))
             for k in range(2) for node in ("out", "top")]
    path.write_text("noise\n" + "\n".join(lines) + "\n")
    values = phase_noise.read_admittances(path, 2, ["out", "top"])
    assert list(values["vsn"]["top"]) == [1e-4, 1e-4] and list(values["vsp"]["out"]) == [-2e-5, -2e-5]
    with pytest.raises(MeasurementError):
        phase_noise.read_admittances(path, 3, ["out", "top"])
    path.write_text("\n".join(lines[:-1]) + "\nadmittance vsp 1 top\n")
    with pytest.raises(MeasurementError):
        phase_noise.read_admittances(path, 2, ["out", "top"])


def test_device_lines(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("Npush out in\nnstarven bottom vss\n")
    assert phase_noise.read_devices(path) == {"npush": ("out", "in"), "nstarven": ("bottom", "vss")}
    path.write_text("npush out\n")
    with pytest.raises(MeasurementError):
        phase_noise.read_devices(path)


def test_figure_of_merit_of_a_known_ring():
    # -100 dBc/Hz at 1 MHz from 4 GHz on 1 mW is 100 + 72.04 dB
    assert phase_noise.figure_of_merit(-100.0, 1e6, 4e9, 1e-3) == pytest.approx(172.041, abs=1e-3)
