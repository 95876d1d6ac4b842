import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from nukilcm import injection, phase_noise, ring_noise
from nukilcm.isf import read_columns
from nukilcm.waveform import MeasurementError, crossings, read_lines

CARRIER = 4.0e9
REFERENCE = 250e6
LOW = 10e3
HIGH = 125e6
SPOT = 1e6
STEP = 20e-12

# groups of the noise sources, by the device names of the ring, bias and idac cells.
# A device that no pattern names falls in the last group
GROUPS = [
    ("ring", r"ring .*"),
    ("bias_core", r"bias [nr]\.xbias\.[nr](core|degenerate|feed|load|start.*)"),
    ("bias_output", r"bias [nr]\.xbias\..*"),
    ("idac_base", r"bias [nr]\.xidac\.nbase"),
    ("idac_sum", r"bias [nr]\.xidac\.nsum"),
    ("idac_units", r"bias [nr]\.xidac\.[nr](unit|bit|steer|dump).*"),
    ("ring_diodes", r"bias [nr]\.xidac\.n(vsndiode|vspdiode)"),
    ("idac_feeds", r"bias [nr]\.xidac\..*"),
    ("still_loads", r"bias [nr]\.x(load|injectload)\d+\..*"),
    ("other", r".*"),
]


def source_group(name):
    return next(group for group, pattern in GROUPS if re.fullmatch(pattern, name))


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_isf(path):
    data = read_json(path)
    for key in ("frequency_hz", "stages", "i_peak_n", "i_peak_p", "ring_current", "vdd", "grid", "sensitivity_on_grid"):
        if key not in data:
            raise MeasurementError(f"{path}: missing {key}")
    return data


def point_files(folder, count, nodes):
    files = [{node: Path(folder) / f"point{k}_{node}.raw" for node in nodes} for k in range(count)]
    missing = [str(path) for paths in files for path in paths.values() if not path.exists()]
    if missing:
        raise MeasurementError(f"missing bias-point noise: {missing[0]} and {len(missing) - 1} more")
    return files


def slope_run(path, vdd, start, stop):
    """Frequency of n0 from a straight line through its rising edges after start,
    and the time-weighted means of vsn and vsp over the same span, of one run
    written as 'n0 vsn vsp' that must reach stop."""
    table = read_columns(path, ["n0", "vsn", "vsp"])
    time = table["time"]
    if time[-1] < stop * (1 - 1e-4):
        raise MeasurementError(f"{path} ends at {time[-1]:.4e} s, before {stop:.4e} s")
    edges = crossings(time, table["n0"], vdd / 2, rising=True)
    edges = edges[edges >= start]
    if len(edges) < 8:
        raise MeasurementError(f"{path}: only {len(edges)} rising edges of n0 after {start:.4e} s")
    intervals = np.diff(edges)
    if np.any(np.abs(intervals / np.median(intervals) - 1) > 0.25):
        raise MeasurementError(f"{path}: n0 does not oscillate steadily")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    inside = time >= start
    span = time[inside][-1] - time[inside][0]
    means = [float(np.trapezoid(table[name][inside], time[inside]) / span) for name in ("vsn", "vsp")]
    return 1.0 / period, means[0], means[1]


def write_slopes(path, base, vsn, vsp):
    """Lines of read_slopes from the run without current and the run with it into
    each gate, each (frequency, vsn, vsp)."""
    with open(path, "w") as stream:
        for gate, moved in (("vsn", vsn), ("vsp", vsp)):
            for run, values in (("base", base), ("moved", moved)):
                stream.write(f"{gate} {run} {values[0]:.10e} {values[1]:.10e} {values[2]:.10e}\n")


def read_slopes(path):
    """Lines 'GATE RUN FREQUENCY VSN VSP' of the runs with and without a current
    into each starving gate."""
    values = {}
    for line in read_lines(path):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 5 or words[0] not in ("vsn", "vsp") or words[1] not in ("base", "moved"):
                raise ValueError
            values[(words[0], words[1])] = [float(word) for word in words[2:]]
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line {line!r}") from None
    if len(values) != 4:
        raise MeasurementError(f"{path}: {len(values)} runs, 4 expected")
    return values


def direct_rates(slopes):
    """Excess-time rate per volt on vsn and vsp from the two runs of each gate.
    Each pair gives d ln f = -(rate_n d vsn + rate_p d vsp)."""
    rows = []
    changes = []
    for gate in ("vsn", "vsp"):
        base, moved = slopes[(gate, "base")], slopes[(gate, "moved")]
        if base[0] <= 0 or moved[0] <= 0:
            raise MeasurementError(f"{gate} runs without a frequency")
        rows.append([moved[1] - base[1], moved[2] - base[2]])
        changes.append(-math.log(moved[0] / base[0]))
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 1e-3 * np.max(np.abs(matrix)) ** 2:
        raise MeasurementError("the currents into vsn and vsp did not move the gates apart")
    rate_n, rate_p = np.linalg.solve(matrix, np.array(changes))
    return float(rate_n), float(rate_p)


