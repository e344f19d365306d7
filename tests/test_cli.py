import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from test_stress import record

ROOT = Path(__file__).parent.parent


def measure(*args, folder=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if folder else None
    return subprocess.run([sys.executable, "-m", "measure", *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_held(clocked_raw, tmp_path):
    inputs = np.array([0.5, 0.0, -0.5, 0.25])
    clocked_raw(inputs, inputs - 1.5e-3 + [0, 0, 0, -2e-3])
    result = figures(measure("held", "clocked.raw", "--points", 4, "--dir", tmp_path))
    assert result == pytest.approx({"held_error_mv": 3.5, "pedestal_mv": -2.0}, abs=1e-6)


def test_signoff_dir(clocked_raw, tmp_path):
    clocked_raw(np.array([0.5, 0.0, -0.5, 0.5]), np.array([0.49, 0.0, -0.49, 0.49]))
    result = figures(measure("dc", "clocked.raw", "--skip", 1, "--points", 3, folder=tmp_path))
    assert result == pytest.approx({"gain": 0.98, "offset_mv": 0.0}, abs=1e-6)


def test_stress(raw_writer, tmp_path):
    raw_writer("stress.raw", record(x1_gate=(3, 1.9)))
    result = measure("stress", CASES / "stress_top.sp", "stress.raw", "--dir", tmp_path)
    assert figures(result) == pytest.approx({"stress_max_v": 1.4}, abs=1e-6)
    assert "worst device: x1.xs.xm1 vgd 1.4000 V at 3.000 ns" in result.stdout


def test_errors_exit_nonzero(tmp_path):
    result = measure("sfdr", "missing.raw", "--points", 128, "--bin", 61, "--dir", tmp_path)
    assert result.returncode == 1 and "missing.raw" in result.stderr and result.stdout == ""
    assert measure("psr", "missing.raw", "--points", 128).returncode != 0


def test_starts_spread(clocked_raw, tmp_path):
    points = 32
    phase = 2 * np.pi * 7 * np.arange(points) / points
    tone = 0.5 * np.sin(phase)
    clocked_raw(tone, tone + 0.5 * 10 ** (-60 / 20) * np.sin(3 * phase), name="low.raw")
    clocked_raw(tone, tone + 0.5 * 10 ** (-66 / 20) * np.sin(3 * phase), name="high.raw")
    for order in (["low.raw", "high.raw"], ["high.raw", "low.raw"]):
        result = figures(measure("starts", *order, "--points", points, "--bin", 7, "--dir", tmp_path))
        assert result["sfdr_spread_db"] == pytest.approx(6.0, abs=1e-6)
        assert result["sfdr_low_dbc"] == pytest.approx(60.0, abs=1e-6)


def test_prefix(clocked_raw, tmp_path):
    inputs = np.array([0.5, 0.0, -0.5, 0.25])
    clocked_raw(inputs, inputs + 1e-3)
    result = figures(measure("held", "clocked.raw", "--points", 4, "--prefix", "fast_", "--dir", tmp_path))
    assert result == pytest.approx({"fast_held_error_mv": 1.0, "fast_pedestal_mv": 1.0}, abs=1e-6)


def test_sfdr_names_and_read(clocked_raw, tmp_path):
    # a third harmonic 70 dB down late in hold, and 40 dB down at 0.25 of the period
    points = 32
    phase = 2 * np.pi * 5 * np.arange(points) / points
    tone = 0.5 * np.sin(phase)
    clocked_raw(tone, tone + 0.5 * 10 ** (-70 / 20) * np.sin(3 * phase))
    late = figures(measure("sfdr", "clocked.raw", "--points", points, "--bin", 5, "--dir", tmp_path))
    assert late == pytest.approx({"sfdr_dbc": 70.0, "sfdr_spur_bin": 15}, abs=1e-6)
    early = figures(measure("sfdr", "clocked.raw", "--points", points, "--bin", 5, "--read", 0.1,
                            "--name", "sfdr_early", "--dir", tmp_path))
    assert set(early) == {"sfdr_early_dbc", "sfdr_early_spur_bin"}
    assert early["sfdr_early_dbc"] < 60


def test_stress_cell_and_blocks(raw_writer, tmp_path):
    raw_writer("stress.raw", record(x1_gate=(3, 1.7), x2_xs_n=(5, -0.75)))
    result = measure("stress", "--dir", tmp_path, "--cell", "x2", "--blocks", "x1", "x2", "x2.xs", "--",
                     CASES / "stress_top.sp", "stress.raw")
    assert figures(result) == pytest.approx({"stress_max_v": 1.35}, abs=1e-6)
    assert "worst device: x2.xs.xm2 vgd 1.3500 V" in result.stdout
    assert "  x1: x1.xs.xm1 vgd 1.2000 V" in result.stdout
    assert "  x2.xs: x2.xs.xm2 vgd 1.3500 V" in result.stdout
    assert "  x2: " not in result.stdout


def test_stress_cell_missing(raw_writer, tmp_path):
    raw_writer("stress.raw", record())
    result = measure("stress", "--dir", tmp_path, "--cell", "x9", "--", CASES / "stress_top.sp", "stress.raw")
    assert result.returncode == 1 and "x9" in result.stderr
