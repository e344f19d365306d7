import numpy as np
import pytest

from measure.raw import MeasureError
from measure.spectrum import bin_amplitude, psr_db, psr_tone_db, ripple_amplitude, sfdr

POINTS = 128
n = np.arange(POINTS)


def tone(k, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * n / POINTS + phase)


def test_third_harmonic():
    samples = 0.1 + tone(61, 0.5) + tone(3 * 61, 0.5 * 10 ** (-70 / 20), 1.1)
    dbc, spur = sfdr(samples, 61)
    assert dbc == pytest.approx(70, abs=0.01)
    assert spur == 55


@pytest.mark.parametrize("larger, smaller", [(10, 55), (63, 55), (55, 10)])
def test_largest_spur_wins(larger, smaller):
    samples = tone(61, 0.5) + tone(larger, 0.5 * 10 ** (-65 / 20)) + tone(smaller, 0.5 * 10 ** (-70 / 20))
    dbc, spur = sfdr(samples)
    assert dbc == pytest.approx(65, abs=0.01)
    assert spur == larger


def test_bin_amplitude():
    assert bin_amplitude(tone(61, 0.5) + tone(32, 0.25, 2.0), 32) == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("rate, ripple", [(40e6, 32), (160e6, 8)])
def test_psr(rate, ripple):
    samples = 0.5 + tone(ripple, 0.2e-3, 0.7)
    assert psr_db(samples, rate, 0.02, 10e6) == pytest.approx(40, abs=1e-9)


@pytest.mark.parametrize("rate, ripple", [(40e6, 32), (160e6, 8)])
def test_ripple_amplitude(rate, ripple):
    samples = 0.35 + tone(ripple, 0.8e-3, 2.1) + tone(ripple + 3, 5e-3)
    assert ripple_amplitude(samples, rate, 10e6) == pytest.approx(0.8e-3, rel=1e-9)


def test_psr_refuses_fractional_bin():
    with pytest.raises(MeasureError, match="not a whole"):
        psr_db(np.ones(POINTS), 40e6, 0.02, 10.1e6)


@pytest.mark.parametrize("upper, lower", [(0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3)])
def test_psr_tone(upper, lower):
    # 57 + 8 folds to 63, 57 - 8 is 49
    samples = tone(57, 0.5) + tone(63, upper, 0.4) + tone(49, lower, 1.9)
    assert psr_tone_db(samples, 57, 160e6, 0.02, 10e6) == pytest.approx(40, abs=1e-9)
