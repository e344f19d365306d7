import numpy as np

from .raw import MeasureError


def fold(k, points):
    k %= points
    return points - k if k > points // 2 else k


def transform(samples):
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 4 or len(samples) % 2:
        raise MeasureError(f"a coherent FFT needs an even number of samples, not {len(samples)}")
    return np.fft.rfft(samples)


def decibels(reference, amplitude):
    if amplitude == 0:
        raise MeasureError("the component is exactly zero")
    return float(20 * np.log10(reference / amplitude))


def sfdr(samples, fundamental=None):
    magnitude = np.abs(transform(samples))
    half = len(magnitude) - 1
    if fundamental is None:
        fundamental = 1 + int(np.argmax(magnitude[1:]))
    if not 1 <= fundamental <= half:
        raise MeasureError(f"fundamental bin {fundamental} is outside 1..{half}")
    spurs = magnitude.copy()
    spurs[[0, fundamental]] = 0
    spur = int(np.argmax(spurs))
    return decibels(magnitude[fundamental], spurs[spur]), spur


def bin_amplitude(samples, k):
    spectrum = transform(samples)
    if not 1 <= k < len(spectrum):
        raise MeasureError(f"bin {k} is outside 1..{len(spectrum) - 1}")
    return float(2 * abs(spectrum[k]) / len(samples))


def ripple_bin(points, rate, frequency):
    exact = points * frequency / rate
    k = fold(round(exact), points)
    if abs(exact - round(exact)) > 1e-6 or k == 0:
        raise MeasureError(f"{frequency:g} Hz at {rate:g} S/s falls at bin {exact:.4f} of {points}, "
                           "not a whole nonzero bin")
    return k


def ripple_amplitude(samples, rate, frequency=10e6):
    return bin_amplitude(samples, ripple_bin(len(samples), rate, frequency))


def psr_db(samples, rate, amplitude=0.02, frequency=10e6):
    return decibels(amplitude, ripple_amplitude(samples, rate, frequency))


def psr_tone_db(samples, tone, rate, amplitude=0.02, frequency=10e6):
    points = len(samples)
    ripple = ripple_bin(points, rate, frequency)
    sidebands = {fold(tone + ripple, points), fold(tone - ripple, points)}
    if sidebands & {0, fold(tone, points)}:
        raise MeasureError(f"a sideband of bin {tone} and ripple bin {ripple} falls on DC or on the tone")
    return decibels(amplitude, max(bin_amplitude(samples, k) for k in sidebands))
