"""Fit the behavioural model's coefficients at one corner from simulations of the cell's blocks.

Needs SIGNOFF_HEADER and SIGNOFF_NETLIST (the corner's models and the cells, with the drawn core
extracted), so it runs inside a command bench or under `signoff sim`.
"""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import clocked  # noqa: E402
from measure.raw import MeasureError, read  # noqa: E402

VCM = 0.6
FULL_SCALE = 0.25
RSOURCE = 25.0
# spaced as a full-scale sine spends its time, so that a fit weighs the range as a record does
LEVELS = tuple(round(VCM + FULL_SCALE * np.sin(np.radians(angle)), 6) for angle in range(-90, 91, 30))
PEDESTAL_DEGREE = 3
DELAY_DEGREE = 2
RON_LEVELS = (0.35, 0.6, 0.85)
SETTLE = 4
STEP = 0.01
HOLD_STEP = 0.1
PROBE_CHARGE = 2e-15
# the gate node is boosted early in track, before a cycle's input moves at this share of the period
BOOSTED = 0.1
EDGE = 50e-12

FINE = {"name": "fine", "period": 25e-9, "speed": 0, "slope": 2 * np.pi * 61 / 128 / 25e-9 * FULL_SCALE}
FAST = {"name": "fast", "period": 6.25e-9, "speed": 1, "slope": None}


class Stimulus:
    """Piecewise-linear source of the p side; the n side mirrors it about the common mode."""

    def __init__(self, period):
        self.period = period
        self.points = [(0.0, VCM)]
        self.cycles = []

    @property
    def start(self):
        return len(self.cycles) * self.period

    def jump(self, at, value, edge=EDGE):
        self.points.append((at, self.points[-1][1]))
        self.points.append((at + edge, value))

    def level(self, value, kind="level", boost=None):
        # with boost, the input moves after the last read and before this track phase
        if boost is not None:
            self.jump(self.start - 0.03 * self.period, boost)
        # the step in track sets the settling of the switch; it comes after the boost has settled
        self.jump(self.start + BOOSTED * self.period, value - STEP)
        self.jump(self.start + 0.2 * self.period, value)
        self.cycles.append((kind, value, 0.0))

    def ramp(self, value, slope, before=5e-9, after=1e-9):
        edge = self.start + self.period / 2 + EDGE / 2
        self.jump(self.start + BOOSTED * self.period, value - slope * before)
        self.points.append((edge - before, value - slope * before))
        self.points.append((edge + after, value + slope * after))
        self.cycles.append(("ramp", value, slope))

    def hold_step(self, value, step):
        self.jump(self.start + BOOSTED * self.period, value)
        self.jump(self.start + 0.6 * self.period, value + step, edge=100e-12)
        self.cycles.append(("hold_step", value, step))

    def charge(self, value, charge, width):
        """A known charge pushed into outp and drawn from outn early in hold"""
        self.jump(self.start + BOOSTED * self.period, value)
        self.probe = (self.start + 0.6 * self.period, width, charge / width)
        self.cycles.append(("charge", value, charge))

    def probe_pwl(self):
        start, width, current = self.probe
        return (f"pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {current:.6e} {start + width:.6e} {current:.6e} "
                f"{start + width + EDGE:.6e} 0)")

    def pwl(self, mirror=False):
        times = [time for time, _ in self.points]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError("the stimulus goes back in time")
        words = [f"{time:.6e} {2 * VCM - value if mirror else value:.6f}" for time, value in self.points]
        lines = ["+ " + " ".join(words[k:k + 4]) for k in range(0, len(words), 4)]
        return "pwl(\n" + "\n".join(lines) + ")"


