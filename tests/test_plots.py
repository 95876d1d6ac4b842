import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from nukilcm import plots
from nukilcm.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
REFERENCE_PERIOD = 4e-9
CLOCK_PERIOD = REFERENCE_PERIOD / 16
FIRST_EDGE = 3.5e-9
OFFSET = 50e-12


def folders(tmp_path, bench, names):
    for name in names:
        (tmp_path / "spec" / bench / name).mkdir(parents=True)
    return tmp_path


def test_corner_folder_of_a_plain_run(tmp_path):
    run = folders(tmp_path, "ring", ["tt", "ss", "ttx"])
    assert plots.corner_folder(run, "ring", "tt").name == "tt"
    assert plots.corner_folder(run, "ring", "ss").name == "ss"


def test_corner_folder_picks_the_stated_wire_load(tmp_path):
    run = folders(tmp_path, "ring", ["tt_wire_2.0", "tt_wire_1.0", "ss_wire_1", "ss_wire_2"])
    assert plots.corner_folder(run, "ring", "tt").name == "tt_wire_1.0"
    assert plots.corner_folder(run, "ring", "ss").name == "ss_wire_1"


@pytest.mark.parametrize("names", [["tt", "tt_wire_1.0"], ["tt_wire_2.0"], ["tt_temp_-40"], ["tt_wire"], ["ss"]])
def test_corner_folder_fails_without_one_wire_one_folder(tmp_path, names):
    run = folders(tmp_path, "ring", names)
    with pytest.raises(plots.PlotError):
        plots.corner_folder(run, "ring", "tt")


def test_corner_folder_fails_without_the_bench(tmp_path):
    with pytest.raises(plots.PlotError, match="no loop bench"):
        plots.corner_folder(folders(tmp_path, "ring", ["tt"]), "loop", "tt")


