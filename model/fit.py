"""Fit the behavioural model's coefficients at one corner from simulations of the whole cell.

Needs SIGNOFF_HEADER and SIGNOFF_NETLIST (the corner's models and the cells, with the drawn core
extracted), so it runs inside a command bench or under `signoff sim`.
"""
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
RON_LEVELS = (0.35, 0.6, 0.85)
SETTLE = 4
STEP = 0.01
HOLD_STEP = 0.1
PROBE_CHARGE = 2e-15
# the input steps in track after the gate node is boosted, early in the phase
BOOSTED = 0.1
EDGE = 50e-12
EARLY = 0.15

# short coherent records of full-scale sines, one tone well below and one well above half of the
# row's 19.06 MHz, so that terms that follow the input's slope separate from those that do not
SINE_POINTS = 32
SINE_BINS = (3, 13)

FINE = {"name": "fine", "period": 25e-9, "speed": 0}
FAST = {"name": "fast", "period": 6.25e-9, "speed": 1}

# coefficients of the nonlinear fit: pedestal p(x), the move since the boost d (b0 + b1 x + b2 x^2),
# the step from the last sample m, and the sampling shift (delay less lag) against the slope s,
# q(x) + d (c0 + c1 x + c2 x^2)
TERMS = ("p0", "p1", "p2", "p3", "b0", "b1", "b2", "m", "q0", "q1", "q2", "c0", "c1", "c2")
# with sines, the move since the boost and the step from the last sample are each a mix of the input and
# its slope, so that their linear terms trade against the delay that the known drift and feedthrough are
# taken over; that delay comes from ramps through the edge at the common mode
RAMP_SLOPE = 2 * np.pi * 61 / 128 / FINE["period"] * FULL_SCALE
RAMP_BEFORE = 5e-9
RAMP_AFTER = 1e-9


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

    def level(self, value, kind="level"):
        # the step in track sets the settling of the switch; it comes after the boost has settled
        self.jump(self.start + BOOSTED * self.period, value - STEP)
        self.jump(self.start + 0.2 * self.period, value)
        self.cycles.append((kind, value, 0.0))

    def ramp(self, slope):
        """Through the common mode at the sampling edge, after a track phase that started there"""
        edge = self.start + self.period / 2 + EDGE / 2
        self.jump(self.start + BOOSTED * self.period, VCM - slope * RAMP_BEFORE)
        self.points.append((edge - RAMP_BEFORE, VCM - slope * RAMP_BEFORE))
        self.points.append((edge + RAMP_AFTER, VCM + slope * RAMP_AFTER))
        self.cycles.append(("ramp", VCM, slope))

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
    """Settling at three inputs, steps in hold and a known charge; in fast mode also the levels,
    each after a cycle at the mirrored level, as in a record near Nyquist"""
    stim = Stimulus(mode["period"])
    for _ in range(SETTLE):
        stim.level(VCM, "settle")
    levels = LEVELS if mode is FAST else RON_LEVELS
    for value in levels:
        stim.level(2 * VCM - value, "mirror")
        stim.level(value)
    if mode is FINE:
        for slope in (RAMP_SLOPE, -RAMP_SLOPE):
            stim.level(VCM, "steady")
            stim.ramp(slope)
    stim.level(VCM, "steady")
    stim.hold_step(VCM, HOLD_STEP)
    stim.level(VCM, "steady")
    stim.hold_step(VCM, -HOLD_STEP)
    stim.level(VCM, "steady")
    stim.charge(VCM, PROBE_CHARGE, 0.2 * mode["period"])
    return stim


def cells(header, netlist):
    return f".include {header}\n.include {netlist}\n.include {ROOT}/cells/peptrack.spice"


