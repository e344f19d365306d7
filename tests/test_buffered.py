import numpy as np
import pytest

from measure import buffered
from measure.__main__ import main
from measure.raw import MeasureError, read

PERIOD = 10e-9
EDGE = 50e-12
VDD = 1.2


def clock(time, stop=None):
    """High in the first half of each period, low after stop."""
    phase = np.mod(time, PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    level = VDD * (rising - falling)
    if stop is not None:
        level[time >= stop] = 0
    return level


def falling_edges(count):
    return PERIOD / 2 + EDGE / 2 + PERIOD * np.arange(count)


def rising_edges(count):
    return PERIOD + EDGE / 2 + PERIOD * np.arange(count)


@pytest.fixture
def record(raw_writer):
    def build(name, vectors):
        path = raw_writer(name, {"time": vectors.pop("time"), **{f"v({key})": value for key, value in vectors.items()}})
        return read(path)[0]
    return build


def test_common_mode_read_at_the_end_of_hold(record):
    time = np.arange(0, 40 * PERIOD, 0.02e-9)
    target = 0.455 * VDD
    # the resets act 0.3 ns after the clock rises, as after the gap
    track = (np.mod(time, PERIOD) > 0.3e-9) & (np.mod(time, PERIOD) < PERIOD / 2)
    # off by 0.1 V decaying over 50 ns in hold, exactly on target in track
    offset = np.where(track, 0, 0.1 * np.exp(-time / 50e-9))
    plot = record("cm.raw", {"time": time, "clk": clock(time), "outp": target + offset + 0.2, "outn": target + offset - 0.2})
    settled = buffered.common_mode_settle(plot, 1e-9, target, 0.02)
    ends = rising_edges(40)
    expected = ends[ends > 50e-9 * np.log(5)][0] - 1e-9
    assert settled == pytest.approx(expected, abs=0.05e-9)


def test_common_mode_that_never_settles_fails(record):
    time = np.arange(0, 20 * PERIOD, 0.05e-9)
    plot = record("cm.raw", {"time": time, "clk": clock(time), "outp": 0.7 + 0 * time, "outn": 0.6 + 0 * time})
    with pytest.raises(MeasureError, match="still"):
        buffered.common_mode_settle(plot, 1e-9, 0.455 * VDD, 0.02)


def hold_record(record, levels, tau, final, overshoot=0.0):
    """Differential output that starts each hold at zero and moves to its level with time constant tau."""
    stop = falling_edges(len(levels))[-1] + PERIOD / 4
    time = np.arange(0, stop + final, 0.01e-9)
    starts = falling_edges(len(levels))
    difference = np.zeros_like(time)
    for start, level in zip(starts, levels):
        inside = time >= start
        # the hold lasts past the clock's rising edge, until the phases change
        if start != starts[-1]:
            inside &= time < start + PERIOD / 2 + 0.3e-9
        since = time[inside] - start
        shape = 1 - np.exp(-since / tau) * (np.cos(np.pi * since / tau / 4) if overshoot else 1)
        difference[inside] = level * shape
    return record("settle.raw", {"time": time, "clk": clock(time, stop), "outp": 0.6 + difference / 2,
                                 "outn": 0.6 - difference / 2}), starts


def test_settling_error_against_the_long_hold(record):
    tau = 0.5e-9
    plot, starts = hold_record(record, [0.5, -0.5] * 4 + [0.5], tau, 40e-9)
    error, overshoot, final = buffered.settling(plot, float(plot.scale[-1]))
    ends = rising_edges(len(starts))
    expected = -0.5 * np.exp(-(ends[-3] - starts[-3]) / tau)
    assert final == pytest.approx(0.5, abs=1e-9)
    assert error == pytest.approx(expected, rel=0.02)
    assert overshoot == pytest.approx(0, abs=1e-9)


def test_settling_sign_follows_the_level(record):
    plot, _ = hold_record(record, [-0.5, 0.5] * 4 + [-0.5], 0.5e-9, 40e-9)
    error, _, final = buffered.settling(plot, float(plot.scale[-1]))
    assert final == pytest.approx(-0.5, abs=1e-9) and error > 0


def test_overshoot(record):
    tau = 2e-9
    plot, _ = hold_record(record, [0.5, -0.5] * 2 + [0.5], tau, 60e-9, overshoot=1)
    since = np.linspace(0, 60e-9, 600001)
    peak = np.max(-np.exp(-since / tau) * np.cos(np.pi * since / tau / 4))
    _, overshoot, _ = buffered.settling(plot, float(plot.scale[-1]))
    assert overshoot == pytest.approx(peak, rel=0.01)
    assert peak > 0.01


def test_settling_needs_a_stopped_clock(record):
    time = np.arange(0, 10 * PERIOD, 0.02e-9)
    difference = 0.5 * np.sign(np.sin(np.pi * (time - PERIOD / 2) / PERIOD))
    plot = record("running.raw", {"time": time, "clk": clock(time), "outp": 0.6 + difference / 2,
                                  "outn": 0.6 - difference / 2})
    with pytest.raises(MeasureError, match="does not stop"):
        buffered.settling(plot, float(plot.scale[-1]))


@pytest.mark.parametrize("p_off, n_off, worst", [(0.030, -0.010, 0.030), (0.010, -0.045, 0.045)])
def test_reset_error_worst_side(record, p_off, n_off, worst):
    time = np.arange(0, 12 * PERIOD, 0.02e-9)
    reference = 0.546 + 0 * time
    plot = record("reset.raw", {"time": time, "clk": clock(time), "outp": reference + p_off,
                                "outn": reference + n_off, "xdut.vcmo": reference})
    assert buffered.reset_error(plot, 2, "xdut.vcmo") == pytest.approx(worst, abs=1e-9)


def test_turn_on_time(record):
    time = np.arange(0, 8 * PERIOD, 0.002e-9)
    delay, tau = 0.2e-9, 0.1e-9
    phase = np.zeros_like(time)
    gate = np.zeros_like(time)
    for start in falling_edges(8):
        rise = start + delay
        inside = (time >= rise) & (time < start + PERIOD / 2 + 0.2e-9)
        phase[inside] = VDD
        gate[inside] = 0.5 + 1.0 * (1 - np.exp(-(time[inside] - rise) / tau))
    source = 0.5 + 0 * time
    plot = record("turn.raw", {"time": time, "clk": clock(time), "phi2": phase, "gate": gate, "out": source})
    assert buffered.turn_on(plot, 1, "phi2", "gate", "out") == pytest.approx(tau * np.log(10), rel=0.02)


def test_cli_cm_and_missing_vector(record, tmp_path, capsys):
    time = np.arange(0, 30 * PERIOD, 0.02e-9)
    target = 0.455 * VDD
    record("fast.raw", {"time": time, "clk": clock(time), "outp": target + 0.2 + 0 * time,
                        "outn": target - 0.2 + 0 * time, "vdd": VDD + 0 * time})
    assert main(["cm", "fast.raw", "--names", "fast", "--dir", str(tmp_path)]) == 0
    # in the band from the first hold, which ends 9.025 ns after the start
    assert "cm_settle_ns = 9.025" in capsys.readouterr().out
    record("bare.raw", {"time": time, "clk": clock(time), "outp": target + 0 * time, "outn": target + 0 * time})
    assert main(["cm", "bare.raw", "--names", "bare", "--dir", str(tmp_path)]) == 1
    assert "no vector vdd" in capsys.readouterr().err
