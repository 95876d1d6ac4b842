import json
import math

import pytest

from nukilcm.phase_domain import (REFERENCE_PERIOD, CorrectionCurve, ModelError, Ring, TuningTable, detector)

PS = 1e-12


def flat_table(frequency):
    return TuningTable({(r, b, c): frequency for r in range(4) for b in range(8) for c in (0, 32, 63)})


def write(path, data):
    path.write_text(json.dumps(data))
    return str(path)


def contract_curve(**changes):
    data = {"corner": "tt", "made_by": "test", "reference_period_s": 4e-9, "ring_period_s": 2.5e-10,
            "offset_ps": [-125.0, -40.0, 0.0, 40.0, 125.0], "correction_ps": [0.0, -14.0, 0.0, 14.0, 0.0],
            "beta_late": 0.35, "beta_early": 0.35, "hold_late_pct": 0.35, "hold_early_pct": 0.35,
            "tdz_ps": 15.0, "window_offset_ps": 0.5}
    data.update(changes)
    return data


# tuning table

def test_plan_centre_and_steps():
    table = TuningTable.plan(centre_hz=4e9, range_step=1.15, band_step=1.08, dac_span=0.1)
    assert table.frequency(1, 3, 32) == pytest.approx(4e9)
    assert table.frequency(2, 3, 32) / table.frequency(1, 3, 32) == pytest.approx(1.15)
    assert table.frequency(1, 4, 32) / table.frequency(1, 3, 32) == pytest.approx(1.08)
    assert table.frequency(1, 3, 63) / table.frequency(1, 3, 0) == pytest.approx(1.1)


def test_table_interpolates_between_measured_codes(tmp_path):
    points = [{"range": r, "band": b, "code": c, "frequency_hz": 3e9 + c * 1e7}
              for r in range(4) for b in range(8) for c in (0, 32, 63)]
    points[1]["frequency_hz"] = 3.64e9
    table = TuningTable.from_json(write(tmp_path / "t.json", {"corner": "tt", "made_by": "x", "points": points}))
    assert table.frequency(0, 0, 16) == pytest.approx((3e9 + 3.64e9) / 2)
    assert table.frequency(0, 0, 48) == pytest.approx(3.64e9 + 16 * (3.63e9 - 3.64e9) / 31)
    assert table.frequency(3, 7, 63) == pytest.approx(3.63e9)
    assert table.corner == "tt"


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop(1), "lacks"),
    (lambda p: p[0].update(frequency_hz=-1.0), "positive"),
    (lambda p: p[0].update(band=8), "out of bounds"),
    (lambda p: p.append(dict(p[0])), "twice"),
    (lambda p: p[0].pop("code"), "unreadable"),
    (lambda p: p[0].update(frequency_hz="fast"), "finite"),
])
def test_table_rejects_bad_points(tmp_path, change, message):
    points = [{"range": r, "band": b, "code": c, "frequency_hz": 4e9}
              for r in range(2) for b in range(8) for c in (0, 32, 63)]
    change(points)
    with pytest.raises(ModelError, match=message):
        TuningTable.from_json(write(tmp_path / "t.json", {"points": points}))


def test_table_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        TuningTable.from_json(str(tmp_path / "none.json"))
    garbled = tmp_path / "g.json"
    garbled.write_text("{\"points\": [")
    with pytest.raises(ModelError, match="not JSON"):
        TuningTable.from_json(str(garbled))
    with pytest.raises(ModelError, match="no list"):
        TuningTable.from_json(write(tmp_path / "e.json", {"corner": "tt"}))


# correction curve

def test_synthetic_curve_slope_peak_and_sign():
    curve = CorrectionCurve.synthetic(beta=0.35, hold_pct=0.5)
    assert curve.correction(10 * PS) == pytest.approx(3.5 * PS)
    assert curve.correction(-10 * PS) == pytest.approx(-3.5 * PS)
    knee = 0.005 * REFERENCE_PERIOD / 0.35
    assert curve.correction(knee) == pytest.approx(20 * PS)
    assert curve.correction(-knee) == pytest.approx(-20 * PS)
    assert curve.correction(124.9 * PS) < 0.1 * PS
    assert curve.correction(130 * PS) == 0.0


