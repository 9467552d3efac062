# ----------------------------------------------------------------------------
# tests/test_area.py  area report of the cells
# ----------------------------------------------------------------------------

import pathlib

import pytest

from swadec import area

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEAVES = ["bitcell", "bl_precharge", "write_driver", "sense_amp", "dec_ctl", "dec_row",
          "wle_decode", "wl_driver", "nor_dec"]


def test_known_pair():
    rows = {row[0]: row for row in area.report([str(CASES / "area_pair.sp")])}
    name, devices, gate, diffusion, active = rows["pair"]
    assert devices == 2
    assert gate == pytest.approx(1.5 * 0.15)
    assert diffusion == pytest.approx(0.87)
    assert rows["two_pairs"][1] == 4
    assert rows["two_pairs"][4] == pytest.approx(2 * active)


def test_undefined_child_fails(tmp_path):
    netlist = tmp_path / "broken.sp"
    netlist.write_text(".subckt top a\nX1 a missing_cell\n.ends\n")
    with pytest.raises(area.NetlistError):
        area.report([str(netlist)])


def test_every_cell_has_area():
    netlists = sorted(str(path) for path in (ROOT / "cells").glob("*.sp"))
    rows = {row[0]: row for row in area.report(netlists)}
    for leaf in LEAVES + ["swadec"]:
        assert leaf in rows, f"{leaf} has no netlist"
        assert rows[leaf][1] > 0 and rows[leaf][4] > 0
    assert area.main(netlists + ["--cell", "swadec"]) == 0
