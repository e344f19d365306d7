"""Long records on the fitted model: several tones and amplitudes in both modes, with kT/C noise.

Each FIT folder holds a model bench's peptrack_fit.svh and .json (make model CORNER=...).
"""
import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import clocked, spectrum  # noqa: E402
from measure.raw import read  # noqa: E402
from model.compare import POINTS, SKIP, TONE_BIN, run_model  # noqa: E402

LENGTH = 4096
FULL_SCALE = 0.25
RATES = {"fine": 40e6, "fast": 160e6}
# odd bins of 4096: low, the specification's tone, and near Nyquist
TONES = {"fine": (101, 1953, 2047), "fast": (101, 1821, 2047)}
MAIN = {"fine": 1953, "fast": 1821}
LEVELS_DBFS = (-40, -20, -6)


def cases():
    for mode in ("fine", "fast"):
        for tone in TONES[mode]:
            yield mode, tone, 0
        for level in LEVELS_DBFS:
            yield mode, MAIN[mode], level


def long_record(fit_dir, workdir, mode, tone, level):
    amplitude = FULL_SCALE * 10 ** (level / 20)
    name = f"long_{mode}_{tone}_{-level}"
    held = run_model(workdir, fit_dir, name,
                     [f"+bin={tone}", f"+length={LENGTH}", f"+points={LENGTH + SKIP}",
                      f"+fast={int(mode == 'fast')}", f"+amplitude={amplitude:.6g}"],
                     noise=True, step=50.0 if mode == "fine" else 25.0)
    dbc, spur = spectrum.sfdr(held[SKIP:], tone)
    return mode, tone, level, RATES[mode] * tone / LENGTH, dbc, spur


def seeds(fit_dir, workdir, count):
    """The agreement record with noise on over several seeds, and off, against the transistors"""
    plot = read(Path(fit_dir) / "sfdr_fine.raw")[0]
    transistors = spectrum.sfdr(clocked.sample(plot, SKIP, POINTS).held, TONE_BIN)[0]
    runs = [("off", 1, False)] + [("on", seed, True) for seed in range(1, count + 1)]

    def one(run):
        label, seed, noise = run
        held = run_model(workdir, fit_dir, f"seed_{label}_{seed}",
                         [f"+bin={TONE_BIN}", f"+points={POINTS + SKIP}"], noise=noise, seed=seed)
        return label, seed, spectrum.sfdr(held[SKIP:], TONE_BIN)[0]

    with ThreadPoolExecutor(4) as pool:
        found = list(pool.map(one, runs))
    print(f"transistors: {transistors:.1f} dBc")
    for label, seed, dbc in found:
        print(f"noise {label:3s} seed {seed:2d}: {dbc:6.1f} dBc, error {abs(dbc - transistors):4.1f} dB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fits", nargs="+", help="model bench folders, one a corner")
    parser.add_argument("--out", default="build/spectra")
    parser.add_argument("--seeds", type=int, help="only the agreement record over this many seeds")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    for fit_dir in map(Path, args.fits):
        corner = json.loads((fit_dir / "peptrack_fit.json").read_text())["corner"]
        workdir = Path(args.out) / corner
        workdir.mkdir(parents=True, exist_ok=True)
        if args.seeds:
            print(f"corner {corner}")
            seeds(fit_dir, workdir, args.seeds)
            continue
        with ThreadPoolExecutor(args.jobs) as pool:
            rows = list(pool.map(lambda case: long_record(fit_dir, workdir, *case), cases()))
        for mode, tone, level, frequency, dbc, spur in rows:
            print(f"{corner} {mode} {frequency / 1e6:8.3f} MHz {level:4d} dBFS: sfdr {dbc:6.1f} dBc "
                  f"(bin {spur})")


if __name__ == "__main__":
    main()
