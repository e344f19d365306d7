import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parent.parent


def test_model_check_bench(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "peptrack.sv"),
                    str(ROOT / "model" / "check.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "model check passed" in done.stdout, done.stdout


def test_polynomial_fit_is_taken_about_the_common_mode():
    levels = np.array(fit.LEVELS)
    values = 0.1 - 0.2 * (levels - fit.VCM) + 0.3 * (levels - fit.VCM) ** 3
    coefficients = fit.pooled(list(zip(levels, values)), 3)
    assert np.allclose(coefficients, [0.1, -0.2, 0.0, 0.3], atol=1e-9)
    assert fit.polynomial(coefficients, 0.85) == pytest.approx(values[-1])


def test_polynomial_fit_needs_more_levels_than_its_degree():
    with pytest.raises(fit.MeasureError):
        fit.pooled([(0.35, 1.0), (0.35, 1.1), (0.6, 1.2)], 2)


def test_stimulus_mirrors_the_n_side_and_rises_in_time():
    stim = fit.stimulus(fit.FINE)
    times = [time for time, _ in stim.points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert stim.start == len(stim.cycles) * fit.FINE["period"]
    p_side, n_side = stim.pwl(), stim.pwl(mirror=True)
    first_p = float(p_side.split()[3])
    first_n = float(n_side.split()[3])
    assert first_p + first_n == pytest.approx(2 * fit.VCM)
