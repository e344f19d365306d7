"""The fast-mode SFDR record from four start states, each in its own ngspice run, side by side.

A command bench: benches/sfdr_fast.sp is run once for each state with the corner's models and cells
from SIGNOFF_HEADER and SIGNOFF_NETLIST, in SIGNOFF_DIR. The figures of the clock-high state are the
record's own; the spread and the lowest bottom plate cover all four.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sfdr_fast.sp"
STATES = ("clock_high", "clock_low", "plate_low", "plate_high")
FIGURE = re.compile(r"^\s*(power_uw|plate_min_v)\s*=\s*(\S+)", re.M)


def deck(state, header, netlist):
    text = DECK.read_text()
    cells = ".include cells/peptrack_core.spice\n.include cells/peptrack_noc.spice\n"
    if cells not in text:
        raise SystemExit(f"{DECK} no longer includes the core and the clock generator as this runner expects")
    title, body = text.split("\n", 1)
    body = body.replace(cells, f".include {header}\n.include {netlist}\n")
    # an extracted core is flat, with its inner nets named as xbank_b1
    if not re.search(r"^\s*xbank\s", core(netlist), re.M | re.I):
        body = re.sub(r"\b(x[pn])\.(xbank)\.(\w+)", r"\1.\2_\3", body)
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    return f"{title}\n.control\nset state = {state}\n.endc\n{body}"


def core(netlist):
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+peptrack_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"{netlist} holds no peptrack_core")
    return match.group(0)


def simulate(workdir, state, header, netlist):
    path = workdir / f"start_{state}.sp"
    path.write_text(deck(state, header, netlist))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    path.with_suffix(".log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"^\s*error|timestep too small|aborted", line, re.I)]
    if done.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed in state {state}: {errors[:1]}, see {path.with_suffix('.log')}")
    found = dict(FIGURE.findall(done.stdout))
    if set(found) != {"power_uw", "plate_min_v"}:
        raise SystemExit(f"state {state} printed {sorted(found)}, not power_uw and plate_min_v")
    return {name: float(value) for name, value in found.items()}


def measure(workdir, *words):
    done = subprocess.run([sys.executable, "-m", "measure", *words, "--dir", str(workdir)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"measure {words[0]} failed: {done.stderr.strip()}")
    print(done.stdout, end="")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    with ThreadPoolExecutor(args.jobs) as pool:
        figures = dict(zip(STATES, pool.map(lambda state: simulate(workdir, state, header, netlist), STATES)))

    print(f"power_uw = {figures['clock_high']['power_uw']:.6g}")
    for state in STATES:
        print(f"plate_min_{state}_v = {figures[state]['plate_min_v']:.6g}")
    print(f"plate_min_v = {min(found['plate_min_v'] for found in figures.values()):.6g}")
    record = ["start_clock_high.raw", "--skip", "4", "--points", "128"]
    measure(workdir, "sfdr", *record, "--bin", "57")
    measure(workdir, "sfdr", *record, "--bin", "57", "--read", "0.15", "--name", "sfdr_early")
    measure(workdir, "held", *record)
    measure(workdir, "dc", *record)
    measure(workdir, "starts", *[f"start_{state}.raw" for state in STATES], "--skip", "4", "--points", "128", "--bin", "57")


if __name__ == "__main__":
    main()