def level_deck(mode, stim, header, netlist):
    raw = f"fit_{mode['name']}.raw"
    return f"""model fit, {mode['name']} mode: levels with a step in track, steps in hold and a known charge
{cells(header, netlist)}
.param period={mode['period']:.6e} speed={mode['speed']}

vdd vdd 0 pwl(0 0 1n {{vdd}})
vsp source_p 0 {stim.pwl()}
vsn source_n 0 {stim.pwl(mirror=True)}
.include {ROOT}/benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack
iprobe outn outp {stim.probe_pwl()}

.save v(clk) v(source_p) v(source_n) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {stim.start:.6e} uic

.control
run
set filetype=binary
write {raw} v(clk) v(source_p) v(source_n) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
"""


def sine_deck(bin_, header, netlist):
    period = FINE["period"]
    return f"""model fit, fine mode: full-scale sine at bin {bin_} of {SINE_POINTS}
{cells(header, netlist)}
.param period={period:.6e} speed=0
.param tone={{{bin_}/{SINE_POINTS}/period}}

vdd vdd 0 pwl(0 0 1n {{vdd}})
vsp source_p 0 sin({VCM} {FULL_SCALE} {{tone}})
vsn source_n 0 sin({VCM} {-FULL_SCALE} {{tone}})
.include {ROOT}/benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

.save v(clk) v(outp) v(outn)
.tran 0.5n {{{SETTLE + SINE_POINTS}*period}} uic

.control
run
set filetype=binary
write sine_{bin_}.raw v(clk) v(outp) v(outn)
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


class Record:
    def __init__(self, path, period, cycles):
        self.plot = read(path)[0]
        self.time = self.plot.scale
        self.period = period
        self.edges = clocked.falling_edges(self.time, self.plot["clk"])
        if len(self.edges) < cycles:
            raise MeasureError(f"{path}: {len(self.edges)} sampling edges for {cycles} cycles")
        for node in self.plot.names[1:]:
            if not np.all(np.isfinite(self.plot[node])):
                raise MeasureError(f"{path}: {node} is not a number somewhere in the record")

    def at(self, node, time):
        return float(np.interp(time, self.time, self.plot[node]))


class LevelRecord(Record):
    def __init__(self, path, mode, stim):
        super().__init__(path, mode["period"], len(stim.cycles))
        self.stim = stim

    def cycles(self, kind):
        """(cycle, side's source, pin and output, side's level) of every cycle of a kind"""
        for number, (found, value, _) in enumerate(self.stim.cycles):
            if found == kind:
                for source, pin, output, sign in SIDES:
                    yield number, source, pin, output, VCM + sign * (value - VCM)

    def sample(self, number, source, output, read=EARLY):
        edge = self.edges[number]
        return self.at(source, edge), self.at(output, edge + read * self.period)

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


def polynomial(coefficients, level):
    return sum(c * (level - VCM) ** k for k, c in enumerate(coefficients))


def analyse_levels(record, mode):
    period = record.period
    found = {}

    # drift from early in hold to the read instant
    drift = []
    for number, source, _, output, _ in record.cycles("level"):
        early = record.sample(number, source, output)[1]
        late = record.sample(number, source, output, clocked.HOLD)[1]
        drift.append((late - early) / ((clocked.HOLD - EARLY) * period))
    found["drift"] = float(np.mean(drift))

    # pedestal early in hold, each level after a sample at the mirrored level (fast mode, which
    # has no sine records)
    if mode is FAST:
        found["pedestal"] = list(pooled([(level, record.sample(number, source, output)[1]
                                          - record.sample(number, source, output)[0])
                                         for number, source, _, output, level in record.cycles("level")],
                                        PEDESTAL_DEGREE))

    # settling of the top plate to the step in track: area from the source to the pin and to the top
    window = min(7e-9, 0.25 * period)
    source_lag, switch_lag = [], []
    for number, source, pin, output, level in record.cycles("level"):
        start = number * period + 0.2 * period
        step = record.at(source, start + window) - record.at(source, start - 0.05 * period)
        reference = record.lag(source, 0.0, start, start + window)
        pin_lag = record.lag(pin, reference, start, start + window) / step
        top_lag = record.lag(output, reference, start, start + window) / step
        source_lag.append((level, pin_lag))
        switch_lag.append((level, top_lag - pin_lag))
    found["source_lag"] = source_lag
    found["switch_lag"] = switch_lag

    # sampling shift at the common mode, from the difference of the sides on ramps through the edge:
    # held p less held n = 2 s q0 + 2 feedthrough s (after - delay), with no move since the boost
    found["ramps"] = [(record.stim.cycles[number][2],
                       record.at("outp", record.edges[number] + clocked.HOLD * period)
                       - record.at("outn", record.edges[number] + clocked.HOLD * period))
                      for number, (kind, _, _) in enumerate(record.stim.cycles) if kind == "ramp"]

    # hold-mode feedthrough against the settled value at the same level
    feedthrough = []
    for number, source, _, output, _ in record.cycles("hold_step"):
        step = record.stim.cycles[number][2] * (1 if output == "outp" else -1)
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


class SineRecord(Record):
    """Held values of a full-scale sine against the source, which the deck gives exactly"""

    def __init__(self, path, bin_):
        super().__init__(path, FINE["period"], SETTLE + SINE_POINTS)
        self.frequency = bin_ / SINE_POINTS / self.period

    def source(self, sign, time, derivative=0):
        phase = 2 * np.pi * self.frequency * np.asarray(time)
        scale = sign * FULL_SCALE * (2 * np.pi * self.frequency) ** derivative
        return (VCM if derivative == 0 else 0) + scale * np.sin(phase + derivative * np.pi / 2)

    def samples(self, found):
        """Per side and sample: the regressors of TERMS and what the held value leaves for them.

        The model holds x(t + delay) - lag s + p(x) + d b(x) + m step and then drifts and feeds the
        input through, so the drift, the feedthrough and the curvature of the input over the delay,
        all known, are taken off before the fit.
        """
        edges = self.edges[SETTLE - 1:SETTLE + SINE_POINTS]
        delay = found["delay0"]
        rows, values = [], []
        for sign, output in ((1, "outp"), (-1, "outn")):
            x_all = self.source(sign, edges) - VCM
            for k in range(1, len(edges)):
                edge = edges[k]
                x, step = x_all[k], x_all[k] - x_all[k - 1]
                slope = float(self.source(sign, edge, 1))
                moved = x - (float(self.source(sign, edge - self.period / 2)) - VCM)
                read = edge + clocked.HOLD * self.period
                sampled = edge + delay
                held = self.at(output, read) - VCM
                known = (found["drift"] * (read - sampled)
                         + found["feedthrough"] * float(self.source(sign, read) - self.source(sign, sampled))
                         + float(self.source(sign, sampled)) - VCM - x - slope * delay)
                rows.append([1, x, x * x, x ** 3, moved, moved * x, moved * x * x, step,
                             slope, slope * x, slope * x * x, slope * moved, slope * moved * x, slope * moved * x * x])
                values.append(held - x - known)
        return np.array(rows), np.array(values)


def solve(rows, values):
    # each column scaled to unit size, so that the rank test does not see the units
    scale = np.linalg.norm(rows, axis=0)
    if not np.all(scale > 0):
        raise MeasureError("a term of the fit is zero on every sample")
    scaled = rows / scale
    if np.linalg.matrix_rank(scaled, tol=1e-9) < rows.shape[1]:
        raise MeasureError(f"{len(rows)} samples do not set {rows.shape[1]} coefficients")
    solution = np.linalg.lstsq(scaled, values, rcond=None)[0] / scale
    residual = values - rows @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def ramp_shift(found):
    """The sampling shift q0 from the ramps, through the delay that it sets"""
    if len(found["ramps"]) < 2 or {np.sign(slope) for slope, _ in found["ramps"]} != {-1.0, 1.0}:
        raise MeasureError(f"the shift needs ramps of both slopes, the record holds {len(found['ramps'])}")
    shift = 0.0
    for _ in range(3):
        delay = shift + found["lag"][0]
        shift = float(np.mean([difference / (2 * slope) for slope, difference in found["ramps"]])) \
            - found["feedthrough"] * (RAMP_AFTER - delay)
    return shift


def fit_sines(records, found):
    """The nonlinear terms from the sine records, with the lag of the switch from the settling fit"""
    found["delay0"] = ramp_shift(found) + found["lag"][0]
    parts = [record.samples(found) for record in records]
    solution, residual = solve(np.concatenate([part[0] for part in parts]), np.concatenate([part[1] for part in parts]))
    return dict(zip(TERMS, solution)), residual


def decks(header, netlist):
    """(file name, text) of every deck the fit reads"""
    stimuli = {mode["name"]: stimulus(mode) for mode in (FINE, FAST)}
    found = [(f"fit_{mode['name']}.sp", level_deck(mode, stimuli[mode["name"]], header, netlist)) for mode in (FINE, FAST)]
    return found + [(f"sine_{bin_}.sp", sine_deck(bin_, header, netlist)) for bin_ in SINE_BINS]


def run(workdir, named_decks, jobs=1):
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda deck: simulate(workdir, *deck), named_decks))


def fit(workdir, header, netlist, temperature, vdd, corner, jobs=1):
    run(workdir, decks(header, netlist), jobs)
    return analyse(workdir, temperature, vdd, corner)


def analyse(workdir, temperature, vdd, corner):
    stimuli = {mode["name"]: stimulus(mode) for mode in (FINE, FAST)}
    fine = analyse_levels(LevelRecord(workdir / "fit_fine.raw", FINE, stimuli["fine"]), FINE)
    fast = analyse_levels(LevelRecord(workdir / "fit_fast.raw", FAST, stimuli["fast"]), FAST)
    cfine, cfast = fine["capacitance"], fast["capacitance"]

    # on-resistance from the switch's settling at three inputs, exactly through them
    ron = pooled([(level, lag / cfine) for level, lag in fine["switch_lag"]], 2)
    cin = float(np.mean([lag for _, lag in fine["source_lag"]])) / RSOURCE - cfine
    fine["lag"] = [RSOURCE * (cin + cfine) + ron[0] * cfine] + [c * cfine for c in ron[1:]]

    terms, residual = fit_sines([SineRecord(workdir / f"sine_{bin_}.raw", bin_) for bin_ in SINE_BINS], fine)
    delay = [terms[f"q{k}"] + fine["lag"][k] for k in range(3)]

    # the fast pedestal is read early in hold; the model applies it at the sample and drifts from there
    fast["pedestal"][0] -= fast["drift"] * (EARLY * FAST["period"] - delay[0])

    params = {
        "corner": corner, "vdd": vdd, "temperature": temperature, "rsource": RSOURCE, "vcm": VCM,
        "cfine": cfine, "cfast": cfast, "cin": cin,
        "ron": list(ron), "delay": delay, "delay_boost": [terms[f"c{k}"] for k in range(3)],
        "pedestal_fine": [terms[f"p{k}"] for k in range(4)], "pedestal_fast": list(fast["pedestal"]),
        "boost_fine": [terms[f"b{k}"] for k in range(3)], "boost_fast": [0.0, 0.0, 0.0],
        "memory_fine": terms["m"], "memory_fast": 0.0,
        "feedthrough_fine": fine["feedthrough"], "feedthrough_fast": fast["feedthrough"],
        "drift_fine": fine["drift"], "drift_fast": fast["drift"],
    }
    checks = {
        "sine_residual_uv": 1e6 * residual,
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
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    params, checks = fit(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                         os.environ.get("SIGNOFF_CORNER", "unknown"), args.jobs)
    write(params, args.out or workdir / "peptrack_fit")
    (workdir / "fit_checks.json").write_text(json.dumps(checks, indent=1) + "\n")


if __name__ == "__main__":
    main()
