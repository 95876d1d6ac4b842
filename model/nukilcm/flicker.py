import json
import math
import sys
from pathlib import Path

import numpy as np

EPSILON_0 = 8.8541878128e-12
SPECTRUM_COLUMNS = ["frequency", "onoise_spectrum"]
OPERATING_POINT_KEYS = ["device", "vgs", "vds", "l", "nfin", "drain_current", "eot", "epsrox", "xl", "lint"]
MINIMUM_POINTS = 8


def read_spectrum(path):
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != SPECTRUM_COLUMNS:
        raise ValueError(f"{path}: expected columns {' '.join(SPECTRUM_COLUMNS)}")
    if any(len(row) != 2 for row in lines[1:]):
        raise ValueError(f"{path}: expected two columns in every row")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if len(rows) < MINIMUM_POINTS:
        raise ValueError(f"{path}: expected at least {MINIMUM_POINTS} rows")
    frequency, density = rows.T
    if not (np.all(np.isfinite(rows)) and np.all(frequency > 0) and np.all(density > 0)):
        raise ValueError(f"{path}: frequencies and densities must be positive and finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must rise")
    return frequency, density**2


def read_keys(path, required):
    path = Path(path)
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, separator, value = line.partition("=")
        if not separator:
            raise ValueError(f"{path}: not a key = value line: {line!r}")
        values[key.strip()] = value.strip()
    missing = [key for key in required if key not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def read_number(values, key, path):
    try:
        number = float(values[key])
    except ValueError:
        raise ValueError(f"{path}: {key} = {values[key]!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{path}: {key} is not finite")
    return number


def oxide_capacitance(eot, epsrox):
    return epsrox * EPSILON_0 / eot


def effective_length(l, xl, lint):
    return l + xl - 2.0 * lint


def fit_power_law(frequency, psd, slope_range=(0.3, 2.5)):
    # psd = k / f^ef + floor in relative error. k and floor are linear at a
    # fixed slope, so the slope is scanned and then refined by golden section.
    def solve(ef):
        columns = np.column_stack([frequency**-ef / psd, 1.0 / psd])
        target = np.ones_like(psd)
        (k, floor), *_ = np.linalg.lstsq(columns, target, rcond=None)
        if floor < 0.0:
            k = np.sum(columns[:, 0]) / np.sum(columns[:, 0] ** 2)
            floor = 0.0
        residual = np.sum((k * columns[:, 0] + floor * columns[:, 1] - 1.0) ** 2)
        return residual, k, floor

    slopes = np.linspace(*slope_range, 221)
    residuals = [solve(ef)[0] for ef in slopes]
    best = int(np.argmin(residuals))
    low, high = slopes[max(best - 1, 0)], slopes[min(best + 1, len(slopes) - 1)]

    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        inner_low = high - golden * (high - low)
        inner_high = low + golden * (high - low)
        if solve(inner_low)[0] < solve(inner_high)[0]:
            high = inner_high
        else:
            low = inner_low
    ef = 0.5 * (low + high)
    residual, k, floor = solve(ef)
    rms_error = math.sqrt(residual / len(psd))
    return k, ef, floor, rms_error


def fit_kf(path):
    """Fit KF of one .noise file, with its .op file beside it."""
    path = Path(path)
    operating_point_path = path.with_suffix(".op")
    frequency, psd = read_spectrum(path)
    values = read_keys(operating_point_path, OPERATING_POINT_KEYS)
    number = {key: read_number(values, key, operating_point_path) for key in OPERATING_POINT_KEYS if key != "device"}
    if number["drain_current"] <= 0.0 or number["eot"] <= 0.0:
        raise ValueError(f"{operating_point_path}: drain_current and eot must be positive")

    cox = oxide_capacitance(number["eot"], number["epsrox"])
    l_eff = effective_length(number["l"], number["xl"], number["lint"])
    i_d = number["drain_current"]
    k, ef, floor, rms_error = fit_power_law(frequency, psd)

    # eq. 20 and 21, AF = 1 and the fitted EF
    kf = k * cox * l_eff**2 / i_d
    corner = (k / floor) ** (1.0 / ef) if floor > 0.0 else None
    return {
        "device": values["device"],
        "corner": values.get("corner", ""),
        "vgs": number["vgs"],
        "vds": number["vds"],
        "nfin": number["nfin"],
        "drain_current": i_d,
        "cox": cox,
        "l_eff": l_eff,
        "kf": kf,
        "ef": ef,
        "floor": floor,
        "corner_frequency": corner,
        "rms_error": rms_error,
    }


def fit_directory(outdir):
    outdir = Path(outdir)
    fits = {}
    for device in ("nmos", "pmos"):
        for point in ("half", "full"):
            fits[f"{device}_vds_{point}"] = fit_kf(outdir / f"{device}_vds_{point}.noise")

    symmetric_path = outdir / "symmetric.txt"
    symmetric = read_keys(symmetric_path, ["ratio_symmetric"])
    ratio_symmetric = read_number(symmetric, "ratio_symmetric", symmetric_path)
    if ratio_symmetric <= 0.0:
        raise ValueError(f"{symmetric_path}: ratio_symmetric must be positive")

    kfn = fits["nmos_vds_half"]["kf"]
    kfp = fits["pmos_vds_half"]["kf"]
    ratio_optimum = math.sqrt(kfp / kfn)
    summary = {
        "kfn": kfn,
        "kfp": kfp,
        "ef_n": fits["nmos_vds_half"]["ef"],
        "ef_p": fits["pmos_vds_half"]["ef"],
        "ratio_optimum": ratio_optimum,
        "ratio_symmetric": ratio_symmetric,
        # weffP / weffN = (nfinP / nfinN) (I_P / I_N per fin), eq. 31
        "fin_ratio_optimum": ratio_optimum * ratio_symmetric,
        "kfn_vds_full": fits["nmos_vds_full"]["kf"],
        "kfp_vds_full": fits["pmos_vds_full"]["kf"],
        "ratio_optimum_vds_full": math.sqrt(fits["pmos_vds_full"]["kf"] / fits["nmos_vds_full"]["kf"]),
    }
    return summary, fits


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m nukilcm.flicker OUTDIR", file=sys.stderr)
        return 2
    outdir = Path(argv[0])
    try:
        summary, fits = fit_directory(outdir)
    except (OSError, ValueError) as error:
        print(f"flicker: {error}", file=sys.stderr)
        return 1

    for key, value in summary.items():
        print(f"{key} = {value:.4f}" if key.startswith("ef_") else f"{key} = {value:.4g}")
    (outdir / "fit.json").write_text(json.dumps({"summary": summary, "fits": fits}, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