def stimulus(mode):
    """Levels and ramps, each measured with the input where it was when the gate node was
    boosted, and after a sample at either end of the range with the boost there or at the level,
    so that the step from the last sample and the move since the boost each vary apart from the
    input itself."""
    stim = Stimulus(mode["period"])
    for _ in range(SETTLE):
        stim.level(VCM, "settle")
    ends = (LEVELS[-1], LEVELS[0])
    slopes = (mode["slope"], -mode["slope"]) if mode["slope"] else ()
    for value in LEVELS:
        stim.level(value, "first")
        for slope in slopes:
            stim.level(value)
            stim.ramp(value, slope)
        stim.level(value)
        for end in ends:
            stim.level(end, "other")
            stim.level(value, "alternate")
            stim.level(end, "other")
            stim.level(value, "alternate", boost=value)
        for slope in slopes:
            for end in ends:
                stim.level(end, "other")
                stim.ramp(value, slope)
    stim.level(VCM, "steady")
    stim.hold_step(VCM, HOLD_STEP)
    stim.level(VCM, "steady")
    stim.hold_step(VCM, -HOLD_STEP)
    stim.level(VCM, "steady")
    stim.charge(VCM, PROBE_CHARGE, 0.2 * mode["period"])
    return stim


def deck(mode, stim, header, netlist):
    raw = f"fit_{mode['name']}.raw"
    return f"""model fit, {mode['name']} mode: dc levels with a step in track, ramps through the edge, steps in hold
.include {header}
.include {netlist}
.include {ROOT}/cells/peptrack.spice
.param period={mode['period']:.6e} speed={mode['speed']}

vdd vdd 0 pwl(0 0 1n {{vdd}})
vsp source_p 0 {stim.pwl()}
vsn source_n 0 {stim.pwl(mirror=True)}
.include {ROOT}/benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack
iprobe outn outp {stim.probe_pwl()}

.save v(clk) v(source_p) v(source_n) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.1n {stim.start:.6e} uic

.control
run
set filetype=binary
write {raw} v(clk) v(source_p) v(source_n) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
"""


def simulate(workdir, name, text):
    path = workdir / name
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {log}")
    return log


SIDES = (("source_p", "vinp", "outp", 1), ("source_n", "vinn", "outn", -1))
EARLY = 0.15