def test_curve_uneven_signs():
    curve = CorrectionCurve.synthetic(beta=0.3, hold_pct=0.5, beta_early=0.4, hold_early_pct=0.3)
    assert curve.correction(10 * PS) == pytest.approx(3.0 * PS)
    assert curve.correction(-10 * PS) == pytest.approx(-4.0 * PS)
    assert max(curve.correction(-x * PS) for x in range(1, 120)) < 0
    assert min(curve.correction(-x * PS) for x in range(1, 120)) == pytest.approx(-12 * PS, rel=0.02)


def test_curve_scales_with_ring_period():
    curve = CorrectionCurve.synthetic(beta=0.35, hold_pct=0.5)
    assert curve.correction(10 * PS, ring_period=5e-10) == pytest.approx(3.5 * PS)
    assert curve.correction(100 * PS, ring_period=5e-10) == pytest.approx(2 * curve.correction(50 * PS))


def test_curve_from_contract(tmp_path):
    curve = CorrectionCurve.from_json(write(tmp_path / "c.json", contract_curve()))
    assert curve.correction(20 * PS) == pytest.approx(7 * PS)
    assert curve.correction(-20 * PS) == pytest.approx(-7 * PS)
    assert curve.tdz == pytest.approx(15 * PS)
    assert curve.window_offset == pytest.approx(0.5 * PS)
    assert curve.hold_late_pct == 0.35


@pytest.mark.parametrize("changes, message", [
    ({"offset_ps": [-125.0, 40.0, 0.0, 40.0, 125.0]}, "ascend"),
    ({"offset_ps": [1.0, 2.0, 3.0, 4.0, 5.0]}, "both signs"),
    ({"correction_ps": [0.0, 1.0]}, "as many"),
    ({"tdz_ps": 0.0}, "positive"),
    ({"beta_late": None}, "finite"),
])
def test_curve_rejects_bad_input(tmp_path, changes, message):
    with pytest.raises(ModelError, match=message):
        CorrectionCurve.from_json(write(tmp_path / "c.json", contract_curve(**changes)))


def test_curve_rejects_missing_key(tmp_path):
    data = contract_curve()
    del data["window_offset_ps"]
    with pytest.raises(ModelError, match="window_offset_ps"):
        CorrectionCurve.from_json(write(tmp_path / "c.json", data))


# detector

def test_detector_signs():
    period = 250 * PS
    assert detector(0.0, 15 * PS, 0.0, period) == (False, False)
    assert detector(-20 * PS, 15 * PS, 0.0, period) == (True, False)
    assert detector(20 * PS, 15 * PS, 0.0, period) == (False, True)
    assert detector(14 * PS, 15 * PS, 0.0, period) == (False, False)
    # the window sits 5 ps after the tap's rest edge, so an edge 12 ps early leaves it
    assert detector(-12 * PS, 15 * PS, 5 * PS, period) == (True, False)
    assert detector(12 * PS, 15 * PS, 5 * PS, period) == (False, False)
    # half a period out, the window straddles the falling edge and sees both
    assert detector(124 * PS, 15 * PS, 0.0, period) == (True, True)


# ring

def settle(ring, periods, **settings):
    values = dict(range_=1, band=3, code=32, inj_en=True, ratio=16, divider_running=True)
    values.update(settings)
    for _ in range(periods):
        early, late, edges = ring.period(**values)
    return early, late, edges


