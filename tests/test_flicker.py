import json
import math

import numpy as np
import pytest

from nukilcm import flicker

EOT = 1e-9
EPSROX = 3.9
LENGTH = 42e-9
XL = 1e-9
LINT = -2e-9
COX = EPSROX * 8.8541878128e-12 / EOT
L_EFF = LENGTH + XL - 2.0 * LINT


def write_measurement(folder, stem, kf, ef=1.0, current=60e-6, floor=0.0, device="nmos_lvt"):
    frequency = np.logspace(3, 8, 101)
    psd = kf * current / (frequency**ef * COX * L_EFF**2) + floor
    rows = "".join(f" {f:.8e}  {math.sqrt(s):.8e}\n" for f, s in zip(frequency, psd))
    (folder / f"{stem}.noise").write_text(" frequency       onoise_spectrum\n" + rows)
    (folder / f"{stem}.op").write_text(
        f"corner = tt\ndevice = {device}\nvdd = 0.700\ntemp = 25\nvgs = 0.700\nvds = 0.3500\n"
        f"l = {LENGTH}\nnfin = 2\ndrain_current = {current}\neot = {EOT}\nepsrox = {EPSROX}\n"
        f"xl = {XL}\nlint = {LINT}\n"
    )
    return folder / f"{stem}.noise"


def write_directory(folder, kfn, kfp, ratio_symmetric=1.42):
    for point in ("half", "full"):
        write_measurement(folder, f"nmos_vds_{point}", kfn)
        write_measurement(folder, f"pmos_vds_{point}", kfp, current=42e-6, device="pmos_lvt")
    (folder / "symmetric.txt").write_text(f"ratio_symmetric = {ratio_symmetric}\n")


@pytest.mark.parametrize("ef", [1.0, 0.85, 1.2])
def test_known_kf_and_slope(tmp_path, ef):
    path = write_measurement(tmp_path, "nmos_vds_half", 3.5e-29, ef=ef)
    fit = flicker.fit_kf(path)
    assert fit["kf"] == pytest.approx(3.5e-29, rel=0.01)
    assert fit["ef"] == pytest.approx(ef, abs=0.005)


def test_thermal_floor_is_fitted_apart(tmp_path):
    kf, current = 3.5e-29, 60e-6
    flicker_at_1mhz = kf * current / (1e6 * COX * L_EFF**2)
    path = write_measurement(tmp_path, "nmos_vds_half", kf, current=current, floor=flicker_at_1mhz)
    fit = flicker.fit_kf(path)
    assert fit["kf"] == pytest.approx(kf, rel=0.01)
    assert fit["ef"] == pytest.approx(1.0, abs=0.005)
    assert fit["floor"] == pytest.approx(flicker_at_1mhz, rel=0.01)
    assert fit["corner_frequency"] == pytest.approx(1e6, rel=0.02)


def test_kf_scales_with_noise_not_current(tmp_path):
    low = flicker.fit_kf(write_measurement(tmp_path, "low", 2e-29, current=30e-6))
    high = flicker.fit_kf(write_measurement(tmp_path, "high", 2e-29, current=90e-6))
    assert low["kf"] == pytest.approx(high["kf"], rel=0.01)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        flicker.fit_kf(tmp_path / "nmos_vds_half.noise")


def test_missing_operating_point_fails(tmp_path):
    path = write_measurement(tmp_path, "nmos_vds_half", 3e-29)
    path.with_suffix(".op").unlink()
    with pytest.raises(FileNotFoundError):
        flicker.fit_kf(path)


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("onoise_spectrum", "inoise_spectrum"),
        lambda text: text.replace("1.00000000e+05", "1.0000000Oe+05"),
        lambda text: "\n".join(text.splitlines()[:5]),
        lambda text: text.replace("e-1", "e-1 7", 1),
        lambda text: "",
    ],
    ids=["columns", "number", "truncated", "extra column", "empty"],
)
def test_garbled_noise_file_fails(tmp_path, damage):
    path = write_measurement(tmp_path, "nmos_vds_half", 3e-29)
    path.write_text(damage(path.read_text()))
    with pytest.raises(ValueError):
        flicker.fit_kf(path)


def test_garbled_operating_point_fails(tmp_path):
    path = write_measurement(tmp_path, "nmos_vds_half", 3e-29)
    operating_point = path.with_suffix(".op")
    operating_point.write_text(operating_point.read_text().replace("drain_current = 6e-05", "drain_current = n/a"))
    with pytest.raises(ValueError):
        flicker.fit_kf(path)


@pytest.mark.parametrize("kfn, kfp, ratio", [(2e-29, 8e-29, 2.0), (8e-29, 2e-29, 0.5)])
def test_command_line_ratio_both_orders(tmp_path, capsys, kfn, kfp, ratio):
    write_directory(tmp_path, kfn, kfp, ratio_symmetric=1.5)
    assert flicker.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "kfn = " in printed and "kfp = " in printed and "ef_n = " in printed
    summary = json.loads((tmp_path / "fit.json").read_text())["summary"]
    assert summary["kfn"] == pytest.approx(kfn, rel=0.01)
    assert summary["kfp"] == pytest.approx(kfp, rel=0.01)
    assert summary["ratio_optimum"] == pytest.approx(ratio, rel=0.01)
    assert summary["ratio_symmetric"] == pytest.approx(1.5)
    assert summary["fin_ratio_optimum"] == pytest.approx(1.5 * ratio, rel=0.01)


def test_command_line_fails_on_missing_file(tmp_path):
    write_directory(tmp_path, 3e-29, 2e-29)
    (tmp_path / "pmos_vds_full.noise").unlink()
    assert flicker.main([str(tmp_path)]) != 0
    assert not (tmp_path / "fit.json").exists()


def test_command_line_fails_on_garbled_symmetric_ratio(tmp_path):
    write_directory(tmp_path, 3e-29, 2e-29)
    (tmp_path / "symmetric.txt").write_text("ratio_symmetric 1.4\n")
    assert flicker.main([str(tmp_path)]) != 0
