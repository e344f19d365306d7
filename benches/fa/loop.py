"""Loop gains of the buffered cell in hold, from Middlebrook's injections in transients.

A command bench. The cell runs real track phases from power-up, the clock stops in a hold, and
tones are injected at two breaks at once: differentially between the amplifier's outputs and the
cell's outputs, and in common mode in the amplifier's control line from its CMFB. The two loops
do not mix, since one carries only differential and the other only common-mode signals. Each mode
takes one run with series voltage sources and one with current sources, side by side.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
TOP = ROOT / "cells" / "peptrack_fa.spice"

# tones as multiples of the base frequency, around each mode's crossover
MODES = {
    "fast": {"period": 6.25e-9, "speed": 1, "base": 25e6, "bins": [4, 8, 14, 24, 40, 70, 120], "settle": 36},
    "fine": {"period": 25e-9, "speed": 0, "base": 12.5e6, "bins": [2, 4, 8, 14, 24, 40, 72], "settle": 10},
}
VOLTAGE, CURRENT, CM_CURRENT = 2e-3, 2e-6, 0.2e-6
QUIET = 5e-9


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"no subcircuit {name}")
    return match.group(0)


def broken_amplifier(netlist):
    """peptrack_ota with its control line cut between the CMFB and the amplifier."""
    body = subcircuit(netlist, "peptrack_ota").splitlines()
    header, lines = body[0].split(), body[1:]
    driver = [k for k, line in enumerate(lines) if line.split() and line.split()[-1].lower() == "peptrack_ota_cmfb"]
    loaded = [k for k, line in enumerate(lines) if line.split() and line.split()[-1].lower() == "peptrack_ota_amp"]
    if len(driver) != 1 or len(loaded) != 1:
        raise SystemExit("peptrack_ota no longer holds one peptrack_ota_cmfb and one peptrack_ota_amp")

    def rename(line, new):
        words = line.split()
        if words.count("cmc") != 1:
            raise SystemExit(f"peptrack_ota: the control line cmc is not a node of: {line}")
        return " ".join(new if word == "cmc" else word for word in words)

    lines[driver[0]] = rename(lines[driver[0]], "cmc_drive")
    lines[loaded[0]] = rename(lines[loaded[0]], "cmc_load")
    return "\n".join([" ".join(["*", "peptrack_ota with its control line cut"]),
                      " ".join([".subckt", "peptrack_ota_broken", *header[2:], "cmc_drive", "cmc_load"]),
                      *lines[:-1], ".ends peptrack_ota_broken"])


def broken_top():
    """peptrack_fa with the amplifier's outputs and control line brought out."""
    lines = subcircuit(TOP.read_text(), "peptrack_fa").splitlines()
    header = lines[0].split()
    found = [k for k, line in enumerate(lines) if line.split() and line.split()[-1].lower() == "peptrack_ota"]
    if len(found) != 1:
        raise SystemExit(f"{TOP} no longer holds one peptrack_ota")
    words = lines[found[0]].split()
    name, nodes = words[0], words[1:-1]
    if nodes[2:4] != ["outp", "outn"]:
        raise SystemExit(f"{TOP}: the amplifier no longer drives outp and outn directly")
    nodes[2:4] = ["drive_p", "drive_n"]
    lines[found[0]] = " ".join([name, *nodes, "cmc_drive", "cmc_load", "peptrack_ota_broken"])
    ports = ["drive_p", "drive_n", "cmc_drive", "cmc_load"]
    return "\n".join([" ".join([".subckt", "peptrack_fa_broken", *header[2:], *ports]), *lines[1:-1],
                      ".ends peptrack_fa_broken"])


def source(name, plus, minus, kind, mode, amplitude, start, sign=1):
    """A sum of the mode's tones from start on, as one behavioural source."""
    setting = MODES[mode]
    terms = " + ".join(f"sin(2*pi*{k * setting['base']:g}*(time-{start:g}))" for k in setting["bins"])
    value = f"(time > {start:g} ? {sign * amplitude:g}*({terms}) : 0)"
    return f"b{name} {plus} {minus} {'v' if kind == 'v' else 'i'} = {value}"