def test_locked_offset_is_drift_over_beta():
    # fast by 0.2 %: the edge rests early by 0.002 x 4 ns / 0.35, outside the 15 ps window
    curve = CorrectionCurve.synthetic(beta=0.35, hold_pct=0.5)
    ring = Ring(flat_table(4e9 * 1.002), curve, seed=1)
    early, late, _ = settle(ring, 200)
    assert ring.offset == pytest.approx(-0.002 * 4e-9 / 0.35, rel=0.01)
    assert (early, late) == (True, False)
    ring = Ring(flat_table(4e9 / 1.002), curve, seed=1)
    early, late, _ = settle(ring, 200)
    assert ring.offset == pytest.approx(0.002 * 4e-9 / 0.35, rel=0.01)
    assert (early, late) == (False, True)
    # at 0.1 % it rests inside the window
    ring = Ring(flat_table(4e9 * 1.001), curve, seed=1)
    assert settle(ring, 200)[:2] == (False, False)


def test_free_running_drift_and_beat():
    curve = CorrectionCurve.synthetic()
    ring = Ring(flat_table(4e9 * 1.0005), curve, seed=2)
    settle(ring, 1, inj_en=False)
    before = ring.offset
    settle(ring, 1, inj_en=False)
    assert ring.offset - before == pytest.approx(-0.0005 * 4e-9, rel=0.01)
    # outside the hold range the ring beats, and the detector sees both signs
    ring = Ring(flat_table(4e9 * 1.01), curve, seed=2)
    seen = set()
    for _ in range(400):
        early, late, _ = settle(ring, 1)
        seen.add((early, late))
    assert (True, False) in seen and (False, True) in seen


@pytest.mark.parametrize("ratio, frequency, expected", [(16, 4e9, 256), (18, 4e9, 227.6), (16, 4.02e9, 257.3)])
def test_divider_edges(ratio, frequency, expected):
    ring = Ring(flat_table(frequency), CorrectionCurve.synthetic(), seed=3)
    settle(ring, 10, inj_en=False, ratio=ratio)
    edges = []
    for _ in range(256):
        edges += settle(ring, 1, inj_en=False, ratio=ratio)[2]
    assert abs(len(edges) - expected) <= 1
    assert all(0 <= edge < 1 for edge in edges)


def test_divider_reset_and_stopped_reference():
    ring = Ring(flat_table(4e9 * 1.01), CorrectionCurve.synthetic(), seed=4)
    assert settle(ring, 5, divider_running=False)[2] == []
    early, late, _ = settle(ring, 3)
    phase = ring.phase
    held = settle(ring, 1, inj_en=True, reference=False)
    assert held[:2] == (early, late)
    # no pulse without the reference: the ring advances at its own frequency
    assert ring.phase - phase == pytest.approx(4e9 * 1.01 * 4e-9)
    assert len(held[2]) == 1


def test_frequency_scale_and_pin():
    ring = Ring(flat_table(4e9), CorrectionCurve.synthetic(), seed=5)
    ring.frequency_scale = lambda time: 1.02
    settle(ring, 1)
    assert ring.frequency == pytest.approx(4.08e9)
    ring.frequency_pin = 3.5e9
    settle(ring, 1)
    assert ring.frequency == 3.5e9
    assert ring.error(4.04e9, 16) == pytest.approx(0.01)
    assert math.isclose(ring.error(3.96e9, 16), -0.01)


def test_table_command_names_its_generator(tmp_path):
    from nukilcm.phase_domain import main
    source = tmp_path / "in.json"
    TuningTable.plan().to_json(source, made_by="ring")
    assert main(["table", str(source), str(tmp_path / "out.json"), "--made-by", "make logic-tables"]) == 0
    data = json.loads((tmp_path / "out.json").read_text())
    assert data["made_by"] == "make logic-tables"
    assert TuningTable.from_json(str(tmp_path / "out.json")).frequency(2, 5, 40) == \
        pytest.approx(TuningTable.plan().frequency(2, 5, 40))
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"points": [p for p in data["points"] if p["range"] == 1]}))
    assert main(["table", str(partial), str(tmp_path / "bad.json"), "--made-by", "x"]) == 1
    assert not (tmp_path / "bad.json").exists()
