import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from measure import loop
from measure.raw import MeasureError
from test_cli import figures, measure

# two-pole loop gain A / ((1 + s/p1) (1 + s/p2)), crossover near 86.6 MHz
GAIN = 1000.0
POLE1 = 2 * np.pi * 100e3
POLE2 = 2 * np.pi * 150e6
BASE = 1e6
TONES = np.array([16, 30, 55, 100, 190, 360]) * BASE
START = 0.2e-6


def two_pole(frequencies, gain=GAIN, pole1=POLE1, pole2=POLE2):
    s = 2j * np.pi * np.asarray(frequencies)
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_crossover(gain, pole1, pole2):
    # |T| = 1 is a quadratic in w^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * np.pi), 180 - np.degrees(np.arctan(omega / pole1) + np.arctan(omega / pole2))


def split(frequencies, gain):
    # driver output impedance 1 kohm || 2 pF against a 3 kohm load
    s = 2j * np.pi * np.asarray(frequencies)
    ratio = 1e3 / (1 + s * 1e3 * 2e-12) / 3e3
    return gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio


def waveform(time, frequencies, phasors, level, drift):
    signal = level + drift * time
    for frequency, phasor in zip(frequencies, phasors):
        signal = signal + np.real(phasor * np.exp(2j * np.pi * frequency * time))
    return signal


def uneven_time(stop, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def synthetic(raw_writer, gain, pair=False):
    voltage_gain, current_gain = split(TONES, gain)
    phases = np.exp(1j * np.linspace(0.3, 5.1, len(TONES)))
    time = uneven_time(START + 1 / BASE, 1 / (100 * TONES.max()))

    def record(name, injected, ratio, names, level, drift):
        x = injected / (1 + ratio)
        y = -ratio * x
        vectors = {"time": time}
        for node, phasors in zip(names, (x, y)):
            signal = waveform(time, TONES, phasors, level, drift)
            if pair:
                vectors[node.format("p")], vectors[node.format("n")] = level + signal / 2, level - signal / 2
            else:
                vectors[node.format("")] = signal
        return raw_writer(name, vectors)

    record("voltage.raw", 1e-3 * phases, voltage_gain, ("v(x{})", "v(y{})"), 0.3, 2e3)
    record("current.raw", 1e-6 * phases, current_gain, ("vx{}#branch", "vy{}#branch"), 1e-5, -1.0)


def loop_args(tmp_path, *extra, tones=TONES, start=START):
    return ("loop", "voltage.raw", "current.raw", "--dir", tmp_path, "--vx", "x", "--vy", "y",
            "--ix", "i(vx)", "--iy", "i(vy)", "--base", BASE, "--start", start, "--tones", *tones, *extra)


def test_combination_removes_the_split():
    frequencies = np.geomspace(1e6, 1e9, 7)
    gain = two_pole(frequencies)
    voltage_gain, current_gain = split(frequencies, gain)
    assert np.abs(voltage_gain / gain - 1).min() > 0.05 and np.abs(current_gain / gain - 1).min() > 0.05
    assert np.allclose(loop.middlebrook(voltage_gain, current_gain), gain, rtol=1e-12)


def test_crossover_of_a_two_pole_loop():
    crossover, margin = exact_crossover(GAIN, POLE1, POLE2)
    found, found_margin = loop.crossover(TONES, two_pole(TONES))
    assert found == pytest.approx(crossover, rel=0.015)
    assert found_margin == pytest.approx(margin, abs=0.5)


def assert_loop(result, tones, poles, interpolated_within, exact_within):
    """The measured crossover and margin against the tones' interpolation and the exact two-pole loop."""
    interpolated = loop.crossover(tones, two_pole(tones, *poles))
    assert result["crossover_hz"] == pytest.approx(interpolated[0], rel=interpolated_within[0])
    assert result["phase_margin_deg"] == pytest.approx(interpolated[1], abs=interpolated_within[1])
    crossover, margin = exact_crossover(*poles)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=exact_within[0])
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=exact_within[1])


def test_synthetic_records(raw_writer, tmp_path):
    synthetic(raw_writer, two_pole(TONES))
    result = figures(measure(*loop_args(tmp_path, "--name", "")))
    assert_loop(result, TONES, (GAIN, POLE1, POLE2), (1e-3, 0.05), (0.015, 0.5))


