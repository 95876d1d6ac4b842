import json

import pytest

from nukilcm import coldstart
from nukilcm.phase_domain import CorrectionCurve, TuningTable


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coldstart")
    table = folder / "tuning.json"
    TuningTable.plan().to_json(table, made_by="test")
    slow = folder / "slow.json"
    TuningTable.plan().scaled(0.5).to_json(slow, made_by="test")
    curve = CorrectionCurve.synthetic()
    correction = folder / "correction.json"
    correction.write_text(json.dumps({
        "corner": "tt", "made_by": "test", "reference_period_s": 4e-9, "ring_period_s": 2.5e-10,
        "offset_ps": [x * 1e12 for x in curve.offsets], "correction_ps": [c * 1e12 for c in curve.corrections],
        "beta_late": 0.35, "beta_early": 0.35, "hold_late_pct": 0.5, "hold_early_pct": 0.5,
        "tdz_ps": 15.0, "window_offset_ps": 0.5}))
    return str(table), str(slow), str(correction)


def run(capsys, *args):
    status = coldstart.main(list(args))
    return status, capsys.readouterr().out


def test_cold_start_locks_after_the_whole_sequence(files, capsys):
    table, _, correction = files
    status, out = run(capsys, "--tuning", table, "--correction", correction, "--ratio", "16", "--seed", "1")
    # the first TRACK window ends at cycle 4,304 and is judged after its count stops
    assert status == 0
    assert "lock_us = 17.232" in out
    assert "cal_fail = 0" in out


def test_a_ratio_write_adds_its_restart(files, capsys):
    table, _, correction = files
    status, out = run(capsys, "--tuning", table, "--correction", correction, "--ratio", "18", "--seed", "2")
    assert status == 0
    assert "lock_us = 17.240" in out


def test_target_outside_every_band_fails_calibration(files, capsys):
    _, slow, correction = files
    status, out = run(capsys, "--tuning", slow, "--correction", correction, "--seed", "1")
    assert status == 1
    assert "lock_us = inf" in out
    assert "cal_fail = 1" in out


def test_missing_input_fails(files, capsys, tmp_path):
    table, _, _ = files
    status, out = run(capsys, "--tuning", table, "--correction", str(tmp_path / "none.json"))
    assert status == 2
    assert "lock_us" not in out
