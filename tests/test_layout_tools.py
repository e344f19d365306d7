import subprocess
import sys
from pathlib import Path

import pytest

from layout import capacitance, lvs_netlist

ROOT = Path(__file__).parent.parent


def test_lvs_netlist_letters_and_includes(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a b vss\nxcap a b cap_cmim w=2u l=3u\nxm1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends inner\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n.subckt outer a b vss\nxi a b vss inner\nxp b a vdd vdd sg13_lv_pmos w=2u l=0.13u\n.ends outer\n")
    lines = lvs_netlist.convert(lvs_netlist.expand(tmp_path / "outer.spice"))
    assert "ccap a b cap_cmim w=2u l=3u" in lines
    assert "mm1 a b vss vss sg13_lv_nmos w=1u l=0.13u" in lines
    assert "mp b a vdd vdd sg13_lv_pmos w=2u l=0.13u" in lines
    assert "xi a b vss inner" in lines


def test_lvs_netlist_failures(tmp_path):
    with pytest.raises(ValueError, match="missing.spice"):
        lvs_netlist.expand(tmp_path / "missing.spice")
    with pytest.raises(ValueError, match="unparsed device"):
        lvs_netlist.convert(["xodd a b sg13_lv_nmos other_model"])
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(ValueError, match="includes itself"):
        lvs_netlist.expand(tmp_path / "loop.spice")


def netlist(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return path


def test_wiring_sums_both_ends(tmp_path):
    path = netlist(tmp_path, "* extracted\nX1 a g b vss sg13_lv_nmos w=1u l=0.13u\nCw0 gate vss 4f\nCw1 gate top 1.5e-15\nCw2 top vss 0.02p\n")
    total = capacitance.wiring(path)
    assert total["gate"] == pytest.approx(5.5e-15, rel=1e-12)
    assert total["top"] == pytest.approx(21.5e-15, rel=1e-12)
    assert total["vss"] == pytest.approx(24e-15, rel=1e-12)


def test_wiring_failures(tmp_path):
    with pytest.raises(ValueError, match="no capacitors"):
        capacitance.wiring(netlist(tmp_path, "X1 a b c d sg13_lv_nmos\n"))
    with pytest.raises(ValueError, match="unreadable"):
        capacitance.wiring(netlist(tmp_path, "Cw0 a b 4 fF\n"[:-4] + "4x\n"))
    with pytest.raises(ValueError, match="missing"):
        capacitance.wiring(tmp_path / "missing.spice")


def test_capacitance_needs_every_net(tmp_path):
    path = netlist(tmp_path, "Cw0 gate vss 4f\nCw1 top vss 3f\n")
    result = subprocess.run([sys.executable, "layout/capacitance.py", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "xboot_ct" in result.stderr and result.stdout == ""
