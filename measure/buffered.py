import numpy as np

from .clocked import crossings, middle
from .raw import MeasureError


def clock_edges(plot, clock="clk"):
    """Falling edges of the clock (samples taken) and the rising edges that end each hold."""
    if plot.names[0] != "time":
        raise MeasureError(f"plot '{plot.name}' is not a transient")
    signal = plot[clock]
    falling = crossings(plot.scale, signal, middle(signal), rising=False)
    rising = crossings(plot.scale, signal, middle(signal), rising=True)
    if len(falling) < 1:
        raise MeasureError(f"{clock} never falls")
    ends = [rising[rising > edge][0] if (rising > edge).any() else np.nan for edge in falling]
    return falling, np.array(ends)


def at(plot, name, times):
    return np.interp(times, plot.scale, plot[name])


def hold_common_mode(plot, clock="clk", outputs=("outp", "outn")):
    """Output common mode at the end of each hold that ends within the record."""
    _, ends = clock_edges(plot, clock)
    ends = ends[np.isfinite(ends)]
    if len(ends) < 2:
        raise MeasureError("the record holds fewer than two whole holds")
    return ends, (at(plot, outputs[0], ends) + at(plot, outputs[1], ends)) / 2


def common_mode_settle(plot, start, target, tolerance, clock="clk", outputs=("outp", "outn")):
    """Time from start until the common mode read at the end of each hold stays within tolerance of target."""
    ends, common = hold_common_mode(plot, clock, outputs)
    outside = np.flatnonzero(np.abs(common - target) > tolerance)
    if len(outside) and outside[-1] >= len(common) - 2:
        raise MeasureError(f"the common mode is still {common[-1] - target:+.4f} V off its target "
                           f"at the end of the record")
    first = outside[-1] + 1 if len(outside) else 0
    return max(0.0, float(ends[first] - start))


def differential(plot, outputs, times):
    return at(plot, outputs[0], times) - at(plot, outputs[1], times)


def settling(plot, final_time, clock="clk", outputs=("outp", "outn")):
    """Settling of the last normal hold against the same sample held long.

    The input alternates between two levels from sample to sample, and the clock stops in the
    hold of the last sample, which is read at final_time. The sample two before it took the same
    level, and its value at the end of its hold is compared. Gives the error, the overshoot of the
    long hold in percent of its step, and the settled value.
    """
    falling, ends = clock_edges(plot, clock)
    falling = falling[falling < final_time]
    if len(falling) < 3:
        raise MeasureError("the settling record needs three samples before the long hold")
    if final_time > plot.scale[-1]:
        raise MeasureError("the record ends before the long hold is read")
    last, same = falling[-1], len(falling) - 3
    period = float(np.median(np.diff(falling)))
    if not np.isfinite(ends[same]) or ends[same] > last:
        raise MeasureError("the compared hold does not end before the long hold starts")
    if final_time - last < 1.5 * period or (np.isfinite(ends[len(falling) - 1]) and ends[len(falling) - 1] < final_time):
        raise MeasureError("the clock does not stop in the last hold")

    final = float(differential(plot, outputs, [final_time])[0])
    error = float(differential(plot, outputs, [ends[same]])[0]) - final

    inside = (plot.scale >= last) & (plot.scale <= final_time)
    trace = plot[outputs[0]][inside] - plot[outputs[1]][inside]
    start = trace[0]
    if abs(final - start) < 1e-3:
        raise MeasureError("the output does not step in the long hold")
    sign = np.sign(final - start)
    overshoot = max(0.0, float(np.max(sign * (trace - final)))) / abs(final - start)
    return error, overshoot, final


def reset_error(plot, skip, reference, clock="clk", outputs=("outp", "outn")):
    """Largest distance of either output from the reference at the end of track (the clock's falling edge)."""
    falling, _ = clock_edges(plot, clock)
    falling = falling[skip:]
    if len(falling) < 1:
        raise MeasureError(f"no end of track after {skip} skipped")
    level = at(plot, reference, falling)
    return float(max(np.max(np.abs(at(plot, name, falling) - level)) for name in outputs))


def turn_on(plot, skip, phase, gate, source, clock="clk"):
    """Longest time from the phase's rise through its middle to 90% of the switch's VGS at the end of that hold."""
    falling, ends = clock_edges(plot, clock)
    rises = crossings(plot.scale, plot[phase], middle(plot[phase]), rising=True)
    vgs = plot[gate] - plot[source]
    found = []
    for edge, end in list(zip(falling, ends))[skip:]:
        if not np.isfinite(end):
            continue
        start = rises[(rises > edge) & (rises < end)]
        if len(start) != 1:
            raise MeasureError(f"{phase} rises {len(start)} times in the hold after {edge * 1e9:.3f} ns")
        target = 0.9 * float(np.interp(end, plot.scale, vgs))
        window = (plot.scale > start[0]) & (plot.scale < end)
        reached = crossings(plot.scale[window], vgs[window], target, rising=True)
        if len(reached) == 0:
            raise MeasureError(f"the switch's VGS never reaches 90% of its final value in the hold "
                               f"after {edge * 1e9:.3f} ns")
        found.append(reached[0] - start[0])
    if not found:
        raise MeasureError(f"no whole hold after {skip} skipped")
    return float(max(found))