def coefficients(options):
    isf = read_isf(options.isf)
    nodes = sorted(isf["sensitivity_on_grid"])
    admittances = phase_noise.read_admittances(options.admittances, len(isf["grid"]), nodes)
    rates = phase_noise.starving_coefficients(isf["grid"], isf["sensitivity_on_grid"], admittances, isf["stages"])
    direct = direct_rates(read_slopes(options.slopes))
    return {"rate_vsn": direct[0], "rate_vsp": direct[1], "rate_vsn_isf": rates["vsn"], "rate_vsp_isf": rates["vsp"]}


def flicker_estimates(isf, fit, offset):
    """Eq. 22 at the measured peak currents, and at the waveform-symmetric and
    optimum effective widths for the same I_DC, with each polarity's own Cox and Leff."""
    fits = fit["fits"]
    summary = fit["summary"]
    kfn = summary["kfn"] / (fits["nmos_vds_half"]["cox"] * fits["nmos_vds_half"]["l_eff"] ** 2)
    kfp = summary["kfp"] / (fits["pmos_vds_half"]["cox"] * fits["pmos_vds_half"]["l_eff"] ** 2)
    i_peak_n, i_peak_p = isf["i_peak_n"], isf["i_peak_p"]
    i_dc = ring_noise.dc_current(i_peak_n, i_peak_p)
    w_eff_n, w_eff_p = ring_noise.optimum_effective_widths(kfn, kfp)
    cases = {
        "chosen": (i_peak_n, i_peak_p),
        "symmetric": (i_dc, i_dc),
        "optimum": (w_eff_n * i_dc, w_eff_p * i_dc),
    }
    common = dict(df=offset, f0=isf["frequency_hz"], n=isf["stages"], i_dc=i_dc, kfn=kfn, kfp=kfp, cox=1.0, l_eff=1.0)
    values = {
        name: ring_noise.phase_noise(i_peak_n=n_current, i_peak_p=p_current, **common)
        for name, (n_current, p_current) in cases.items()
    }
    values["ratio_measured"] = i_peak_p / i_peak_n
    values["ratio_optimum"] = ring_noise.optimum_ratio(kfn, kfp)
    return values


def tuning_lsb(path, preset):
    data = read_json(path)
    points = data.get("points")
    if not isinstance(points, list) or not points:
        raise MeasurementError(f"{path}: no points")
    range_, band, code = preset
    frequencies = {}
    for point in points:
        try:
            if (int(point["range"]), int(point["band"])) == (range_, band):
                frequencies[int(point["code"])] = float(point["frequency_hz"])
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}: unreadable point {point}") from None
    if len(frequencies) < 2:
        raise MeasurementError(f"{path}: range {range_} band {band} has fewer than two codes")
    return injection.solve_lsb(frequencies, code), frequencies


