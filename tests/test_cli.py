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


@pytest.mark.parametrize("p_uv, n_uv", [(800, 600), (600, 800)])
def test_psr_each_side(raw_writer, tmp_path, p_uv, n_uv):
    # 16 cycles at 160 MS/s, both sides carry the 10 MHz ripple in phase, so the difference is 200 uV
    period = 6.25e-9
    time = np.arange(0, 17 * period, 0.01e-9)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    ripple = np.sin(2 * np.pi * 10e6 * time + 0.4)
    raw_writer("psr.raw", {"time": time, "v(clk)": clock, "v(vinp)": 0.85 + 0 * time, "v(vinn)": 0.35 + 0 * time,
                           "v(outp)": 0.81 + 1e-6 * p_uv * ripple, "v(outn)": 0.32 + 1e-6 * n_uv * ripple})
    result = figures(measure("psr", "psr.raw", "--points", 16, "--fs", 160e6, "--dir", tmp_path))
    # the clock falls at the middle of each period, so samples are taken 0.95 period after each rise
    assert result["ripple_outp_uv"] == pytest.approx(p_uv, rel=2e-3)
    assert result["ripple_outn_uv"] == pytest.approx(n_uv, rel=2e-3)
    assert result["psr_db"] == pytest.approx(40, abs=0.02)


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


def moving_record(clocked_raw, name, inputs, held, step):
    # the input moves by step from 0.2 of the period after each edge, while the held value stays put
    period, first = 25e-9, 20.03e-9

    def differential(time):
        since = (time - first) % period
        base = np.interp(time, first + period * np.arange(len(inputs)) - 0.45 * period, inputs)
        return base + np.where((time > first) & (since > 0.2 * period) & (since < 0.48 * period), step, 0.0)

    return clocked_raw(differential, held, name=name)


@pytest.mark.parametrize("ratio", [-1e-3, 3e-3])
def test_feedthrough(clocked_raw, tmp_path, ratio):
    inputs = np.array([0.25, 0.25, 0.25, 0.25])
    moving_record(clocked_raw, "static.raw", inputs, inputs, 0.0)
    moving_record(clocked_raw, "moving.raw", inputs, inputs + ratio * -0.5, -0.5)
    result = figures(measure("feedthrough", "static.raw", "moving.raw", "--points", 3, "--dir", tmp_path))
    assert result["feedthrough_db"] == pytest.approx(20 * np.log10(abs(ratio)), abs=1e-4)
    assert result["feedthrough_sign"] == np.sign(ratio)


def test_feedthrough_needs_a_moving_input(clocked_raw, tmp_path):
    inputs = np.array([0.25, 0.25, 0.25, 0.25])
    moving_record(clocked_raw, "static.raw", inputs, inputs, 0.0)
    moving_record(clocked_raw, "other.raw", inputs - 0.1, inputs, 0.0)
    result = measure("feedthrough", "static.raw", "static.raw", "--points", 3, "--dir", tmp_path)
    assert result.returncode == 1 and "does not move" in result.stderr
    result = measure("feedthrough", "static.raw", "other.raw", "--points", 3, "--dir", tmp_path)
    assert result.returncode == 1 and "different inputs" in result.stderr