def test_differential_pairs_and_names(raw_writer, tmp_path):
    synthetic(raw_writer, two_pole(TONES, pole2=2 * np.pi * 60e6), pair=True)
    result = figures(measure("loop", "voltage.raw", "current.raw", "--dir", tmp_path, "--vx", "xp", "xn",
                             "--vy", "yp", "yn", "--ix", "vxp#branch", "vxn#branch", "--iy", "i(vyp)", "i(vyn)",
                             "--base", BASE, "--start", START, "--tones", *TONES, "--prefix", "fast_"))
    assert set(result) == {"fast_loop_phase_margin_deg", "fast_loop_crossover_hz"}
    crossover, margin = exact_crossover(GAIN, POLE1, 2 * np.pi * 60e6)
    assert result["fast_loop_crossover_hz"] == pytest.approx(crossover, rel=0.015)
    assert result["fast_loop_phase_margin_deg"] == pytest.approx(margin, abs=1.0)


def deck_parameters():
    text = (CASES / "two_pole_loop.sp").read_text()
    units = {"m": 1e-3, "u": 1e-6, "p": 1e-12, "k": 1e3}
    found = {}
    for name, number, unit in re.findall(r"(\w+)=([\d.]+)([a-z]?)\b", text.split(".func")[0]):
        found[name] = float(number) * units.get(unit, 1.0)
    return found


@pytest.fixture(scope="module")
def two_pole_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_pole")
    shutil.copy(CASES / "two_pole_loop.sp", folder)
    result = subprocess.run(["ngspice", "-b", "two_pole_loop.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_two_pole_circuit(two_pole_run):
    # a 1 us window after 1 us of settling, tones as in the deck
    tones = np.array([3, 6, 11, 20, 38, 72]) * 1e6
    result = figures(measure("loop", "two_pole_v.raw", "two_pole_i.raw", "--dir", two_pole_run,
                             "--vx", "x_v", "--vy", "y_v", "--ix", "i(vsense_x)", "--iy", "i(vsense_y)",
                             "--base", 1e6, "--start", 1e-6, "--tones", *tones, "--name", ""))

    p = deck_parameters()
    load = 1 / (1 / p["r2"] + 1 / p["rl"])
    gain, pole1, pole2 = p["gm1"] * p["r1"] * p["gm2"] * load, 1 / (p["r1"] * p["c1"]), 1 / (load * p["c2"])
    # log-log interpolation between tones a factor of 2 apart costs about 1% of the crossover
    assert_loop(result, tones, (gain, pole1, pole2), (5e-3, 0.2), (0.02, 1.0))


def test_truncated_record(raw_writer, tmp_path):
    synthetic(raw_writer, two_pole(TONES))
    path = tmp_path / "voltage.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    result = measure(*loop_args(tmp_path))
    assert result.returncode == 1 and "truncated" in result.stderr and result.stdout == ""


def test_missing_vector(raw_writer, tmp_path):
    synthetic(raw_writer, two_pole(TONES))
    result = measure("loop", "voltage.raw", "current.raw", "--dir", tmp_path, "--vx", "x", "--vy", "nowhere",
                     "--ix", "i(vx)", "--iy", "i(vy)", "--base", BASE, "--start", START, "--tones", *TONES)
    assert result.returncode == 1 and "nowhere" in result.stderr and result.stdout == ""
    assert measure(*loop_args(tmp_path)[:2], "missing.raw", *loop_args(tmp_path)[3:]).returncode == 1


@pytest.mark.parametrize("tones, message", [
    (TONES[:3], "bracket"),
    (TONES[3:], "bracket"),
    (np.append(TONES[:-1], 360.5e6), "whole number"),
])
def test_tones_that_cannot_give_a_margin(raw_writer, tmp_path, tones, message):
    synthetic(raw_writer, two_pole(TONES))
    result = measure(*loop_args(tmp_path, tones=tones))
    assert result.returncode == 1 and message in result.stderr and result.stdout == ""


def test_window_past_the_record(raw_writer, tmp_path):
    synthetic(raw_writer, two_pole(TONES))
    result = measure(*loop_args(tmp_path, start=START + 0.1e-6))
    assert result.returncode == 1 and "outside the record" in result.stderr


def test_phasor_needs_whole_cycles():
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(MeasureError, match="at least 2 apart"):
        loop.tone_phasors(time, np.sin(2 * np.pi * 5e6 * time), [5e6, 6e6], 0, 1e6)
    values = 0.1 + 0.02 * np.cos(2 * np.pi * 7e6 * time - 0.4)
    assert loop.tone_phasors(time, values, [3e6, 7e6], 0, 1e6)[1] == pytest.approx(0.02 * np.exp(-0.4j), abs=1e-7)