def free_running(options):
    """Phase noise of the free-running ring at 4.0 GHz by source, and the ring's figures."""
    isf = read_isf(options.isf)
    carrier = isf["frequency_hz"]
    nodes = sorted(isf["sensitivity_on_grid"])
    files = point_files(options.points, len(isf["grid"]), nodes)
    devices = phase_noise.read_devices(options.devices)
    ring = phase_noise.ring_sources(isf["grid"], isf["sensitivity_on_grid"], files, devices, isf["stages"])
    kinds = phase_noise.device_kinds(devices, set(isf["sensitivity_on_grid"]))
    for kind, reason in (("shorted", "left out, drain and source on one node"),
                         ("coupled", "acting through the share that reaches the kicked nodes")):
        names = sorted(device for device, found in kinds.items() if found == kind)
        if names:
            print(f"ring devices {reason}: {' '.join(names)}")
    bias = phase_noise.bias_sources(options.bias_noise)
    sources = {f"ring {name}": value for name, value in ring.items()}
    sources.update({f"bias {name}": value for name, value in bias.items()})

    offsets = np.geomspace(1e3, REFERENCE / 2, 1201)
    total, parts = phase_noise.phase_noise_density(sources, carrier, offsets)
    # the noise is taken at the carrier the ring ran at, then moved to 4.0 GHz
    # at equal excess-time densities
    scale = (CARRIER / carrier) ** 2
    total = total * scale
    white = sum(part[0] for part in parts.values()) * scale
    flicker = sum(part[1] for part in parts.values()) * scale
    spot = int(np.argmin(np.abs(offsets - SPOT)))

    power = isf["ring_current"] * isf["vdd"]
    spot_dbc = phase_noise.decibels(total[spot])
    eq22 = flicker_estimates(isf, read_json(options.flicker), SPOT)
    part_at_spot = {name: (white_part[spot] * scale, flicker_part[spot] * scale) for name, (white_part, flicker_part) in parts.items()}
    ring_part = [value for name, value in part_at_spot.items() if name.startswith("ring ")]
    bias_part = [value for name, value in part_at_spot.items() if name.startswith("bias ")]
    figures = {
        "ring_frequency_ghz": carrier / 1e9,
        "l_1mhz_dbc": spot_dbc,
        "l_1mhz_ring_thermal_dbc": phase_noise.decibels(sum(value[0] for value in ring_part)),
        "l_1mhz_ring_flicker_dbc": phase_noise.decibels(sum(value[1] for value in ring_part)),
        "l_1mhz_bias_thermal_dbc": phase_noise.decibels(sum(value[0] for value in bias_part)),
        "l_1mhz_bias_flicker_dbc": phase_noise.decibels(sum(value[1] for value in bias_part)),
        "flicker_corner_mhz": phase_noise.flicker_corner(white, flicker, offsets) / 1e6,
        "ring_power_mw": power * 1e3,
        "fom_db": phase_noise.figure_of_merit(spot_dbc, SPOT, CARRIER, power),
        "l22_chosen_1mhz_dbc": phase_noise.decibels(eq22["chosen"] * scale),
        "l22_symmetric_1mhz_dbc": phase_noise.decibels(eq22["symmetric"] * scale),
        "l22_optimum_1mhz_dbc": phase_noise.decibels(eq22["optimum"] * scale),
        "weff_ratio_measured": eq22["ratio_measured"],
        "weff_ratio_optimum": eq22["ratio_optimum"],
    }
    spectra = {}
    for name, (white_part, flicker_part) in parts.items():
        group = source_group(name)
        spectra[group] = spectra.get(group, 0.0) + (white_part + flicker_part) * scale
    for group, spectrum in spectra.items():
        figures[f"l_1mhz_{group}_dbc"] = phase_noise.decibels(spectrum[spot])
    by_source = sorted(((name, white + flick, white, flick) for name, (white, flick) in part_at_spot.items()),
                       key=lambda item: -item[1])
    return figures, by_source, offsets, total, carrier, spectra


def reference_frequency(curve):
    """The nominal reference frequency, once the curve's measured period is
    checked against it. The spectrum ends at exactly half the nominal
    frequency, which a period measured a few parts in 1e9 short would pass.
    The curve's deck runs its reference at the ring's own period over 16, up to
    about 0.2 % from 4 ns (half an LSB, and the full circuit's offset from the
    tuning decks), so 1 % is allowed."""
    if abs(curve.reference_period * REFERENCE - 1) > 1e-2:
        raise MeasurementError(f"the correction curve's reference period {curve.reference_period:.6e} s is not 4 ns")
    return REFERENCE


def locked(options, offsets, total, carrier, spectra):
    """Phase-step response, high-pass and integrated jitter of the injection-locked ring."""
    curve = injection.read_curve(options.correction)
    reference = reference_frequency(curve)
    lsb, frequencies = tuning_lsb(options.tuning, options.preset)
    preset = options.preset[2]
    if preset not in frequencies:
        raise MeasurementError(f"the tuning table has no code {preset} at the preset's band")
    # the table's codes moved by the ring's own offset from the table at the preset
    errors = {code: frequency * carrier / frequencies[preset] / CARRIER - 1 for code, frequency in frequencies.items()}
    found = injection.held_error(curve, errors, preset)
    betas = {}
    rests = {}
    on_curve = {}
    if found is None:
        # no code rests inside the hold range: the curve's slopes through zero stand in
        print("jitter: no code of the preset's band lies inside the hold range, so beta is the curve's slope through zero",
              file=sys.stderr)
        held, error = preset, errors[preset]
        for name, slope in (("early", curve.beta_early), ("late", curve.beta_late)):
            rests[name], betas[name], on_curve[name] = math.nan, slope, False
    else:
        held, error = found
        if held != preset:
            print(f"jitter: the preset's error lies outside the hold range, so the step is taken at code {held}",
                  file=sys.stderr)
        for name, step in (("early", STEP), ("late", -STEP)):
            rests[name], betas[name], on_curve[name] = injection.step_response_beta(curve, error, step)
            if not on_curve[name]:
                print(f"jitter: the {name} step leaves the measured curve, so its beta is the curve's slope through zero",
                      file=sys.stderr)
    bandwidths = {name: injection.bandwidth(beta, reference) for name, beta in betas.items()}
    _, worse_bandwidth = injection.worse_bandwidth(bandwidths)

    # the weaker side passes more noise
    shaped = total * phase_noise.injection_highpass(offsets, min(betas.values()), reference)
    rj = phase_noise.integrated_jitter(offsets, shaped, CARRIER, LOW, HIGH)
    sigma = injection.sampled_jitter(offsets, shaped, CARRIER, reference)
    margin = injection.resting_margin(curve, lsb)
    figures = {
        "rj_ps": rj * 1e12,
        "bw_mhz": worse_bandwidth / 1e6,
        "beta_early": betas["early"],
        "beta_late": betas["late"],
        "bw_early_mhz": bandwidths["early"] / 1e6,
        "bw_late_mhz": bandwidths["late"] / 1e6,
        "steps_on_curve": int(all(on_curve.values())),
        "curve_beta_early": curve.beta_early,
        "curve_beta_late": curve.beta_late,
        "hold_early_pct": 100 * curve.hold_early / curve.reference_period,
        "hold_late_pct": 100 * curve.hold_late / curve.reference_period,
        "rest_offset_ps": rests["early"] * 1e12,
        "frequency_error_pct": error * 100,
        "held_code": held,
        "preset_held": int(found is not None and held == preset),
        "free_running_rj_ps": phase_noise.integrated_jitter(offsets, total, CARRIER, LOW, HIGH) * 1e12,
        "sampled_jitter_ps": sigma * 1e12,
        "ftl_margin_ps": margin * 1e12,
        "ftl_noise_steps_per_window": injection.ftl_step_probability(margin, sigma),
    }
    highpass = phase_noise.injection_highpass(offsets, min(betas.values()), reference)
    for group, spectrum in spectra.items():
        figures[f"rj_{group}_ps"] = phase_noise.integrated_jitter(offsets, spectrum * highpass, CARRIER, LOW, HIGH) * 1e12
    return figures, shaped


