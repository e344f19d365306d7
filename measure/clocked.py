from dataclasses import dataclass

import numpy as np

from .raw import MeasureError

HOLD = 0.45
TRACK = 0.05


@dataclass
class Cycles:
    times: np.ndarray
    period: float
    inputs: np.ndarray
    held: np.ndarray


def crossings(time, signal, level, rising):
    """Interpolated times at which the signal crosses the level in the given direction."""
    above = signal > level
    k = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def middle(signal):
    return (signal.min() + signal.max()) / 2


def falling_edges(time, clock):
    return crossings(time, clock, middle(clock), rising=False)


def edges(plot, skip, points, clock="clk"):
    if plot.names[0] != "time":
        raise MeasureError(f"plot '{plot.name}' is not a transient")
    if skip < 0 or points < 1:
        raise MeasureError(f"cannot skip {skip} edges and take {points} samples")
    found = falling_edges(plot.scale, plot[clock])
    if len(found) < 2:
        raise MeasureError(f"{clock} has {len(found)} falling edges, the period needs two")
    period = float(np.median(np.diff(found)))

    times = found[skip:skip + points]
    if len(times) < points:
        raise MeasureError(f"{points} samples after {skip} skipped need {skip + points} falling edges "
                           f"of {clock}, the record has {len(found)}")
    return times, period


def sample(plot, skip, points, clock="clk", inputs=("vinp", "vinn"), outputs=("outp", "outn"), read=HOLD):
    if not 0 < read < 0.5:
        raise MeasureError(f"a held value is read in hold, between 0 and 0.5 of the period, not at {read}")
    times, period = edges(plot, skip, points, clock)
    if times[-1] + read * period > plot.scale[-1]:
        raise MeasureError("the record ends before the last held value")

    def difference(pair, at):
        return np.interp(at, plot.scale, plot[pair[0]] - plot[pair[1]])

    return Cycles(times, period, difference(inputs, times), difference(outputs, times + read * period))


def held_each(plot, cycles, nodes, read=HOLD):
    """Each node's own held values, read at the instants of sample's cycles."""
    return [np.interp(cycles.times + read * cycles.period, plot.scale, plot[node]) for node in nodes]


def gate_source(plot, skip, points, gate, source, clock="clk"):
    """Source voltage and gate-source voltage of a switch late in each track phase."""
    times, period = edges(plot, skip, points, clock)
    late = times - TRACK * period
    if late[0] < plot.scale[0]:
        raise MeasureError("the record starts after the first track phase")
    sources = np.interp(late, plot.scale, plot[source])
    return sources, np.interp(late, plot.scale, plot[gate]) - sources


def held_error(cycles):
    return float(np.max(np.abs(cycles.held - cycles.inputs)))


def pedestal(cycles):
    return float(np.mean(cycles.held - cycles.inputs))


def line_fit(cycles):
    if np.ptp(cycles.inputs) == 0:
        raise MeasureError("a gain fit needs at least two input levels")
    gain, offset = np.polyfit(cycles.inputs, cycles.held, 1)
    return float(gain), float(offset)


def feedthrough(static, moving, moved):
    """Held value's change against the input's change in hold, from two records that sample the same inputs.

    moved holds the moving record's input at the read instant.
    """
    if len(static.held) != len(moving.held):
        raise MeasureError(f"the records give {len(static.held)} and {len(moving.held)} held values")
    if np.max(np.abs(static.inputs - moving.inputs)) > 1e-3:
        raise MeasureError("the two records sample different inputs")
    step = float(np.mean(moved - moving.inputs))
    if abs(step) < 1e-3:
        raise MeasureError("the input does not move in hold")
    return float(np.mean(moving.held - static.held)) / step
