import json
import math

import pytest

from nukilcm import tuning
from nukilcm.waveform import MeasurementError


def frequency(range_, band, code):
    return 2.9e9 * 1.15 ** range_ * 1.078 ** band * (1 + 0.0015 * code)


def plan_table(ranges=(0, 1, 2, 3), codes=(0, 32, 63)):
    return {
        (range_, band, code): frequency(range_, band, code)
        for range_ in ranges
        for band in range(8)
        for code in codes
    }


def write_log(path, table, corner="tt", extra=()):
    lines = ["ngspice banner", f"tune_corner {corner}"]
    lines += [f"tune {r} {b} {c} {f!r}" for (r, b, c), f in table.items()]
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def test_log_round_trip(tmp_path):
    table = plan_table()
    log = tuning.read_log(write_log(tmp_path / "ring.log", table))
    assert log["corner"] == "tt"
    assert log["points"] == table


@pytest.mark.parametrize(
    "line",
    [
        "tune 1 3 32 nonsense",
        "tune 1 3 3.2e9",
        "tune 4 3 32 3.2e9",
        "tune 1 8 32 3.2e9",
        "tune 1 3 64 3.2e9",
        "tune 1 3 32 -3.2e9",
        "starve 1 3 32",
        "supply 1 3 32 1.01",
        "power 1 3 32 -1e-3",
        "tune_corner ss",
    ],
)
def test_log_rejects_a_garbled_line(tmp_path, line):
    path = write_log(tmp_path / "ring.log", plan_table(), extra=[line])
    with pytest.raises(MeasurementError):
        tuning.read_log(path)


def test_log_rejects_a_repeated_setting(tmp_path):
    path = write_log(tmp_path / "ring.log", plan_table(), extra=["tune 1 3 32 3.9e9"])
    with pytest.raises(MeasurementError):
        tuning.read_log(path)


def test_log_rejects_a_missing_or_empty_file(tmp_path):
    with pytest.raises(MeasurementError):
        tuning.read_log(tmp_path / "absent.log")
    (tmp_path / "empty.log").write_text("bench_complete\n")
    with pytest.raises(MeasurementError):
        tuning.read_log(tmp_path / "empty.log")


def test_table_round_trip(tmp_path):
    table = plan_table()
    path = tmp_path / "tuning.json"
    tuning.write_table(table, "ss", "tclsh bench/ring.tcl", path)
    data = json.loads(path.read_text())
    assert data["corner"] == "ss"
    assert data["made_by"] == "tclsh bench/ring.tcl"
    assert data["points"][0] == {"range": 0, "band": 0, "code": 0, "frequency_hz": 2.9e9}
    assert len(data["points"]) == 96
    assert tuning.read_table(path) == ("ss", table)


def test_table_command_names_its_corner_and_maker(tmp_path):
    log = write_log(tmp_path / "ring.log", plan_table(), corner="ff")
    out = tmp_path / "tuning.json"
    tuning.main(["table", str(log), str(out)])
    data = json.loads(out.read_text())
    assert data["corner"] == "ff"
    assert data["made_by"].startswith("python3 -m nukilcm.tuning table ")
    tuning.main(["table", str(log), str(out), "--made-by", "make crossings"])
    assert json.loads(out.read_text())["made_by"] == "make crossings"


def test_table_command_needs_a_corner(tmp_path):
    log = tmp_path / "ring.log"
    log.write_text("\n".join(f"tune {r} {b} {c} {f!r}" for (r, b, c), f in plan_table().items()))
    with pytest.raises(MeasurementError):
        tuning.main(["table", str(log), str(tmp_path / "tuning.json")])


def test_table_of_one_range_and_extra_codes(tmp_path):
    table = plan_table(ranges=(1,), codes=(0, 16, 32, 63))
    path = tmp_path / "tuning.json"
    tuning.write_table(table, "tt", "test", path)
    assert tuning.read_table(path)[1] == table


def test_table_rejects_a_missing_code(tmp_path):
    table = plan_table()
    del table[(3, 7, 63)]
    with pytest.raises(MeasurementError):
        tuning.write_table(table, "tt", "test", tmp_path / "tuning.json")


