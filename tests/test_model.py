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


TRUE_TERMS = {"p0": -0.015, "p1": -6e-3, "p2": 3e-4, "p3": 2e-4, "b0": -2e-3, "b1": 5e-4, "b2": 1.5e-3,
              "m": 1e-4, "q0": 1.1e-10, "q1": -6e-11, "q2": -3e-11, "c0": 1e-11, "c1": 2e-11, "c2": -4e-11}
LEVEL_FIT = {"lag": [9e-11, 1.5e-11, -1e-11], "drift": 2e3, "feedthrough": 1.5e-3}


def ramps(shift):
    # each side's held difference on ramps through the edge, as the fit reads them
    delay = shift + LEVEL_FIT["lag"][0]
    return [(slope, 2 * slope * shift + 2 * LEVEL_FIT["feedthrough"] * slope * (fit.RAMP_AFTER - delay))
            for slope in (fit.RAMP_SLOPE, -fit.RAMP_SLOPE)]


def sine_raw(raw_writer, bin_, terms, name):
    """Held values that follow the fit's own equation, the slope's part of the delay in the q terms, with a
    clock and hold plateaus as ngspice gives them"""
    period = fit.FINE["period"]
    record = fit.SineRecord.__new__(fit.SineRecord)
    record.frequency = bin_ / fit.SINE_POINTS / period
    cycles = fit.SETTLE + fit.SINE_POINTS
    starts = period * np.arange(cycles + 1)
    corners = np.concatenate([(start, start + 50e-12, start + period / 2, start + period / 2 + 50e-12) for start in starts])
    time = np.union1d(np.arange(0, (cycles + 1) * period, 0.1e-9), corners)
    clock = np.interp(time, corners, np.tile([0.0, 1.2, 1.2, 0.0], len(starts)))
    edges = period / 2 + 25e-12 + period * np.arange(cycles)
    delay = terms["q0"] + LEVEL_FIT["lag"][0]
    vectors = {"time": time, "v(clk)": clock}
    for sign, output in ((1, "outp"), (-1, "outn")):
        x = record.source(sign, edges) - fit.VCM
        held = np.full(cycles, fit.VCM)
        for k in range(1, cycles):
            edge = edges[k]
            slope = float(record.source(sign, edge, 1))
            moved = x[k] - (float(record.source(sign, edge - period / 2)) - fit.VCM)
            read = edge + 0.45 * period
            values = [1, x[k], x[k] ** 2, x[k] ** 3, moved, moved * x[k], moved * x[k] ** 2, x[k] - x[k - 1],
                      slope, slope * x[k], slope * x[k] ** 2, slope * moved, slope * moved * x[k], slope * moved * x[k] ** 2]
            held[k] = (float(record.source(sign, edge + delay)) - slope * delay + LEVEL_FIT["drift"] * (read - edge - delay)
                       + LEVEL_FIT["feedthrough"] * float(record.source(sign, read) - record.source(sign, edge + delay))
                       + float(np.dot(values, [terms[term] for term in fit.TERMS])))
        plateau = np.column_stack([edges + 0.2 * period, edges + 0.5 * period]).ravel()
        vectors[f"v({output})"] = np.interp(time, plateau, np.repeat(held, 2))
    return raw_writer(name, vectors)


def recover(raw_writer, terms):
    records = [fit.SineRecord(sine_raw(raw_writer, bin_, terms, f"sine_{bin_}.raw"), bin_) for bin_ in fit.SINE_BINS]
    return fit.fit_sines(records, dict(LEVEL_FIT, ramps=ramps(terms["q0"])))


def test_sine_fit_recovers_every_term(raw_writer):
    found, residual = recover(raw_writer, TRUE_TERMS)
    assert residual < 1e-9
    for term, value in TRUE_TERMS.items():
        assert found[term] == pytest.approx(value, rel=1e-4, abs=1e-9 * abs(value) + 1e-15), term


@pytest.mark.parametrize("term", ["p3", "q2", "b2", "c1"])
def test_sine_fit_follows_a_sign_flip_of_a_third_order_term(raw_writer, term):
    flipped = dict(TRUE_TERMS, **{term: -TRUE_TERMS[term]})
    found, _ = recover(raw_writer, flipped)
    assert found[term] == pytest.approx(-TRUE_TERMS[term], rel=1e-4)


def test_sine_fit_needs_two_tones(raw_writer):
    record = fit.SineRecord(sine_raw(raw_writer, 3, TRUE_TERMS, "sine_3.raw"), 3)
    with pytest.raises(fit.MeasureError, match="do not set"):
        fit.fit_sines([record], dict(LEVEL_FIT, ramps=ramps(TRUE_TERMS["q0"])))


def test_sine_record_refuses_a_short_record(raw_writer):
    path = sine_raw(raw_writer, 3, TRUE_TERMS, "short.raw")
    from measure.raw import read
    plot = read(path)[0]
    keep = plot.scale < 20 * fit.FINE["period"]
    vectors = {"time": plot.scale[keep], **{f"v({name})": plot[name][keep] for name in ("clk", "outp", "outn")}}
    with pytest.raises(fit.MeasureError, match="sampling edges"):
        fit.SineRecord(raw_writer("cut.raw", vectors), 3)


def test_ramp_shift_reads_the_sign_of_the_delay():
    assert fit.ramp_shift(dict(LEVEL_FIT, ramps=ramps(1.2e-10))) == pytest.approx(1.2e-10, rel=1e-9)
    assert fit.ramp_shift(dict(LEVEL_FIT, ramps=ramps(-0.4e-10))) == pytest.approx(-0.4e-10, rel=1e-9)
    with pytest.raises(fit.MeasureError, match="both slopes"):
        fit.ramp_shift(dict(LEVEL_FIT, ramps=ramps(1.2e-10)[:1]))