def write_spectrum(path, offsets, total, shaped):
    with open(path, "w") as stream:
        stream.write("offset_hz free_running_dbc_hz injection_locked_dbc_hz\n")
        for f, free, locked in zip(offsets, total, shaped):
            stream.write(f"{f:.6e} {10 * math.log10(free):.3f} {10 * math.log10(locked):.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise and random jitter of the injection-locked ring")
    commands = parser.add_subparsers(dest="command", required=True)
    first = commands.add_parser("coefficients", help="excess-time rate per volt on vsn and vsp")
    first.add_argument("--isf", required=True)
    first.add_argument("--admittances", required=True)
    first.add_argument("--slopes", required=True)
    slopes = commands.add_parser("slopes", help="frequency and gate voltages of the slope runs")
    slopes.add_argument("--vdd", type=float, required=True)
    slopes.add_argument("--from", dest="start", type=float, required=True)
    slopes.add_argument("--stop", type=float, required=True)
    for name in ("base", "vsn", "vsp"):
        slopes.add_argument(f"--{name}", required=True)
    slopes.add_argument("--output", required=True)
    second = commands.add_parser("report", help="every figure of the model")
    second.add_argument("--isf", required=True)
    second.add_argument("--points", required=True)
    second.add_argument("--devices", required=True)
    second.add_argument("--bias-noise", required=True)
    second.add_argument("--flicker", required=True)
    second.add_argument("--correction", help="correction curve, for the locked figures alone")
    second.add_argument("--tuning")
    second.add_argument("--preset", type=int, nargs=3, metavar=("RANGE", "BAND", "CODE"))
    second.add_argument("--sources", help="file for the phase noise at 1 MHz by source")
    second.add_argument("--spectrum", help="file for the free-running and locked spectra")
    options = parser.parse_args(argv)
    try:
        if options.command == "slopes":
            runs = {name: slope_run(getattr(options, name), options.vdd, options.start, options.stop)
                    for name in ("base", "vsn", "vsp")}
            write_slopes(options.output, runs["base"], runs["vsn"], runs["vsp"])
            for name, (frequency, _, _) in runs.items():
                print(f"slope_{name}_ghz = {frequency / 1e9:.7f}")
            return 0
        if options.command == "coefficients":
            for name, value in coefficients(options).items():
                print(f"{name} = {value:.6e}")
            return 0
        if options.correction and not (options.tuning and options.preset):
            raise MeasurementError("the locked figures need --tuning and --preset")
        figures, by_source, offsets, total, carrier, spectra = free_running(options)
        shaped = None
        if options.correction:
            figures, shaped = locked(options, offsets, total, carrier, spectra)
    except MeasurementError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    if options.sources and shaped is None:
        with open(options.sources, "w") as stream:
            stream.write("source total_dbc_hz thermal_dbc_hz flicker_dbc_hz\n")
            for name, value, white, flick in by_source:
                stream.write(f"{name.replace(' ', ':')} {10 * math.log10(max(value, 1e-300)):.2f} "
                             f"{10 * math.log10(max(white, 1e-300)):.2f} {10 * math.log10(max(flick, 1e-300)):.2f}\n")
    if options.spectrum and shaped is not None:
        write_spectrum(options.spectrum, offsets, total, shaped)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
