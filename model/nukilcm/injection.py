import json
import math
import re
from pathlib import Path

import numpy as np
from scipy import stats

from nukilcm.phase_noise import integrated_jitter
from nukilcm.waveform import MeasurementError

CURVE_KEYS = [
    "corner",
    "reference_period_s",
    "ring_period_s",
    "offset_ps",
    "correction_ps",
    "beta_late",
    "beta_early",
    "hold_late_pct",
    "hold_early_pct",
    "tdz_ps",
    "window_offset_ps",
]
BAND_LOW_MHZ = 10.0
BAND_HIGH_MHZ = 25.0
TRACKING_FILTER = Path(__file__).resolve().parents[2] / "rtl" / "ilcm_ftl.sv"


class OutsideCurve(MeasurementError):
    """An offset beyond the measured ends of the correction curve."""


class CorrectionCurve:
    """Correction per reference period against the edge's offset, both in seconds."""

    def __init__(self, offset, correction, reference_period, ring_period, beta_late, beta_early,
                 hold_late, hold_early, tdz, window_offset, corner=""):
        self.corner = corner
        self.offset = np.asarray(offset, dtype=float)
        self.correction = np.asarray(correction, dtype=float)
        self.reference_period = reference_period
        self.ring_period = ring_period
        self.beta_late = beta_late
        self.beta_early = beta_early
        self.hold_late = hold_late
        self.hold_early = hold_early
        self.tdz = tdz
        self.window_offset = window_offset

    def __call__(self, offset):
        if np.any(offset < self.offset[0]) or np.any(offset > self.offset[-1]):
            raise OutsideCurve(f"offset {np.max(np.abs(offset)) * 1e12:.1f} ps lies outside the correction curve")
        return np.interp(offset, self.offset, self.correction)


def read_curve(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    missing = [key for key in CURVE_KEYS if key not in data]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    try:
        offset = np.array(data["offset_ps"], dtype=float) * 1e-12
        correction = np.array(data["correction_ps"], dtype=float) * 1e-12
        numbers = {key: float(data[key]) for key in CURVE_KEYS[1:3] + CURVE_KEYS[5:]}
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: a value is not a finite number") from None
    if offset.ndim != 1 or len(offset) < 4 or len(offset) != len(correction):
        raise MeasurementError(f"{path}: offset_ps and correction_ps must be lists of four or more, as many offsets as corrections")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(correction))) or np.any(np.diff(offset) <= 0):
        raise MeasurementError(f"{path}: offsets must be finite and ascend")
    if not all(math.isfinite(value) for value in numbers.values()):
        raise MeasurementError(f"{path}: a value is not a finite number")
    positive = ["reference_period_s", "ring_period_s", "tdz_ps", "beta_late", "beta_early", "hold_late_pct", "hold_early_pct"]
    not_positive = [key for key in positive if numbers[key] <= 0]
    if not_positive:
        raise MeasurementError(f"{path}: {', '.join(not_positive)} must be positive")
    if offset[0] >= 0 or offset[-1] <= 0:
        raise MeasurementError(f"{path}: the curve must hold offsets of both signs")
    return CorrectionCurve(
        offset,
        correction,
        numbers["reference_period_s"],
        numbers["ring_period_s"],
        numbers["beta_late"],
        numbers["beta_early"],
        numbers["hold_late_pct"] / 100 * numbers["reference_period_s"],
        numbers["hold_early_pct"] / 100 * numbers["reference_period_s"],
        numbers["tdz_ps"] * 1e-12,
        numbers["window_offset_ps"] * 1e-12,
        str(data["corner"]),
    )


def rest_point(curve, error):
    """Offset where a period's correction cancels the drift of a frequency error
    (positive for a fast ring), the root nearest zero."""
    drift = error * curve.reference_period
    residual = curve.correction + drift
    sign_change = np.nonzero(np.sign(residual[:-1]) * np.sign(residual[1:]) <= 0)[0]
    if not len(sign_change):
        raise MeasurementError(f"a frequency error of {error * 100:.3f} % lies outside the hold range")
    roots = []
    for k in sign_change:
        x0, x1 = curve.offset[k], curve.offset[k + 1]
        y0, y1 = residual[k], residual[k + 1]
        roots.append(x0 if y1 == y0 else x0 - y0 * (x1 - x0) / (y1 - y0))
    roots = np.array(roots)
    # stable rests only, where the correction rises through the drift
    slopes = np.array([(residual[k + 1] - residual[k]) for k in sign_change])
    stable = roots[slopes > 0]
    if not len(stable):
        raise MeasurementError("no stable rest point")
    return float(stable[np.argmin(np.abs(stable))])


