import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import starts  # noqa: E402

FLAT = ".subckt peptrack_core vin top phi1 phi1_n phi2 spd ref vdd vss\nX0 xbank_b1 xbank_spd_n vss vss sg13_lv_nmos w=4u\n.ends\n"
HIERARCHICAL = ".subckt peptrack_core vin top phi1 phi1_n phi2 spd ref vdd vss\nxbank top spd ref vdd vss peptrack_bank\n.ends\n"


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_state_and_cells_of_an_extracted_core(tmp_path):
    text = starts.deck("plate_low", "header.spice", netlist(tmp_path, FLAT))
    title, control = text.splitlines()[:2]
    assert title.startswith("sfdr in fast mode") and control == ".control"
    assert "set state = plate_low" in text.splitlines()[2]
    assert ".include cells/" not in text and f".include {tmp_path / 'cells.spice'}" in text
    assert "v(xp.xbank_b1)" in text and "xn.xbank_b3" in text and "xp.xbank.b1" not in text


def test_schematic_core_keeps_its_hierarchy(tmp_path):
    text = starts.deck("clock_low", "header.spice", netlist(tmp_path, HIERARCHICAL))
    assert "v(xp.xbank.b1)" in text and "xbank_b1" not in text


def test_netlist_without_the_core(tmp_path):
    with pytest.raises(SystemExit, match="no peptrack_core"):
        starts.deck("clock_high", "header.spice", netlist(tmp_path, ".subckt other a b\n.ends\n"))
