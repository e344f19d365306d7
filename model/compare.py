"""The model bench: fit the model at the corner, run it and the transistors on the fine-mode record,
and print the model's SFDR and its error against the transistors (with --own, the model alone).

Runs under signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set).
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import clocked, spectrum  # noqa: E402
from measure.raw import MeasureError, read  # noqa: E402
from model import fit  # noqa: E402

POINTS = 128
SKIP = 4
TONE_BIN = 61
PERIOD = 25e-9


def transistor_deck(header, netlist):
    """The sfdr_fine bench's own deck, with the corner's models and cells"""
    text = (ROOT / "benches" / "sfdr_fine.sp").read_text()
    cells = f".include {header}\n.include {netlist}\n.include {ROOT}/cells/peptrack.spice"
    if ".include cells/peptrack.spice" not in text:
        raise MeasureError("benches/sfdr_fine.sp no longer includes cells/peptrack.spice")
    text = text.replace(".include cells/peptrack.spice", cells)
    return text.replace(".include benches/", f".include {ROOT}/benches/")


def run_model(workdir, fit_dir, name, plusargs=(), noise=False, seed=1, step=10.0):
    """Compile the record bench with the fitted parameters and run it; returns the held values"""
    binary = workdir / f"{name}.vvp"
    output = workdir / f"{name}.csv"
    compile_args = ["iverilog", "-g2012", "-o", str(binary), "-I", str(fit_dir),
                    f"-DNOISE={int(noise)}", f"-DSEED={seed}", f"-DSTEP={step}",
                    str(ROOT / "model" / "peptrack.sv"), str(ROOT / "model" / "record.sv")]
    with open(workdir / f"{name}.log", "w") as log:
        for command in (compile_args, ["vvp", "-n", str(binary), f"+out={output}", *plusargs]):
            if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                raise MeasureError(f"{command[0]} failed, see {workdir / name}.log")
    return np.loadtxt(output, delimiter=",", ndmin=2)[:, 1]


def write_spectra(path, held, transistors):
    """Each bin of both records against its fundamental, in dBc"""
    model_bins, transistor_bins = (np.abs(spectrum.transform(values)) for values in (held, transistors))
    with open(path, "w") as out:
        out.write("bin,model_dbc,transistor_dbc\n")
        for k in range(1, POINTS // 2 + 1):
            out.write(f"{k},{-spectrum.decibels(model_bins[TONE_BIN], model_bins[k]):.3f},"
                      f"{-spectrum.decibels(transistor_bins[TONE_BIN], transistor_bins[k]):.3f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--own", action="store_true", help="the model's own figure, with no transistor record")
    args = parser.parse_args()
    workdir = Path(args.dir).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    record = [] if args.own else [("transistors.sp", transistor_deck(header, netlist))]
    fit.run(workdir, record + fit.decks(header, netlist), args.jobs)
    params, checks = fit.analyse(workdir, temperature, vdd, corner)
    fit.write(params, workdir / "peptrack_fit")
    print(f"fit_residual_uv = {checks['sine_residual_uv']:.6g}")

    held = run_model(workdir, workdir, "model_record", [f"+bin={TONE_BIN}", f"+points={POINTS + SKIP}"])
    if len(held) != SKIP + POINTS:
        raise MeasureError(f"the model's record holds {len(held)} values, {SKIP + POINTS} expected")
    held = held[SKIP:]
    model_dbc, model_spur = spectrum.sfdr(held, TONE_BIN)
    print(f"sfdr_dbc = {model_dbc:.6g}")
    print(f"model_spur_bin = {model_spur}")
    if args.own:
        return

    transistors = clocked.sample(read(workdir / "sfdr_fine.raw")[0], SKIP, POINTS).held
    transistor_dbc, transistor_spur = spectrum.sfdr(transistors, TONE_BIN)
    write_spectra(workdir / "model_spectrum.csv", held, transistors)

    print(f"transistor_sfdr_dbc = {transistor_dbc:.6g}")
    print(f"transistor_spur_bin = {transistor_spur}")
    print(f"sfdr_error_db = {abs(model_dbc - transistor_dbc):.6g}")


if __name__ == "__main__":
    main()