def phase_step(curve, error, step, periods=12):
    """Offsets after a reference phase step, from the rest point. A reference
    that moves later by step leaves the ring's edge early by the same amount."""
    rest = rest_point(curve, error)
    offsets = [rest - step]
    for _ in range(periods):
        offset = offsets[-1]
        offsets.append(offset - float(curve(offset)) - error * curve.reference_period)
    return rest, np.array(offsets)


def held_error(curve, errors, preset):
    """Code and frequency error where the loop rests, of {code: error} in one band:
    the preset where the injection holds its error, else the held code nearest
    zero error, as tracking would step to it. None when no code is held."""
    held = {}
    for code, error in errors.items():
        try:
            rest_point(curve, error)
        except MeasurementError:
            continue
        held[code] = error
    if preset in held:
        return preset, held[preset]
    if not held:
        return None
    code = min(held, key=lambda key: (abs(held[key]), key))
    return code, held[code]


def step_response_beta(curve, error, step):
    """Rest point, beta of a reference phase step iterated on the curve from that
    rest, and whether the step stayed on the curve. A step that leaves the
    measured curve, as a weak injector's short record allows, takes the curve's
    slope through zero on the side that the edge moves to."""
    try:
        rest, trace = phase_step(curve, error, step)
    except OutsideCurve:
        return rest_point(curve, error), (curve.beta_early if step > 0 else curve.beta_late), False
    return rest, step_beta(trace), True


def step_beta(offsets, count=6):
    """Share of the step removed each period, from the ratio of successive
    differences, which needs no settled value."""
    differences = np.diff(offsets[:count])
    keep = np.abs(differences[:-1]) > 1e-16
    if not np.any(keep):
        raise MeasurementError("the step leaves no differences to compare")
    ratios = differences[1:][keep] / differences[:-1][keep]
    return float(1 - np.median(ratios))


def bandwidth(beta, reference_frequency):
    """-3 dB bandwidth of a first-order response that removes beta each period."""
    if not 0.0 < beta < 1.0:
        raise MeasurementError(f"beta {beta:.3f} gives no first-order bandwidth")
    return -math.log(1 - beta) * reference_frequency / (2 * math.pi)


def band_margin(bandwidth_hz):
    value = bandwidth_hz / 1e6
    return min(value - BAND_LOW_MHZ, BAND_HIGH_MHZ - value)


def worse_bandwidth(values):
    """The bandwidth nearest to leaving the row's band, of {name: bandwidth}."""
    return min(values.items(), key=lambda item: band_margin(item[1]))


def tracking_filter(path=TRACKING_FILTER):
    """Window and threshold of the tracking filter, from its RTL parameters: it
    steps once the early and late reads of a window differ by the threshold."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the tracking filter: {error}") from error
    values = {}
    for name in ("WINDOW", "THRESHOLD"):
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise MeasurementError(f"{path} does not give one value of {name}")
        values[name] = int(found[0])
    if not 0 < values["THRESHOLD"] <= values["WINDOW"]:
        raise MeasurementError(f"{path} gives a threshold of {values['THRESHOLD']} in a window of {values['WINDOW']}")
    return values["WINDOW"], values["THRESHOLD"]


def ftl_step_probability(margin, sigma, window=None, threshold=None):
    """Chance that noise alone steps the tracking filter in one window, when the
    sampled edge rests margin inside the detector's window with rms sigma.
    Each cycle reads +1 beyond the window, and a sum of threshold steps. The
    window and threshold default to the filter's own."""
    if window is None or threshold is None:
        window, threshold = tracking_filter()
    if sigma <= 0:
        raise MeasurementError("sampled jitter must be positive")
    if margin <= 0:
        return 1.0
    outside = stats.norm.sf(margin / sigma)
    return float(stats.binom.sf(threshold - 1, window, outside))


def resting_margin(curve, lsb):
    """Least distance from a window edge that the best resting code keeps, in
    time at the detector, when codes lie lsb (relative frequency) apart: the
    detector sees Delta / beta, so codes lie lsb x reference period / beta apart."""
    beta = min(curve.beta_late, curve.beta_early)
    spacing = lsb * curve.reference_period / beta
    return curve.tdz - spacing / 2


def sampled_jitter(offsets, density, carrier, reference_frequency):
    """rms of the edge's error at the sampling instants, from its one-sided
    spectrum up to half the reference frequency."""
    return integrated_jitter(offsets, density, carrier, offsets[0], reference_frequency / 2)


def solve_lsb(table_frequencies, code):
    """Relative frequency step of one code at code, from measured frequencies
    {code: Hz} of one band and range."""
    codes = np.array(sorted(table_frequencies))
    values = np.array([table_frequencies[c] for c in codes])
    if len(codes) < 2:
        raise MeasurementError("one band needs two codes for its step")
    slope = np.interp(code, 0.5 * (codes[1:] + codes[:-1]), np.diff(values) / np.diff(codes))
    return float(slope / np.interp(code, codes, values))

