import pytest

from nukilcm import area
from nukilcm.waveform import MeasurementError

CELLS = """.subckt leaf vdd vss a b
Nup b a vdd vdd pmos_lvt l=21n nfin=4 $ comment
Ndown b a vss vss nmos_lvt l=42n
+ nfin=2
Cfilter b vss {2p*cscale}
Cwb b vss {1f*wire}
.ends
.subckt top vdd vss a b c
Xone vdd vss a b leaf
Xtwo vdd vss b c leaf
Cbig c vss 1p
.ends
"""


def folder(tmp_path, text):
    (tmp_path / "cells.sp").write_text(text)
    return str(tmp_path)


def test_known_footprint_and_capacitance(tmp_path):
    cells = area.read_cells(folder(tmp_path, CELLS))
    leaf = 4 * 27e-9 * 2 * 54e-9 + 2 * 27e-9 * 2 * 75e-9
    devices, capacitance = area.totals(cells, "leaf")
    assert devices == pytest.approx(leaf)
    assert capacitance == pytest.approx(2e-12)
    devices, capacitance = area.totals(cells, "top")
    assert devices == pytest.approx(2 * leaf)
    assert capacitance == pytest.approx(5e-12)
    rows = area.blocks(cells, "top")
    assert rows == [("leaf", 2, pytest.approx(2 * leaf * 1e12), pytest.approx(4.0), pytest.approx(400.0))]


def test_number_units():
    assert area.number("21n") == pytest.approx(21e-9)
    assert area.number("80p") == pytest.approx(80e-12)
    assert area.number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(MeasurementError):
        area.number("21x")


@pytest.mark.parametrize("text", [
    CELLS.replace("+ nfin=2\n", ""),
    CELLS.replace("{2p*cscale}", "{cscale*2p}"),
])
def test_garbled_cells_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        area.read_cells(folder(tmp_path, text))


def test_missing_cells_fail(tmp_path):
    with pytest.raises(MeasurementError):
        area.read_cells(str(tmp_path / "absent"))
    cells = area.read_cells(folder(tmp_path, CELLS))
    with pytest.raises(MeasurementError):
        area.totals(cells, "nothing")
    assert area.main([str(tmp_path), "nothing"]) == 1
