import numpy as np
import pytest

from conftest import PERIOD
from measure.clocked import held_error, line_fit, pedestal, sample
from measure.raw import MeasureError, read


def test_sampler_edges_and_values(clocked_raw):
    held = np.linspace(-0.4, 0.4, 8)
    path, edges = clocked_raw(lambda time: 1e7 * time, held)
    cycles = sample(read(path)[0], skip=2, points=5)
    assert cycles.period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(cycles.times, edges[2:7], rtol=0, atol=1e-15)
    assert np.allclose(cycles.inputs, 1e7 * edges[2:7], rtol=0, atol=1e-12)
    assert np.allclose(cycles.held, held[2:7], rtol=0, atol=1e-12)


@pytest.mark.parametrize("errors, worst", [([4e-3, 1e-3, -2e-3, 0.5e-3], 4e-3), ([1e-3, -2e-3, 0.5e-3, -6e-3], 6e-3)])
def test_held_error_worst(clocked_raw, errors, worst):
    inputs = np.array([0.3, -0.1, 0.2, 0.0])
    path, _ = clocked_raw(inputs, inputs + errors)
    assert held_error(sample(read(path)[0], 0, 4)) == pytest.approx(worst, abs=1e-12)


def test_pedestal_sign(clocked_raw):
    inputs = np.array([0.5, 0.0, -0.5, 0.25])
    path, _ = clocked_raw(inputs, inputs - 1.5e-3)
    assert pedestal(sample(read(path)[0], 0, 4)) == pytest.approx(-1.5e-3, abs=1e-12)


def test_gain_and_offset(clocked_raw):
    inputs = np.array([0.5, 0.0, -0.5] * 3)
    path, _ = clocked_raw(inputs, 0.98 * inputs + 2e-3)
    gain, offset = line_fit(sample(read(path)[0], 1, 8))
    assert gain == pytest.approx(0.98, abs=1e-9)
    assert offset == pytest.approx(2e-3, abs=1e-12)


def test_too_few_edges(clocked_raw):
    path, _ = clocked_raw(np.zeros(8), np.zeros(8))
    assert len(sample(read(path)[0], 2, 6).held) == 6
    with pytest.raises(MeasureError, match="need 9 falling edges"):
        sample(read(path)[0], 2, 7)


def test_missing_clock(raw_writer):
    time = np.linspace(0, 1e-6, 101)
    path = raw_writer("noclock.raw", {"time": time, "v(vinp)": time, "v(vinn)": time, "v(outp)": time, "v(outn)": time})
    with pytest.raises(MeasureError, match="clk"):
        sample(read(path)[0], 0, 1)


def gate_record(raw_writer, name, gate_p, gate_n):
    # sources step at each falling edge; gates sit above them by the given VGS in each track phase
    time = np.arange(0, 4 * PERIOD, 0.05e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    cycle = np.floor(time / PERIOD).astype(int)
    sources = np.array([0.35, 0.6, 0.85, 0.85])[cycle]
    return raw_writer(name, {"time": time, "v(clk)": clock, "v(vinp)": sources, "v(vinn)": 1.2 - sources,
                             "v(gp)": sources + np.array(gate_p)[cycle], "v(gn)": 1.2 - sources + np.array(gate_n)[cycle]})


@pytest.mark.parametrize("gate_p, gate_n, spread", [([1.05, 1.03, 1.01, 1.01], [1.02, 1.02, 1.02, 1.02], 40),
                                                    ([1.02, 1.02, 1.02, 1.02], [1.01, 1.03, 1.08, 1.08], 70)])
def test_vgs_spread_over_both_switches(raw_writer, tmp_path, gate_p, gate_n, spread):
    from test_cli import figures, measure
    gate_record(raw_writer, "gates.raw", gate_p, gate_n)
    result = figures(measure("vgs", "gates.raw", "--points", 3, "--gates", "gp", "gn", "--dir", tmp_path))
    assert result["vgs_spread_mv"] == pytest.approx(spread, abs=1e-6)
    assert result["vgs_085_v"] == pytest.approx(gate_p[2], abs=1e-9)
    assert result["vgs_035_v"] == pytest.approx(gate_p[0], abs=1e-9)


def test_vgs_level_out_of_range(raw_writer, tmp_path):
    from test_cli import measure
    gate_record(raw_writer, "gates.raw", [1.0] * 4, [1.0] * 4)
    result = measure("vgs", "gates.raw", "--points", 3, "--gates", "gp", "gn", "--levels", "0.2", "--dir", tmp_path)
    assert result.returncode == 1 and "0.2" in result.stderr


def test_read_instant(clocked_raw):
    # the synthetic held value settles from 0.2 of the period on, so a read at 0.1 sees the track ramp
    inputs = np.array([0.5, 0.0, -0.5, 0.25])
    held = inputs + 1e-3
    path, edges = clocked_raw(inputs, held)
    late = sample(read(path)[0], 0, 4, read=0.45)
    assert np.allclose(late.held, held, rtol=0, atol=1e-12)
    early = sample(read(path)[0], 0, 4, read=0.3)
    assert np.allclose(early.held, held, rtol=0, atol=1e-12)
    assert not np.allclose(sample(read(path)[0], 0, 4, read=0.1).held, held, rtol=0, atol=1e-4)


@pytest.mark.parametrize("instant", [0.0, 0.5, 0.7])
def test_read_outside_hold(clocked_raw, instant):
    path, _ = clocked_raw(np.zeros(4), np.zeros(4))
    with pytest.raises(MeasureError, match="in hold"):
        sample(read(path)[0], 0, 4, read=instant)


def test_vgs_one_switch(raw_writer, tmp_path):
    from test_cli import figures, measure
    gate_record(raw_writer, "gates.raw", [1.02, 1.02, 1.02, 1.02], [1.01, 1.03, 1.08, 1.08])
    result = figures(measure("vgs", "gates.raw", "--points", 3, "--gates", "gn", "--sources", "vinn",
                             "--levels", "0.35", "0.6", "0.85", "--dir", tmp_path))
    # vinn runs 0.85, 0.6, 0.35 while vinp runs the other way
    assert result["vgs_spread_mv"] == pytest.approx(70, abs=1e-6)
    assert result["vgs_035_v"] == pytest.approx(1.08, abs=1e-9)
    assert result["vgs_085_v"] == pytest.approx(1.01, abs=1e-9)


def test_vgs_sources_must_pair(raw_writer, tmp_path):
    from test_cli import measure
    gate_record(raw_writer, "gates.raw", [1.0] * 4, [1.0] * 4)
    result = measure("vgs", "gates.raw", "--points", 3, "--gates", "gp", "gn", "--sources", "vinp", "--dir", tmp_path)
    assert result.returncode == 1 and "2 gates" in result.stderr
