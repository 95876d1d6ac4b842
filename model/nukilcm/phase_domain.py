import bisect
import json
import math
import random

from nukilcm import injection
from nukilcm.waveform import MeasurementError

RANGES = 4
BANDS = 8
CODES = 64
TABLE_CODES = (0, 32, 63)
REFERENCE_PERIOD = 4e-9
RATIOS = {0: 14, 1: 16, 2: 18}

# frequency plan of the architecture, at tt
PLAN_CENTRE_HZ = 3.85e9
PLAN_RANGE_STEP = 1.15
PLAN_BAND_STEP = 1.078
PLAN_DAC_SPAN = 0.095


class ModelError(ValueError):
    pass


def _read_json(path):
    try:
        with open(path) as stream:
            return json.load(stream)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from error


def _number(value, what, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{what} is not positive: {value!r}")
    return float(value)


class TuningTable:
    """Free-running ring frequency at every range, band and code, linear in code between measured codes."""

    def __init__(self, points, corner="plan", made_by=""):
        self.corner = corner
        self.made_by = made_by
        self.points = dict(points)
        ranges = sorted({range_ for range_, _, _ in self.points})
        if not ranges:
            raise ModelError("tuning table is empty")
        self.ranges = ranges
        self.frequencies = {}
        for range_ in ranges:
            for band in range(BANDS):
                measured = sorted((code, frequency) for (r, b, code), frequency in self.points.items()
                                  if r == range_ and b == band)
                codes = [code for code, _ in measured]
                for code in TABLE_CODES:
                    if code not in codes:
                        raise ModelError(f"tuning table lacks range {range_} band {band} code {code}")
                row = []
                for code in range(CODES):
                    i = bisect.bisect_left(codes, code)
                    if codes[i] == code:
                        row.append(measured[i][1])
                    else:
                        (c0, f0), (c1, f1) = measured[i - 1], measured[i]
                        row.append(f0 + (f1 - f0) * (code - c0) / (c1 - c0))
                self.frequencies[(range_, band)] = row

    @classmethod
    def from_json(cls, path):
        data = _read_json(path)
        if not isinstance(data, dict) or not isinstance(data.get("points"), list):
            raise ModelError(f"{path} has no list of points")
        points = {}
        for point in data["points"]:
            try:
                key = (point["range"], point["band"], point["code"])
                frequency = point["frequency_hz"]
            except (KeyError, TypeError) as error:
                raise ModelError(f"{path}: unreadable point {point!r}") from error
            if not all(isinstance(value, int) and not isinstance(value, bool) for value in key):
                raise ModelError(f"{path}: range, band and code must be integers in {point!r}")
            range_, band, code = key
            if not (0 <= range_ < RANGES and 0 <= band < BANDS and 0 <= code < CODES):
                raise ModelError(f"{path}: setting out of bounds in {point!r}")
            if key in points:
                raise ModelError(f"{path}: range {range_} band {band} code {code} given twice")
            points[key] = _number(frequency, f"{path}: frequency of {key}", positive=True)
        return cls(points, corner=str(data.get("corner", "")), made_by=str(data.get("made_by", "")))

    @classmethod
    def plan(cls, centre_hz=PLAN_CENTRE_HZ, range_step=PLAN_RANGE_STEP, band_step=PLAN_BAND_STEP,
             dac_span=PLAN_DAC_SPAN, corner="plan"):
        """The architecture's plan: range steps of 1.15, equal band steps, a DAC linear in current."""
        points = {}
        for range_ in range(RANGES):
            for band in range(BANDS):
                at_32 = centre_hz * range_step ** (range_ - 1) * band_step ** (band - 3)
                base = at_32 / (1 + dac_span * 32 / 63)
                for code in range(CODES):
                    points[(range_, band, code)] = base * (1 + dac_span * code / 63)
        return cls(points, corner=corner, made_by="TuningTable.plan")

    def frequency(self, range_, band, code):
        try:
            return self.frequencies[(range_, band)][code]
        except (KeyError, IndexError) as error:
            raise ModelError(f"no frequency at range {range_}, band {band}, code {code}") from error

    def scaled(self, factor):
        table = TuningTable({key: value * factor for key, value in self.points.items()},
                            corner=self.corner, made_by=self.made_by)
        return table

    def nearest_code(self, range_, band, target_hz):
        row = self.frequencies[(range_, band)]
        return min(range(CODES), key=lambda code: abs(row[code] - target_hz))

    def lsb(self, range_, band, code):
        """Relative frequency step of one code at this setting."""
        row = self.frequencies[(range_, band)]
        low = min(code, CODES - 2)
        return (row[low + 1] - row[low]) / row[low]

    def to_json(self, path, made_by=None):
        data = {"corner": self.corner, "made_by": made_by or self.made_by,
                "points": [{"range": r, "band": b, "code": c, "frequency_hz": f}
                           for (r, b, c), f in sorted(self.points.items())]}
        with open(path, "w") as stream:
            json.dump(data, stream, indent=1)
            stream.write("\n")


class CorrectionCurve:
    """Correction of one period's pulse against the edge's offset, both in seconds."""

    def __init__(self, offsets, corrections, reference_period=REFERENCE_PERIOD, ring_period=2.5e-10,
                 tdz=15e-12, window_offset=0.5e-12, beta_late=None, beta_early=None,
                 hold_late_pct=None, hold_early_pct=None, corner=""):
        if len(offsets) != len(corrections) or len(offsets) < 2:
            raise ModelError("correction curve needs two or more points, as many offsets as corrections")
        if any(b <= a for a, b in zip(offsets, offsets[1:])):
            raise ModelError("correction curve offsets must ascend")
        if not offsets[0] < 0 < offsets[-1]:
            raise ModelError("correction curve must span both signs of offset")
        self.offsets = [float(x) for x in offsets]
        self.corrections = [float(c) for c in corrections]
        self.reference_period = reference_period
        self.ring_period = ring_period
        self.tdz = tdz
        self.window_offset = window_offset
        self.beta_late = beta_late
        self.beta_early = beta_early
        self.hold_late_pct = hold_late_pct
        self.hold_early_pct = hold_early_pct
        self.corner = corner

    @classmethod
    def from_json(cls, path):
        try:
            curve = injection.read_curve(path)
        except MeasurementError as error:
            raise ModelError(str(error)) from None
        period = curve.reference_period
        return cls(list(curve.offset), list(curve.correction), reference_period=period,
                   ring_period=curve.ring_period, tdz=curve.tdz, window_offset=curve.window_offset,
                   beta_late=curve.beta_late, beta_early=curve.beta_early,
                   hold_late_pct=round(100 * curve.hold_late / period, 12),
                   hold_early_pct=round(100 * curve.hold_early / period, 12),
                   corner=curve.corner)

    @classmethod
    def synthetic(cls, beta=0.35, hold_pct=0.5, tdz_ps=15.0, window_offset_ps=0.5, beta_early=None,
                  hold_early_pct=None, reference_period=REFERENCE_PERIOD, ring_period=2.5e-10):
        """Linear at slope beta up to the hold range's peak, then falling to zero half a ring period out."""
        beta_early = beta if beta_early is None else beta_early
        hold_early_pct = hold_pct if hold_early_pct is None else hold_early_pct
        peak_late = hold_pct / 100 * reference_period
        peak_early = hold_early_pct / 100 * reference_period
        half = ring_period / 2
        knee_late = peak_late / beta
        knee_early = peak_early / beta_early
        if knee_late >= half or knee_early >= half:
            raise ModelError("hold range too wide for beta: the curve's knee lies past half a ring period")
        return cls([-half, -knee_early, 0.0, knee_late, half], [0.0, -peak_early, 0.0, peak_late, 0.0],
                   reference_period=reference_period, ring_period=ring_period, tdz=tdz_ps * 1e-12,
                   window_offset=window_offset_ps * 1e-12, beta_late=beta, beta_early=beta_early,
                   hold_late_pct=hold_pct, hold_early_pct=hold_early_pct, corner="synthetic")

    def correction(self, offset, ring_period=None):
        """Correction at an offset, with the curve's time axis scaled to the ring's own period.

        Past the measured ends the correction falls linearly to zero at half a ring period.
        """
        scale = 1.0 if ring_period is None else ring_period / self.ring_period
        x = offset / scale
        offsets, corrections = self.offsets, self.corrections
        half = self.ring_period / 2
        if x <= offsets[0]:
            if offsets[0] <= -half or x <= -half:
                return 0.0
            return scale * corrections[0] * (x + half) / (offsets[0] + half)
        if x >= offsets[-1]:
            if offsets[-1] >= half or x >= half:
                return 0.0
            return scale * corrections[-1] * (half - x) / (half - offsets[-1])
        i = bisect.bisect_right(offsets, x)
        x0, x1 = offsets[i - 1], offsets[i]
        c0, c1 = corrections[i - 1], corrections[i]
        return scale * (c0 + (c1 - c0) * (x - x0) / (x1 - x0))


def detector(offset, tdz, window_offset, ring_period):
    """Early and late of the sampling detector for a 50 % tap whose rising edge sits at offset.

    early: the edge has passed at the window's start. late: it has not passed at the window's end.
    """
    position = offset - window_offset
    early = ((-tdz - position) % ring_period) < ring_period / 2
    late = ((tdz - position) % ring_period) >= ring_period / 2
    return early, late


class Ring:
    """The ring, injection, detector and divider around the logic, one reference period a call."""

    def __init__(self, table, curve, seed=0, reference_period=REFERENCE_PERIOD):
        self.table = table
        self.curve = curve
        self.reference_period = reference_period
        self.random = random.Random(seed)
        self.phase = self.random.random()
        self.time = 0.0
        self.frequency_scale = None
        self.frequency_pin = None
        self.divider_pin = None
        self.divider_next = None
        self.early = False
        self.late = False
        self.offset = 0.0
        self.frequency = 0.0

    def error(self, frequency, ratio):
        """Relative frequency error against ratio times the reference, positive for a fast ring."""
        return frequency * self.reference_period / ratio - 1

    def period(self, range_, band, code, inj_en, ratio, divider_running, reference=True):
        """Advance one reference period and give early, late and the divider's rising edges.

        The edges are fractions of the period after its reference edge, in order.
        """
        frequency = self.table.frequency(range_, band, code)
        if self.frequency_scale is not None:
            frequency *= self.frequency_scale(self.time)
        if self.frequency_pin is not None:
            frequency = self.frequency_pin
        ring_period = 1 / frequency
        self.frequency = frequency

        # offset against the nearest edge, late positive
        wrapped = self.phase - math.floor(self.phase + 0.5)
        offset = -wrapped * ring_period
        self.offset = offset
        if reference:
            self.early, self.late = detector(offset, self.curve.tdz, self.curve.window_offset, ring_period)
            if inj_en:
                self.phase += self.curve.correction(offset, ring_period) / ring_period

        # divider edges over this period, from a random phase after its reset
        start = self.phase
        advance = frequency * self.reference_period
        edges = []
        divider = self.divider_pin or ratio
        if not divider_running:
            self.divider_next = None
        else:
            if self.divider_next is None:
                self.divider_next = start + divider * self.random.random()
            while self.divider_next < start + advance:
                edges.append((self.divider_next - start) / advance)
                self.divider_next += divider
        self.phase = start + advance
        self.time += self.reference_period
        return self.early, self.late, edges


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="nukilcm.phase_domain")
    commands = parser.add_subparsers(dest="command", required=True)
    copy = commands.add_parser("table", help="check a tuning table and write it with its generator named")
    copy.add_argument("source")
    copy.add_argument("destination")
    copy.add_argument("--made-by", required=True)
    args = parser.parse_args(argv)
    try:
        table = TuningTable.from_json(args.source)
        if len(table.ranges) != RANGES:
            raise ModelError(f"{args.source} holds ranges {table.ranges}, not all {RANGES}")
    except ModelError as error:
        print(f"phase_domain: {error}", file=sys.stderr)
        return 1
    table.to_json(args.destination, made_by=args.made_by)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