@pytest.mark.parametrize(
    "change",
    [
        lambda data: data.pop("corner"),
        lambda data: data.pop("made_by"),
        lambda data: data["points"].pop(5),
        lambda data: data["points"][5].update(frequency_hz="fast"),
        lambda data: data["points"][5].update(frequency_hz=-1.0),
        lambda data: data["points"][5].update(band=9),
        lambda data: data["points"][5].update(code=32.5),
        lambda data: data["points"].append(dict(data["points"][0])),
    ],
)
def test_table_reader_rejects_a_broken_file(tmp_path, change):
    path = tmp_path / "tuning.json"
    tuning.write_table(plan_table(), "tt", "test", path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        tuning.read_table(path)


def test_table_reader_rejects_garbled_json(tmp_path):
    path = tmp_path / "tuning.json"
    path.write_text('{"corner": "tt", "points": [')
    with pytest.raises(MeasurementError):
        tuning.read_table(path)


def test_preset_for_a_target():
    table = plan_table()
    middle = math.sqrt(frequency(1, 0, 0) * frequency(1, 7, 63))
    assert tuning.nearest_range(table, middle) == 1
    assert tuning.nearest_range(table, middle * 1.15) == 2
    assert tuning.nearest_range(table, middle / 1.15) == 0
    assert tuning.nearest_band(table, 1, frequency(1, 3, 32) * 1.01) == 3
    assert tuning.nearest_band(table, 2, frequency(1, 3, 32) * 1.01) == 1
    target = frequency(1, 4, 20)
    assert tuning.preset_code(table, 1, 4, target) == 20
    assert tuning.preset_code(table, 1, 4, 1e9) == 0
    assert tuning.preset_code(table, 1, 4, 1e10) == 63


def test_preset_rejects_a_band_that_falls_with_the_code():
    table = plan_table()
    table[(1, 2, 63)], table[(1, 2, 0)] = table[(1, 2, 0)], table[(1, 2, 63)]
    with pytest.raises(MeasurementError):
        tuning.preset_code(table, 1, 2, 3.5e9)
    with pytest.raises(MeasurementError):
        tuning.preset_code(table, 1, 8, 3.5e9)


@pytest.mark.parametrize("offset", [-1, 1])
def test_nearest_code_of_a_refined_search(offset):
    table = {(2, 4, code): 4.0e9 * (1 + 0.0015 * (code - 40 - offset)) for code in range(37, 44)}
    assert tuning.nearest_code(table, 2, 4, 4.0e9) == 40 + offset
    with pytest.raises(MeasurementError):
        tuning.nearest_code(table, 1, 4, 4.0e9)


def sensitivity_log(tmp_path, supply_pairs):
    table = plan_table()
    extra = []
    for code in (0, 32, 63):
        # frequency goes as the current to the power 0.9 in band 3, 0.8 in band 5
        for band, power in ((3, 0.9), (5, 0.8)):
            current = 80e-6 * (table[(1, band, code)] / table[(1, band, 0)]) ** (1 / power)
            extra.append(f"starve 1 {band} {code} {current!r}")
    extra += supply_pairs
    return tuning.read_log(write_log(tmp_path / "ring.log", table, extra=extra))


@pytest.mark.parametrize("order", [1, -1])
def test_sensitivity_of_known_slopes(tmp_path, order):
    setting = (1, 3, 32)
    f = frequency(*setting)
    supply = [f"supply 1 3 32 {scale!r} {f * scale ** -0.55!r}" for scale in (0.99, 1.01)][::order]
    supply += ["power 1 3 32 6.5e-4", "power 1 3 0 5.5e-4"]
    figures = tuning.sensitivity_figures(sensitivity_log(tmp_path, supply))
    assert figures["supply_power_mw"] == pytest.approx(0.65)
    assert figures["current_sensitivity_min"] == pytest.approx(0.8, rel=1e-9)
    assert figures["current_sensitivity_max"] == pytest.approx(0.9, rel=1e-9)
    assert figures["supply_sensitivity"] == pytest.approx(-0.55, rel=1e-9)
    assert figures["supply_frequency_ghz"] == pytest.approx(f / 1e9)


def test_sensitivity_takes_the_setting_nearest_the_target(tmp_path):
    near, far = (1, 3, 63), (1, 3, 0)
    supply = []
    for (r, b, c), slope in ((near, -0.4), (far, -0.9)):
        f = frequency(r, b, c)
        supply += [f"supply {r} {b} {c} {scale!r} {f * scale ** slope!r}" for scale in (0.99, 1.01)]
    figures = tuning.sensitivity_figures(sensitivity_log(tmp_path, supply), target=frequency(*near))
    assert figures["supply_sensitivity"] == pytest.approx(-0.4, rel=1e-9)


def test_sensitivity_needs_two_supply_runs(tmp_path):
    supply = ["supply 1 3 32 1.01 4e9"]
    with pytest.raises(MeasurementError):
        tuning.sensitivity_figures(sensitivity_log(tmp_path, supply))


def test_figures_command(tmp_path, capfd):
    setting = (1, 3, 32)
    f = frequency(*setting)
    supply = [f"supply 1 3 32 {scale!r} {f * scale ** -0.5!r}" for scale in (0.99, 1.01)]
    sensitivity_log(tmp_path, supply)
    tuning.main(["figures", str(tmp_path / "ring.log")])
    printed = dict(line.split(" = ") for line in capfd.readouterr().out.splitlines())
    assert float(printed["fmin_ghz"]) == pytest.approx(2.9)
    assert float(printed["supply_sensitivity"]) == pytest.approx(-0.5, rel=1e-5)
    assert math.isclose(float(printed["current_sensitivity_min"]), 0.8, rel_tol=1e-5)


def full_table(scale=1.0):
    """Every range, band and code, with a DAC that bows like the ring's."""
    return {
        (range_, band, code): scale * frequency(range_, band, 0) * (1 + 0.0015 * code - 4e-6 * code * (63 - code))
        for range_ in range(4)
        for band in range(8)
        for code in range(64)
    }


def search(table, target):
    measured = {}
    for _ in range(20):
        stage, result = tuning.preset_search(measured, target)
        if stage == "preset":
            return result, len(measured)
        assert result and not set(result) & set(measured)
        measured.update({run: table[run] for run in result})
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.25])
@pytest.mark.parametrize("target", [3.5e9, 4.0e9, 4.5e9])
def test_preset_search_finds_the_nearest_setting(scale, target):
    table = full_table(scale)
    (range_, band, code, found), runs = search(table, target)
    assert range_ == tuning.nearest_range(table, target)
    assert band == tuning.nearest_band(table, range_, target)
    assert code == tuning.nearest_code(table, range_, band, target)
    assert found == table[(range_, band, code)]
    assert runs <= 14


