"""Loop gain and phase margin from Middlebrook's two injections, taken from transients.

The loop is broken at one point. Node y is the side driven by the loop's output
(the amplifier output, through its own output impedance) and node x the side
that feeds the rest of the loop (the feedback network and the amplifier input),
so that a signal at x comes back to y inverted by the loop gain T.

Voltage run: a source in series between y and x with its positive terminal on
x, so v(x) - v(y) is the injected sum of tones. Tv = -v_y / v_x.

Current run: the series source is replaced by two zero-volt sensing sources
around one break node, and a current is pushed into that node. i_y is the
current from the driver side into the break node, i_x the current from the
break node into the x side, both in the loop's direction, so i_x = i_y + i_z.
Ti = -i_y / i_x.

With Zs the driver's output impedance and Zl the impedance looking into x,
Tv = T (1 + Zs/Zl) + Zs/Zl and Ti = T (1 + Zl/Zs) + Zl/Zs, and
T = (Tv Ti - 1) / (Tv + Ti + 2) recovers T without either impedance.

For a differential loop both sides carry a break and a pair of injections in
antiphase, and each quantity is the difference of the two sides (the sum for
the common-mode loop).
"""

from dataclasses import dataclass

import numpy as np

from .raw import MeasureError

GRID_PER_CYCLE = 64
TONE_TOLERANCE = 1e-6


@dataclass
class Loop:
    frequencies: np.ndarray
    voltage_gain: np.ndarray
    current_gain: np.ndarray
    gain: np.ndarray
    crossover_hz: float
    phase_margin_deg: float


def harmonics(tones, base, cycles=1):
    """Bin of every tone in a window of `cycles` periods of `base`."""
    tones = np.asarray(tones, dtype=float)
    if base <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"a window of {cycles} cycles of {base} Hz is not usable")
    if len(tones) < 2:
        raise MeasureError(f"{len(tones)} tones cannot bracket a crossover")
    ratio = tones * cycles / base
    bins = np.rint(ratio).astype(int)
    off = np.abs(ratio - bins) > TONE_TOLERANCE * np.maximum(ratio, 1)
    if off.any():
        raise MeasureError(f"tone {tones[off][0]:g} Hz is not a whole number of cycles in "
                           f"{cycles} cycles of {base:g} Hz")
    # the Hann window spreads a tone into its two neighbouring bins
    ordered = np.sort(bins)
    if ordered[0] < 2 or (np.diff(ordered) < 2).any():
        raise MeasureError(f"tone bins {' '.join(map(str, ordered))} must be 2 or more and at least 2 apart")
    return bins


def tone_phasors(time, values, tones, start, base, cycles=1):
    """Complex amplitude of each tone in values(time) over the window from start.

    The record is interpolated onto a uniform grid first, because ngspice places
    its own time points. A Hann window keeps a slow drift of the held state out
    of the tone bins. Tones in one window share one scale, so their ratios are exact.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    bins = harmonics(tones, base, cycles)
    if len(time) < 2 or len(time) != len(values):
        raise MeasureError(f"a record of {len(time)} times and {len(values)} values is not usable")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("the record holds values that are not finite")
    if (np.diff(time) < 0).any():
        raise MeasureError("the record's time goes backwards")

    stop = start + cycles / base
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:g} s to {stop:g} s lies outside the record, "
                           f"which runs from {time[0]:g} s to {time[-1]:g} s")

    inside = np.count_nonzero((time >= start) & (time <= stop))
    points = max(GRID_PER_CYCLE * int(bins.max()), 2 * inside, 1024)
    points = 1 << int(np.ceil(np.log2(points)))
    grid = start + (stop - start) * np.arange(points) / points
    uniform = np.interp(grid, time, values)

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    phase = np.exp(-2j * np.pi * np.outer(bins, np.arange(points)) / points)
    return 4 / points * phase @ (window * uniform)


def ratio(numerator, denominator, what):
    denominator = np.asarray(denominator)
    if (denominator == 0).any():
        raise MeasureError(f"{what} is exactly zero at a tone")
    return -np.asarray(numerator) / denominator


def middlebrook(voltage_gain, current_gain):
    voltage_gain = np.asarray(voltage_gain, dtype=complex)
    current_gain = np.asarray(current_gain, dtype=complex)
    denominator = voltage_gain + current_gain + 2
    if (denominator == 0).any():
        raise MeasureError("Tv + Ti + 2 is zero at a tone")
    return (voltage_gain * current_gain - 1) / denominator


def crossover(frequencies, gain):
    """Crossover frequency and phase margin in degrees of the loop gain at the tones.

    log|T| and the unwrapped phase are interpolated against log f between the
    two tones that bracket |T| = 1. The phase is unwrapped from the lowest tone,
    whose angle is taken in (-180, 180] degrees.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    order = np.argsort(frequencies)
    frequencies, gain = frequencies[order], gain[order]
    if (gain == 0).any() or not np.isfinite(gain).all():
        raise MeasureError("the loop gain is zero or not finite at a tone")

    level = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    above = level >= 0
    changes = np.flatnonzero(above[:-1] != above[1:])
    magnitudes = " ".join(f"{value:.3g}" for value in np.abs(gain))
    if len(changes) != 1 or not above[changes[0]]:
        raise MeasureError(f"the tones do not bracket a single crossover: |T| = {magnitudes} "
                           f"at {' '.join(f'{value:.4g}' for value in frequencies)} Hz")

    k = changes[0]
    position = np.log(frequencies[k:k + 2])
    share = level[k] / (level[k] - level[k + 1])
    found = np.exp(position[0] + share * (position[1] - position[0]))
    angle = phase[k] + share * (phase[k + 1] - phase[k])
    return float(found), float(180 + np.degrees(angle))


def vector(plot, names, combine="difference"):
    """One vector of the plot, or the difference (or sum) of two."""
    found = [plot[alias(plot, name)] for name in names]
    if len(found) == 1:
        return found[0]
    if len(found) != 2:
        raise MeasureError(f"a quantity is one vector or a pair, not {len(found)}")
    return found[0] - found[1] if combine == "difference" else found[0] + found[1]


def alias(plot, name):
    # ngspice names a branch current i(vname) or vname#branch depending on how it was saved
    lower = name.lower()
    if lower in plot:
        return name
    if lower.startswith("i(") and lower.endswith(")") and f"{lower[2:-1]}#branch" in plot:
        return f"{lower[2:-1]}#branch"
    if lower.endswith("#branch") and f"i({lower[:-7]})" in plot:
        return f"i({lower[:-7]})"
    return name


def transient(plot):
    if plot.names[0] != "time":
        raise MeasureError(f"plot '{plot.name}' is not a transient")
    if np.iscomplexobj(plot.scale):
        raise MeasureError(f"plot '{plot.name}' has a complex scale")
    return plot.scale


def measure(voltage_plot, current_plot, x, y, current_x, current_y, tones, start, base, cycles=1,
            combine="difference"):
    """Loop gain at the tones from a voltage-injection and a current-injection run."""
    tones = np.asarray(tones, dtype=float)

    def phasors(plot, names):
        return tone_phasors(transient(plot), np.real(vector(plot, names, combine)), tones, start, base, cycles)

    voltage_gain = ratio(phasors(voltage_plot, y), phasors(voltage_plot, x), "v_x")
    current_gain = ratio(phasors(current_plot, current_y), phasors(current_plot, current_x), "i_x")
    gain = middlebrook(voltage_gain, current_gain)
    crossover_hz, phase_margin_deg = crossover(tones, gain)
    return Loop(tones, voltage_gain, current_gain, gain, crossover_hz, phase_margin_deg)