def test_figures_take_the_last_value_and_skip_notes(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("beta = 0.3\ncorrection: the late peak lies at the largest offset\nbeta = 0.35\nrj_ps = 2.5\n")
    assert plots.read_figures(log) == {"beta": 0.35, "rj_ps": 2.5}


def test_figures_skip_the_decks_they_come_from(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("spur_dbc = -32.3\nspur_dbc_deck = rest_44.sp\nrj_ps_deck = ring.sp,slopes.sp\n")
    assert plots.read_figures(log) == {"spur_dbc": -32.3}


@pytest.mark.parametrize("text", ["rj_ps = fast\n", "a note alone\n", ""])
def test_figures_fail_on_a_garbled_log(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_figures(log)


def test_figures_fail_on_a_missing_log(tmp_path):
    with pytest.raises(MeasurementError):
        plots.read_figures(tmp_path / "command.log")


def ring_run(tmp_path, corners=plots.CORNERS):
    run = folders(tmp_path, "ring", corners)
    for corner in corners:
        shutil.copy(CASES / f"tuning_{corner}.json", run / "spec" / "ring" / corner / "tuning.json")
    return run


def test_tuning_plot_draws_every_corner(tmp_path):
    path = tmp_path / "tuning.png"
    plots.tuning_plot(ring_run(tmp_path), "test run", path)
    assert Image.open(path).size == (800, 500)
    assert path.stat().st_size < plots.LARGEST_BYTES


def test_tuning_plot_fails_on_a_missing_corner(tmp_path):
    with pytest.raises(plots.PlotError, match="ff"):
        plots.tuning_plot(ring_run(tmp_path, ("tt", "ss")), "test run", tmp_path / "tuning.png")


def test_tuning_plot_fails_on_a_garbled_or_swapped_table(tmp_path):
    run = ring_run(tmp_path)
    (run / "spec" / "ring" / "ss" / "tuning.json").write_text('{"corner": "ss", "points": [')
    with pytest.raises(MeasurementError):
        plots.tuning_plot(run, "test run", tmp_path / "tuning.png")
    shutil.copy(CASES / "tuning_tt.json", run / "spec" / "ring" / "ss" / "tuning.json")
    with pytest.raises(plots.PlotError, match="not ss"):
        plots.tuning_plot(run, "test run", tmp_path / "tuning.png")


# the loop bench's step run: the reference 20 ps later at edge 3 and back at edge 9
STEPS = (("up", 3, 20e-12, 0.4), ("down", 9, -20e-12, 0.25))
PERIODS = 15


def step_offsets(steps=STEPS, periods=PERIODS):
    """Clock edge after each reference edge: each step moves the edge's lead by its
    size the other way, and the ring takes back beta of what is left each period."""
    offsets, left, beta = [], 0.0, 0.0
    for k in range(periods):
        for _, edge, size, share in steps:
            if k == edge:
                left, beta = left - size, share
        offsets.append(OFFSET + left)
        left *= 1 - beta
    return offsets


def square(rises, high, ramp=10e-12):
    """Breakpoints of a square wave rising at rises and falling high later, crossing VDD / 2 at each edge."""
    points = []
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD), (rise + high - ramp / 2, VDD),
                   (rise + high + ramp / 2, 0.0)]
    return points


def write_step_run(folder, steps=STEPS, periods=PERIODS):
    """Waveforms, deck, printed offsets and betas of a step run whose reference moves by each step's size at its edge."""
    references = [FIRST_EDGE + k * REFERENCE_PERIOD + sum(size for _, edge, size, _ in steps if k >= edge)
                  for k in range(periods + 1)]
    offsets = step_offsets(steps, periods)
    clocks = [edge + offset + n * CLOCK_PERIOD for edge, offset in zip(references, offsets) for n in range(16)]
    stop = references[-1] + REFERENCE_PERIOD / 2
    # ref, ph0, five columns that the plots don't read, then ph1 to ph4
    waves = [square(references, REFERENCE_PERIOD / 2), square(clocks, CLOCK_PERIOD / 2)]
    waves += [square([clock + k * CLOCK_PERIOD / 5 for clock in clocks], CLOCK_PERIOD / 2) for k in range(1, 5)]
    time = np.unique(np.round(np.concatenate([[0.0, stop]] + [[t for t, _ in wave] for wave in waves]), 16))
    columns = [np.interp(time, [t for t, _ in wave], [v for _, v in wave]) for wave in waves]
    columns[2:2] = [np.zeros(len(time))] * 5
    with open(folder / "step.txt", "w") as stream:
        for k, t in enumerate(time):
            stream.write(" ".join(f"{t:.12e} {column[k]:.12e}" for column in columns) + "\n")
    (folder / "step.sp").write_text(f"step run\n.tran 2p {stop:.6e} 0 2p\n.end\n")
    with open(folder / "offsets.txt", "w") as stream:
        for name, *_ in steps:
            for period, offset in enumerate(offsets):
                stream.write(f"{name} {period} 16 {offset * 1e12:.3f}\n")
    (folder / "command.log").write_text("".join(f"step_{name}_beta = {beta:g}\n" for name, _, _, beta in steps)
                                        + "power_mw = 2.3\n")


def loop_run(tmp_path, steps=STEPS):
    run = folders(tmp_path, "loop", ["tt"])
    folder = run / "spec" / "loop" / "tt"
    (folder / "header.spice").write_text(f"* tt\n.temp 25\n.param vdd={VDD}\n.param wire=1.0\n")
    write_step_run(folder, steps)
    return run, folder


def test_step_offsets_known_answer(tmp_path):
    _, folder = loop_run(tmp_path)
    counts, offsets, steps = plots.step_offsets(folder)
    assert np.all(counts == 16)
    assert offsets == pytest.approx(step_offsets(), abs=1e-15)
    assert [(name, edge) for name, edge, _, _ in steps] == [("up", 3), ("down", 9)]
    for (_, _, size, beta), (_, _, expected_size, expected_beta) in zip(steps, STEPS):
        assert size == pytest.approx(expected_size, abs=1e-15)
        assert beta == pytest.approx(expected_beta, abs=1e-3)
    # a later reference shortens the edge's lead by the step
    assert offsets[3] == pytest.approx(30e-12, abs=1e-15)
    assert offsets[9] == pytest.approx(OFFSET + 20e-12 - 20e-12 * 0.6**6, abs=1e-15)


def test_step_offsets_follow_the_run_in_either_order(tmp_path):
    steps = (("early", 3, -20e-12, 0.25), ("late", 8, 20e-12, 0.4))
    _, folder = loop_run(tmp_path, steps)
    _, _, found = plots.step_offsets(folder)
    assert [(name, edge) for name, edge, _, _ in found] == [("early", 3), ("late", 8)]
    assert [beta for *_, beta in found] == pytest.approx([0.25, 0.4], abs=1e-3)
    assert found[0][2] == pytest.approx(-20e-12, abs=1e-15)


def test_lock_plot_draws(tmp_path):
    run, _ = loop_run(tmp_path)
    path = tmp_path / "lock.png"
    plots.lock_plot(run, "test run", path)
    assert Image.open(path).size == (800, 500)


def test_step_offsets_fail_against_other_printed_offsets(tmp_path):
    _, folder = loop_run(tmp_path)
    text = (folder / "offsets.txt").read_text().replace("down 3 16 30.000", "down 3 16 70.000")
    (folder / "offsets.txt").write_text(text)
    with pytest.raises(plots.PlotError, match="period 3"):
        plots.step_offsets(folder)


def test_step_offsets_fail_against_swapped_betas(tmp_path):
    _, folder = loop_run(tmp_path)
    (folder / "command.log").write_text("step_up_beta = 0.25\nstep_down_beta = 0.4\n")
    with pytest.raises(plots.PlotError, match="step_up_beta"):
        plots.step_offsets(folder)


def test_step_offsets_fail_on_a_step_the_offsets_do_not_name(tmp_path):
    _, folder = loop_run(tmp_path)
    lines = (folder / "offsets.txt").read_text().splitlines()
    (folder / "offsets.txt").write_text("\n".join(line for line in lines if line.startswith("up ")) + "\n")
    with pytest.raises(plots.PlotError, match="names 1 steps"):
        plots.step_offsets(folder)


@pytest.mark.parametrize("name, text", [
    ("header.spice", "* tt\n.param vdd=high\n"),
    ("header.spice", "* tt\n.temp 25\n"),
    ("step.sp", "step run\n.tran 2p\n"),
    ("offsets.txt", "up 0 16\n"),
    ("command.log", "step_up_beta = 0.4\n"),
    ("command.log", "step_up_beta = 0.4\nstep_down_beta = steep\n"),
])
def test_step_offsets_fail_on_garbled_input(tmp_path, name, text):
    _, folder = loop_run(tmp_path)
    (folder / name).write_text(text)
    with pytest.raises(plots.PlotError):
        plots.step_offsets(folder)


def test_step_offsets_fail_on_a_missing_or_short_run(tmp_path):
    _, folder = loop_run(tmp_path)
    lines = (folder / "step.txt").read_text().splitlines()
    (folder / "step.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        plots.step_offsets(folder)
    (folder / "step.txt").unlink()
    with pytest.raises(MeasurementError):
        plots.step_offsets(folder)


def test_step_offsets_fail_on_too_few_periods_after_a_step(tmp_path):
    _, folder = loop_run(tmp_path, (("up", 3, 20e-12, 0.4), ("down", 11, -20e-12, 0.25)))
    with pytest.raises(MeasurementError, match="17 needed"):
        plots.step_offsets(folder)


def test_band_jitter_known_answer():
    offsets = np.geomspace(1e3, 125e6, 200)
    flat = np.full(len(offsets), 1e-12)
    expected = math.sqrt(2 * 1e-12 * (125e6 - 10e3)) / (2 * math.pi * 4.0e9)
    assert plots.band_jitter(offsets, flat) == pytest.approx(expected, rel=1e-3)
    falling = 1e-2 / offsets**2
    expected = math.sqrt(2 * 1e-2 * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * 4.0e9)
    assert plots.band_jitter(offsets, falling) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("text", [
    "offset free locked\n1e3 -20 -80\n1e4 -40 -90\n",
    "offset_hz free_running_dbc_hz injection_locked_dbc_hz\n1e3 -20\n1e4 -40 -90\n",
    "offset_hz free_running_dbc_hz injection_locked_dbc_hz\n1e3 -20 nothing\n1e4 -40 -90\n",
    "offset_hz free_running_dbc_hz injection_locked_dbc_hz\n",
])
def test_spectrum_fails_when_garbled(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(path)


def test_spectrum_reads_its_columns(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("offset_hz free_running_dbc_hz injection_locked_dbc_hz\n1e3 -20 -80\n1e4 -40 -90\n")
    offsets, free, locked = plots.read_spectrum(path)
    assert list(offsets) == [1e3, 1e4] and list(free) == [-20, -40] and list(locked) == [-80, -90]


def test_phase_noise_plot_fails_without_the_model_files(tmp_path):
    run = folders(tmp_path, "model", ["tt"])
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text("preset_range = 3\npreset_band = 3\npreset_code = 35\nrj_ps = 2.5\n")
    with pytest.raises(plots.PlotError, match="isf.json"):
        plots.phase_noise_plot(run, "test run", tmp_path / "phase_noise.png")
    log.write_text("preset_range = 3\npreset_band = 3\nrj_ps = 2.5\n")
    with pytest.raises(plots.PlotError, match="preset_code"):
        plots.phase_noise_plot(run, "test run", tmp_path / "phase_noise.png")


def flow_run(tmp_path):
    run = folders(tmp_path, "flow", ["tt"])
    folder = run / "spec" / "flow" / "tt"
    (folder / "command.log").write_text("setup_slack_ns = 0.9\nhold_slack_ns = 0.02\nviolations = 0\npower_mw = 0.35\n")
    return run, folder


def test_layout_plot_fails_without_the_routed_database(tmp_path):
    run, _ = flow_run(tmp_path)
    with pytest.raises(plots.PlotError, match="6_final.odb"):
        plots.layout_plot(run, "test run", tmp_path / "layout.png")


def test_layout_plot_fails_without_openroad(tmp_path, monkeypatch):
    run, folder = flow_run(tmp_path)
    database = folder / "results" / "asap7" / "ilcm_ctrl" / "base" / "6_final.odb"
    database.parent.mkdir(parents=True)
    database.write_bytes(b"")
    monkeypatch.setattr(plots.shutil, "which", lambda name: None)
    with pytest.raises(plots.PlotError, match="openroad"):
        plots.layout_plot(run, "test run", tmp_path / "layout.png")


def test_main_fails_and_leaves_no_stale_picture(tmp_path, capsys):
    run = ring_run(tmp_path / "run")
    out = tmp_path / "out"
    out.mkdir()
    (out / "lock.png").write_bytes(b"stale")
    assert plots.main([str(run), str(out), "test run"]) == 1
    assert (out / "tuning.png").exists()
    assert not (out / "lock.png").exists()
    assert "not drawn: lock, phase_noise, layout" in capsys.readouterr().err


def test_main_fails_on_a_folder_without_runs(tmp_path):
    assert plots.main([str(tmp_path), str(tmp_path / "out"), "test run"]) == 1