class Record:
    def __init__(self, path, mode, stim):
        self.plot = read(path)[0]
        self.time = self.plot.scale
        self.period = mode["period"]
        self.stim = stim
        self.edges = clocked.falling_edges(self.time, self.plot["clk"])
        if len(self.edges) < len(stim.cycles):
            raise MeasureError(f"{path}: {len(self.edges)} sampling edges for {len(stim.cycles)} cycles")
        for node in self.plot.names[1:]:
            if not np.all(np.isfinite(self.plot[node])):
                raise MeasureError(f"{path}: {node} is not a number somewhere in the record")

    def at(self, node, time):
        return float(np.interp(time, self.time, self.plot[node]))

    def cycles(self, kind):
        """(cycle, side's source, pin and output, side's level and slope) of every cycle of a kind"""
        for number, (found, value, slope) in enumerate(self.stim.cycles):
            if found == kind:
                for source, pin, output, sign in SIDES:
                    yield number, source, pin, output, VCM + sign * (value - VCM), sign * slope

    def sample(self, number, source, output, read=EARLY):
        edge = self.edges[number]
        return self.at(source, edge), self.at(output, edge + read * self.period)

    def boost_input(self, number, source):
        """The source when the gate node is boosted, early in the cycle's track phase"""
        return self.at(source, (number + BOOSTED / 2) * self.period)

    def lag(self, node, reference, start, stop):
        """Area between a node's settled value and its step response, over the step"""
        inside = (self.time >= start) & (self.time <= stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        values = np.interp(times, self.time, self.plot[node])
        final = self.at(node, stop)
        return np.trapezoid(final - values, times) - reference


def pooled(points, degree):
    levels, values = np.array(points).T
    if len(set(np.round(levels, 6))) <= degree:
        raise MeasureError(f"a degree {degree} fit needs more than {degree} levels")
    return np.polyfit(levels - VCM, values, degree)[::-1]


def solve(rows, values):
    rows = np.array(rows, dtype=float)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise MeasureError(f"{len(rows)} cycles do not set {rows.shape[1]} coefficients")
    return list(np.linalg.lstsq(rows, np.array(values), rcond=None)[0])


def pedestal_terms(level, moved, step):
    """p0 ... p3 x^3, d (b0 + b1 x + b2 x^2) and m times the step from the last sample"""
    x = level - VCM
    return [x ** k for k in range(PEDESTAL_DEGREE + 1)] + [moved, moved * x, moved * x * x, step]


def pedestal(found, level, moved, step):
    coefficients = list(found["pedestal"]) + list(found["boost"]) + [found["memory"]]
    return float(np.dot(pedestal_terms(level, moved, step), coefficients))


def polynomial(coefficients, level):
    return sum(c * (level - VCM) ** k for k, c in enumerate(coefficients))


def analyse(record, mode):
    period = record.period
    found = {}

    # drift from early in hold to the read instant
    drift = []
    for number, source, _, output, _, _ in record.cycles("level"):
        early = record.sample(number, source, output)[1]
        late = record.sample(number, source, output, clocked.HOLD)[1]
        drift.append((late - early) / ((clocked.HOLD - EARLY) * period))
    found["drift"] = float(np.mean(drift))

    # pedestal against the input at the edge (x) and its move since the gate node was boosted (d):
    # p(x) + d (b0 + b1 x + b2 x^2)
    rows, values = [], []
    for kind in ("first", "level", "alternate"):
        for number, source, _, output, _, _ in record.cycles(kind):
            source_value, early = record.sample(number, source, output)
            moved = source_value - record.boost_input(number, source)
            step = source_value - record.sample(number - 1, source, output)[0]
            rows.append(pedestal_terms(source_value, moved, step))
            values.append(early - source_value)
    coefficients = solve(rows, values)
    found["pedestal"], found["boost"], found["memory"] = coefficients[:-4], coefficients[-4:-1], coefficients[-1]

    # settling of the top plate to the step in track: area from the source to the pin and to the top
    window = min(7e-9, 0.25 * period)
    source_lag, switch_lag = [], []
    for number, source, pin, output, level, _ in record.cycles("level"):
        start = number * period + 0.2 * period
        step = record.at(source, start + window) - record.at(source, start - 0.05 * period)
        reference = record.lag(source, 0.0, start, start + window)
        pin_lag = record.lag(pin, reference, start, start + window) / step
        top_lag = record.lag(output, reference, start, start + window) / step
        source_lag.append((level, pin_lag))
        switch_lag.append((level, top_lag - pin_lag))
    found["source_lag"] = source_lag
    found["switch_lag"] = switch_lag

    # hold-mode feedthrough against the settled value at the same level
    feedthrough = []
    for number, source, _, output, level, step in record.cycles("hold_step"):
        _, stepped = record.sample(number, source, output, clocked.HOLD)
        _, settled = record.sample(number - 1, source, output, clocked.HOLD)
        feedthrough.append((stepped - settled) / step)
    found["feedthrough"] = float(np.mean(feedthrough))

    # held capacitance from the known charge: 1/Cp + 1/Cn = difference's move / charge
    moves = []
    for number, (kind, _, charge) in enumerate(record.stim.cycles):
        if kind == "charge":
            def difference(cycle):
                read = record.edges[cycle] + clocked.HOLD * period
                return record.at("outp", read) - record.at("outn", read)
            moves.append((difference(number) - difference(number - 1)) / charge)
    if len(moves) != 1 or not moves[0] > 0:
        raise MeasureError(f"the held nodes' move under a known charge reads {moves}")
    found["capacitance"] = 2 / moves[0]
    return found


def sampling_delay(record, found, lag):
    """Delay from clk's falling edge to the sample, from held values of ramps through the edge:
    delay(x) + d (c0 + c1 x + c2 x^2), with d the input's move since the gate node was boosted.

    A ramp of slope s is held at u + (delay - lag) s + pedestal(u, d), and the input's move after
    the sample reaches the held node through the feedthrough gain.
    """
    rows, values = [], []
    for number, source, _, output, level, slope in record.cycles("ramp"):
        edge = record.edges[number]
        source_value, early = record.sample(number, source, output)
        moved_after = record.at(source, edge + EARLY * record.period) - source_value
        moved = source_value - record.boost_input(number, source)
        step = source_value - record.sample(number - 1, source, output)[0]
        error = early - source_value - pedestal(found, source_value, moved, step)
        shift = (error - found["feedthrough"] * moved_after) / slope
        for _ in range(2):
            delay = shift + polynomial(lag, source_value)
            shift = (error - found["feedthrough"] * (moved_after - slope * delay)) / slope
        x = source_value - VCM
        rows.append([x ** k for k in range(DELAY_DEGREE + 1)] + [moved, moved * x, moved * x * x])
        values.append(shift + polynomial(lag, source_value))
    return solve(rows, values)


def fit(workdir, header, netlist, temperature, vdd, corner):
    from concurrent.futures import ThreadPoolExecutor

    stimuli = {mode["name"]: stimulus(mode) for mode in (FINE, FAST)}
    jobs = [(f"fit_{mode['name']}.sp", deck(mode, stimuli[mode["name"]], header, netlist)) for mode in (FINE, FAST)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        list(pool.map(lambda job: simulate(workdir, *job), jobs))

    record = Record(workdir / "fit_fine.raw", FINE, stimuli["fine"])
    fine = analyse(record, FINE)
    fast = analyse(Record(workdir / "fit_fast.raw", FAST, stimuli["fast"]), FAST)
    cfine, cfast = fine["capacitance"], fast["capacitance"]

    # on-resistance from the switch's settling at three inputs, exactly through them
    switch = [(level, lag) for level, lag in fine["switch_lag"] if round(level, 6) in RON_LEVELS]
    ron = pooled([(level, lag / cfine) for level, lag in switch], 2)
    cin = float(np.mean([lag for _, lag in fine["source_lag"]])) / RSOURCE - cfine
    lag = [RSOURCE * (cin + cfine) + ron[0] * cfine] + [c * cfine for c in ron[1:]]

    delay = sampling_delay(record, fine, lag)

    # the pedestal is read early in hold; the model applies it at the sample and drifts from there
    for found, mode in ((fine, FINE), (fast, FAST)):
        found["pedestal"][0] -= found["drift"] * (EARLY * mode["period"] - delay[0])

    params = {
        "corner": corner, "vdd": vdd, "temperature": temperature, "rsource": RSOURCE, "vcm": VCM,
        "cfine": cfine, "cfast": cfast, "cin": cin,
        "ron": list(ron), "delay": list(delay[:-3]), "delay_boost": list(delay[-3:]),
        "pedestal_fine": list(fine["pedestal"]), "pedestal_fast": list(fast["pedestal"]),
        "boost_fine": list(fine["boost"]), "boost_fast": list(fast["boost"]),
        "memory_fine": fine["memory"], "memory_fast": fast["memory"],
        "feedthrough_fine": fine["feedthrough"], "feedthrough_fast": fast["feedthrough"],
        "drift_fine": fine["drift"], "drift_fast": fast["drift"],
    }
    checks = {
        "fine_lag": fine["switch_lag"], "fast_lag": fast["switch_lag"],
        "fine_source_lag": fine["source_lag"], "fast_source_lag": fast["source_lag"],
    }
    return params, checks


def write(params, path):
    """JSON for the scripts and a macro of parameter overrides for the model's benches"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_suffix(".json").write_text(json.dumps(params, indent=1) + "\n")
    overrides = [f".vdd({params['vdd']:.6g})", f".temperature({params['temperature']:.6g})",
                 f".rsource({params['rsource']:.6g})", f".vcm({params['vcm']:.6g})"]
    for name in ("cfine", "cfast", "cin", "memory_fine", "memory_fast", "feedthrough_fine",
                 "feedthrough_fast", "drift_fine", "drift_fast"):
        overrides.append(f".{name}({params[name]:.9g})")
    for name in ("ron", "delay", "delay_boost", "pedestal_fine", "pedestal_fast", "boost_fine", "boost_fast"):
        for k, value in enumerate(params[name]):
            overrides.append(f".{name}{k}({value:.9g})")
    path.with_suffix(".svh").write_text(
        f"// generated by model/fit.py at {params['corner']}\n"
        f"`define PEPTRACK_FIT {', '.join(overrides)}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--out", help="parameter file, without suffix (default: DIR/peptrack_fit)")
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    params, checks = fit(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                         os.environ.get("SIGNOFF_CORNER", "unknown"))
    write(params, args.out or workdir / "peptrack_fit")
    (workdir / "fit_checks.json").write_text(json.dumps(checks, indent=1) + "\n")


if __name__ == "__main__":
    main()