@pytest.mark.parametrize("offset", [-0.4, 0.4])
def test_preset_search_takes_the_nearer_of_two_codes(offset):
    table = full_table()
    lower, upper = table[(1, 4, 20)], table[(1, 4, 21)]
    target = (lower + upper) / 2 + offset * (upper - lower) / 2
    measured = {setting: value for setting, value in table.items() if setting[2] in (0, 32, 63) and setting[:2] != (1, 4)}
    measured.update({(1, 4, 32): table[(1, 4, 32)], (1, 4, 19): lower * 0.999, (1, 4, 20): lower, (1, 4, 21): upper})
    assert tuning.preset_search(measured, target) == ("preset", (1, 4, 20 if offset < 0 else 21, lower if offset < 0 else upper))


def test_preset_search_stops_at_an_end_code():
    table = full_table()
    measured = {setting: value for setting, value in table.items() if setting[2] in (0, 32, 63)}
    target = table[(0, 0, 0)] * 0.9
    assert tuning.preset_search(measured, target) == ("preset", (0, 0, 0, table[(0, 0, 0)]))
    target = table[(3, 7, 63)] * 1.1
    assert tuning.preset_search(measured, target) == ("preset", (3, 7, 63, table[(3, 7, 63)]))


def test_next_indices_brackets_the_target():
    values = {0: 1.0, 63: 1.1}
    assert tuning.next_indices(values, 1.05, 0, 63, 1.0015) == [32, 33]
    assert tuning.next_indices({10: 1.0, 11: 1.2}, 1.1, 0, 63, 1.0015) == []
    assert tuning.next_indices({10: 1.0}, 1.1, 0, 63, 1.0015) == [63]
    assert tuning.next_indices({10: 1.0}, 0.9, 0, 63, 1.0015) == [0]
    assert tuning.next_indices({1: 3.1e9}, 4.0e9, 0, 3, 1.15) == [2, 3]
    assert tuning.next_indices({1: 3.1e9}, 2.9e9, 0, 3, 1.15) == [0]


def test_next_indices_rejects_a_falling_or_empty_set():
    with pytest.raises(MeasurementError):
        tuning.next_indices({10: 1.2, 11: 1.0}, 1.1, 0, 63, 1.0015)
    with pytest.raises(MeasurementError):
        tuning.next_indices({}, 1.1, 0, 63, 1.0015)


def test_preset_command_prints_runs_then_the_preset(tmp_path, capsys):
    table = full_table()
    tuning.main(["preset", "4.0e9"])
    assert capsys.readouterr().out.splitlines() == ["stage range", "run 1 0 0", "run 1 7 63"]
    logs = []
    for round_ in range(20):
        tuning.main(["preset", "4.0e9", *logs])
        lines = capsys.readouterr().out.splitlines()
        if lines[0].startswith("preset"):
            break
        runs = [tuple(int(word) for word in line.split()[1:]) for line in lines[1:]]
        logs.append(str(write_log(tmp_path / f"round{round_}.log", {run: table[run] for run in runs})))
    range_, band, code, value = lines[0].split()[1:]
    assert (int(range_), int(band), int(code)) == search(table, 4.0e9)[0][:3]
    assert float(value) == pytest.approx(search(table, 4.0e9)[0][3])


def test_preset_command_rejects_a_setting_in_two_logs(tmp_path):
    table = full_table()
    first = write_log(tmp_path / "a.log", {(1, 0, 0): table[(1, 0, 0)], (1, 7, 63): table[(1, 7, 63)]})
    second = write_log(tmp_path / "b.log", {(1, 0, 0): table[(1, 0, 0)]})
    with pytest.raises(MeasurementError):
        tuning.main(["preset", "4.0e9", str(first), str(second)])
    (tmp_path / "c.log").write_text("tune_corner tt\ntune 1 0 0 fast\n")
    with pytest.raises(MeasurementError):
        tuning.main(["preset", "4.0e9", str(tmp_path / "c.log")])