def deck(mode, injection, header, netlist):
    setting = MODES[mode]
    period = setting["period"]
    stop = (setting["settle"] - 0.5) * period + period / 4
    start = stop + QUIET
    window = 1 / setting["base"]
    end = start + 2 * QUIET + window
    lines = [f"loop gain of the buffered cell in hold, {mode} mode, {injection} injection",
             f".include {header}", f".include {netlist}", broken_amplifier(Path(netlist).read_text()), broken_top(),
             f".param period={period:g} speed={setting['speed']}",
             "vdd vdd 0 pwl(0 0 1n {vdd})",
             "vsp source_p 0 0.6", "vsn source_n 0 0.6",
             "vrun running 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})",
             f"bclock clock_source 0 v = time < {stop:g} ? v(running) : 0",
             f".include {ROOT}/benches/fa/fixture.spice",
             "xdut vinp vinn outp outn clk spd vdd 0 drive_p drive_n cmc_drive cmc_load peptrack_fa_broken"]
    if injection == "voltage":
        # positive terminal on the side that feeds the loop
        lines += [source("injp", "outp", "drive_p", "v", mode, VOLTAGE, start),
                  source("injn", "outn", "drive_n", "v", mode, VOLTAGE, start, -1),
                  source("injc", "cmc_load", "cmc_drive", "v", mode, VOLTAGE, start)]
        saved = "v(outp) v(outn) v(drive_p) v(drive_n) v(cmc_load) v(cmc_drive)"
    else:
        lines += ["vsy_p drive_p break_p 0", "vsx_p break_p outp 0",
                  "vsy_n drive_n break_n 0", "vsx_n break_n outn 0",
                  "vsy_c cmc_drive break_c 0", "vsx_c break_c cmc_load 0",
                  source("injp", "0", "break_p", "i", mode, CURRENT, start),
                  source("injn", "0", "break_n", "i", mode, CURRENT, start, -1),
                  source("injc", "0", "break_c", "i", mode, CM_CURRENT, start)]
        saved = "i(vsy_p) i(vsx_p) i(vsy_n) i(vsx_n) i(vsy_c) i(vsx_c)"
    # the finest tone gets about 25 steps a cycle inside the window
    step = 1 / (25 * setting["bins"][-1] * setting["base"])
    lines += [f".tran {step:g} {end:g} uic",
              ".control", "run", "set filetype=binary", f"write loop_{mode}_{injection}.raw v(clk) {saved}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", start + QUIET


def simulate(workdir, mode, injection, header, netlist):
    text, start = deck(mode, injection, header, netlist)
    path = workdir / f"loop_{mode}_{injection}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    path.with_suffix(".log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"^\s*error|timestep too small|aborted", line, re.I)]
    if done.returncode != 0 or errors or not (workdir / f"loop_{mode}_{injection}.raw").exists():
        raise SystemExit(f"ngspice failed in {path.name}: {errors[:1]}, see {path.with_suffix('.log')}")
    return start


def measure(workdir, mode, start, loop):
    setting = MODES[mode]
    names = {"differential": (["outp", "outn"], ["drive_p", "drive_n"], ["i(vsx_p)", "i(vsx_n)"],
                              ["i(vsy_p)", "i(vsy_n)"], "difference", ""),
             "cm": (["cmc_load"], ["cmc_drive"], ["i(vsx_c)"], ["i(vsy_c)"], "difference", "cm")}[loop]
    x, y, ix, iy, combine, name = names
    words = ["loop", f"loop_{mode}_voltage.raw", f"loop_{mode}_current.raw", "--vx", *x, "--vy", *y, "--ix", *ix,
             "--iy", *iy, "--combine", combine, "--tones", *[f"{k * setting['base']:g}" for k in setting["bins"]],
             "--base", f"{setting['base']:g}", "--start", f"{start:g}", "--name", name, "--prefix", f"{mode}_",
             "--dir", str(workdir)]
    done = subprocess.run([sys.executable, "-m", "measure", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"measure loop, {mode} mode, {loop} loop: {done.stderr.strip()}")
    print(done.stdout, end="")
    found = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M))
    return float(found[f"{mode}_{name + '_' if name else ''}phase_margin_deg"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--modes", nargs="+", default=list(MODES), choices=list(MODES))
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    runs = [(mode, injection) for mode in args.modes for injection in ("voltage", "current")]
    with ThreadPoolExecutor(args.jobs) as pool:
        starts = dict(zip(runs, pool.map(lambda run: simulate(workdir, *run, header, netlist), runs)))

    margins = {"differential": [], "cm": []}
    for mode in args.modes:
        for loop in margins:
            margins[loop].append(measure(workdir, mode, starts[(mode, "voltage")], loop))
    print(f"phase_margin_deg = {min(margins['differential']):.6g}")
    print(f"cm_phase_margin_deg = {min(margins['cm']):.6g}")


if __name__ == "__main__":
    main()
