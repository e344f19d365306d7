import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES
from layout.rules import load, lu_b, wide_spacing

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    result = subprocess.run([sys.executable, CASES / "rules_cases.py", folder], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return folder


def rules(*args):
    return subprocess.run([sys.executable, ROOT / "layout" / "rules.py", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("case, distances", [
    ("lu_axis_19_tie_left", []),
    ("lu_axis_21_tie_left", [21.0]),
    ("lu_axis_19_tie_right", []),
    ("lu_axis_21_tie_right", [21.0]),
    ("lu_diagonal_19", []),
    ("lu_diagonal_21", [21.0]),
    ("lu_angle_21", [21.0]),
    ("lu_long", [24.0]),
    ("lu_worst_left", [23.0, 21.0]),
    ("lu_worst_right", [23.0, 21.0]),
    ("lu_nwell", []),
    ("lu_pplus", []),
    ("lu_no_tie", [math.inf]),
    ("lu_tie_in_nwell", [math.inf]),
])
def test_lu_b(cases, case, distances):
    found = lu_b(*load(cases / f"{case}.gds"))
    assert [violation.value for violation in found] == pytest.approx(distances, abs=2e-3)
    assert all(violation.limit == 20 for violation in found)


@pytest.mark.parametrize("case, place", [("lu_worst_left", (-23, 0)), ("lu_worst_right", (24, 1))])
def test_lu_b_worst_first(cases, case, place):
    worst = lu_b(*load(cases / f"{case}.gds"))[0]
    assert (worst.x, worst.y) == pytest.approx(place, abs=1e-3)


@pytest.mark.parametrize("case, expected", [
    ("m2_023", [("Metal2", 0.23, 0.24)]),
    ("m2_025", []),
    ("m2_short_run", []),
    ("m2_run_1", []),
    ("m2_narrow_035", []),
    ("m2_touching", [("Metal2", 0.23, 0.24)]),
    ("m2_worst_left", [("Metal2", 0.20, 0.24), ("Metal2", 0.23, 0.24)]),
    ("m2_worst_right", [("Metal2", 0.20, 0.24), ("Metal2", 0.23, 0.24)]),
    ("m1_021", [("Metal1", 0.21, 0.22)]),
    ("m1_023", []),
    ("m1_narrow_021", []),
    ("m1_width_030", []),
    ("m3_023", [("Metal3", 0.23, 0.24)]),
    ("m4_023", [("Metal4", 0.23, 0.24)]),
    ("m5_023", [("Metal5", 0.23, 0.24)]),
    ("tm1_023", []),
    ("m2_big_050", [("Metal2", 0.5, 0.6)]),
    ("m2_big_070", []),
    ("m2_big_short_050", []),
    ("m1_big_050", [("Metal1", 0.5, 0.6)]),
    ("m2_both_big_020", [("Metal2", 0.2, 0.6)]),
    ("tm2_45", [("TopMetal2", 4.5, 5.0)]),
    ("tm2_55", []),
    ("tm2_short_45", []),
    ("tm2_width_5", []),
])
def test_wide_spacing(cases, case, expected):
    found = wide_spacing(*load(cases / f"{case}.gds"))
    assert [violation.layer for violation in found] == [layer for layer, _, _ in expected]
    assert [violation.value for violation in found] == pytest.approx([value for _, value, _ in expected], abs=1e-6)
    assert [violation.limit for violation in found] == [limit for _, _, limit in expected]


@pytest.mark.parametrize("case, x", [("m2_worst_left", -0.1), ("m2_worst_right", 0.6)])
def test_spacing_worst_first(cases, case, x):
    assert wide_spacing(*load(cases / f"{case}.gds"))[0].x == pytest.approx(x, abs=1e-3)


def test_command_line(cases):
    clean = rules(cases / "lu_axis_19_tie_left.gds")
    assert (clean.returncode, clean.stdout) == (0, "LU.b: 0 violations\nwide metal spacing: 0 violations\n")

    failed = rules(cases / "lu_axis_21_tie_left.gds", "--top", "TOP")
    assert failed.returncode == 1
    assert failed.stdout.splitlines() == ["LU.b: 1 violation",
                                          "  LU.b violated: N+ at (22.000, 1.000) um: 21.000 um from a substrate tie, limit 20 um",
                                          "wide metal spacing: 0 violations"]

    spacing = rules(cases / "m2_023.gds", "--rule", "spacing")
    assert spacing.returncode == 1
    assert spacing.stdout.splitlines() == ["wide metal spacing: 1 violation",
                                           "  Metal2 at (0.615, 1.000) um: space 0.230 um, limit 0.24 um"]
    assert rules(cases / "no_activ.gds", "--rule", "spacing").returncode == 0


def test_errors_exit_nonzero(cases, tmp_path):
    noise = random.Random(7).randbytes(600)
    (tmp_path / "garbled.gds").write_bytes(noise)
    (tmp_path / "truncated.gds").write_bytes(b"\x00\x06\x00\x02" + noise)
    for args in ([tmp_path / "missing.gds"], [tmp_path / "garbled.gds"], [tmp_path / "truncated.gds"],
                 [cases / "no_cell.gds"], [cases / "empty_cell.gds"], [cases / "m2_025.gds", "--top", "MISSING"],
                 [cases / "no_activ.gds"], [cases / "no_activ.gds", "--rule", "LU.b"]):
        result = rules(*args)
        assert result.returncode == 2 and result.stderr.startswith("rules: ") and "violation" not in result.stdout, args
