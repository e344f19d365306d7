import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import clocked, spectrum, stress
from .raw import MeasureError, read


PREFIX = ""


def figure(name, value):
    print(f"{PREFIX}{name} = {value:.6g}")


def cycles(args):
    plot = read(Path(args.dir) / args.raw)[0]
    return clocked.sample(plot, args.skip, args.points, args.clock, args.inputs, args.outputs, args.read)


def run_sfdr(args):
    dbc, spur = spectrum.sfdr(cycles(args).held, args.bin)
    figure(f"{args.name}_dbc", dbc)
    figure(f"{args.name}_spur_bin", spur)


def run_starts(args):
    found = []
    for name in args.raws:
        plot = read(Path(args.dir) / name)[0]
        held = clocked.sample(plot, args.skip, args.points, args.clock, args.inputs, args.outputs, args.read).held
        found.append(spectrum.sfdr(held, args.bin)[0])
        figure(f"sfdr_{Path(name).stem}_dbc", found[-1])
    figure("sfdr_spread_db", max(found) - min(found))


def run_held(args):
    held = cycles(args)
    figure("held_error_mv", 1e3 * clocked.held_error(held))
    figure("pedestal_mv", 1e3 * clocked.pedestal(held))


def run_dc(args):
    gain, offset = clocked.line_fit(cycles(args))
    figure("gain", gain)
    figure("offset_mv", 1e3 * offset)


def run_feedthrough(args):
    static, moving = (read(Path(args.dir) / name)[0] for name in (args.static, args.moving))

    def held(plot, outputs=args.outputs):
        return clocked.sample(plot, args.skip, args.points, args.clock, args.inputs, outputs, args.read)

    gain = clocked.feedthrough(held(static), held(moving), held(moving, args.inputs).held)
    if gain == 0:
        raise MeasureError("the held value does not move at all")
    figure("feedthrough_db", 20 * np.log10(abs(gain)))
    figure("feedthrough_sign", np.sign(gain))


def run_vgs(args):
    plot = read(Path(args.dir) / args.raw)[0]
    sources = args.sources or args.inputs
    if len(sources) != len(args.gates):
        raise MeasureError(f"{len(args.gates)} gates need as many sources, not {len(sources)}")
    sides = [clocked.gate_source(plot, args.skip, args.points, gate, source, args.clock)
             for gate, source in zip(args.gates, sources)]
    every = np.concatenate([vgs for _, vgs in sides])
    figure("vgs_spread_mv", 1e3 * (every.max() - every.min()))
    sources, vgs = sides[0]
    for level in args.levels:
        nearest = np.argmin(np.abs(sources - level))
        if abs(sources[nearest] - level) > 0.01:
            raise MeasureError(f"no track phase of {sources[0]} lies within 10 mV of {level} V")
        figure(f"vgs_{round(level * 100):03d}_v", vgs[nearest])


def run_psr(args):
    held = cycles(args).held
    if args.tone_bin is None:
        figure("psr_db", spectrum.psr_db(held, args.fs, args.ripple, args.ripple_freq))
    else:
        figure("psr_tone_db", spectrum.psr_tone_db(held, args.tone_bin, args.fs, args.ripple, args.ripple_freq))


def run_stress(args):
    found, unexpanded = stress.devices(Path(args.dir) / args.netlist)
    ranking = stress.scan(found, [Path(args.dir) / name for name in args.raws])
    cell = [worst for worst in ranking if not args.cell or worst.device.split(".")[0] in args.cell]
    if not cell:
        raise MeasureError(f"no device lies under the cell's instances {' '.join(args.cell)}")

    def describe(worst):
        return f"{worst.device} {worst.pair} {worst.value:.4f} V at {worst.time * 1e9:.3f} ns in {worst.file}"

    figure("stress_max_v", cell[0].value)
    if args.window:
        figure("window_step_ps", 1e12 * stress.window_step([Path(args.dir) / name for name in args.raws], args.window))
    print(f"worst device: {describe(cell[0])}")
    print("worst device of each block:")
    for name, worst in sorted(stress.worst_by_block(ranking, found, args.blocks).items()):
        print(f"  {name or 'elsewhere'}: {describe(worst)}")
    print(f"most stressed of {len(found)} devices:")
    for worst in ranking[:10]:
        print(f"  {describe(worst)}")
    if unexpanded:
        print(f"kit subcircuits not expanded: {' '.join(sorted(unexpanded))}")


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--prefix", default="", help="put before every figure's name")
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder for relative file names (default: $SIGNOFF_DIR, else .)")
    timing = argparse.ArgumentParser(add_help=False, parents=[common])
    timing.add_argument("--skip", type=int, default=0, help="falling clock edges left out first")
    timing.add_argument("--points", type=int, required=True, help="held samples taken")
    timing.add_argument("--clock", default="clk")
    timing.add_argument("--inputs", nargs=2, default=("vinp", "vinn"), metavar=("P", "N"))
    timing.add_argument("--outputs", nargs=2, default=("outp", "outn"), metavar=("P", "N"))
    timing.add_argument("--read", type=float, default=clocked.HOLD,
                        help=f"held value read this share of the period after the falling edge (default {clocked.HOLD})")
    sampled = argparse.ArgumentParser(add_help=False, parents=[timing])
    sampled.add_argument("raw", help="transient raw file of the whole track-and-hold")

    main = argparse.ArgumentParser(prog="python3 -m measure", description="Figures of the track-and-hold from ngspice raw files.")
    commands = main.add_subparsers(dest="command", required=True)
    sfdr = commands.add_parser("sfdr", parents=[sampled], help="SFDR of the held samples")
    sfdr.add_argument("--bin", type=int, help="fundamental bin (default: the largest)")
    sfdr.add_argument("--name", default="sfdr", help="figure names NAME_dbc and NAME_spur_bin")
    sfdr.set_defaults(run=run_sfdr)
    starts = commands.add_parser("starts", parents=[timing], help="SFDR of several records and their spread")
    starts.add_argument("raws", nargs="+", metavar="RAW", help="records of one circuit from different start states")
    starts.add_argument("--bin", type=int, help="fundamental bin (default: the largest)")
    starts.set_defaults(run=run_starts)
    commands.add_parser("held", parents=[sampled], help="held error and pedestal").set_defaults(run=run_held)
    commands.add_parser("dc", parents=[sampled], help="gain and offset over DC steps").set_defaults(run=run_dc)
    moved = commands.add_parser("feedthrough", parents=[timing],
                                help="held value's change against the input's change in hold, in dB")
    moved.add_argument("static", help="record whose input stays at the sampled value through hold")
    moved.add_argument("moving", help="record that samples the same inputs and moves them in hold")
    moved.set_defaults(run=run_feedthrough)
    vgs = commands.add_parser("vgs", parents=[sampled], help="switch gate-source voltage late in track")
    vgs.add_argument("--gates", nargs="+", required=True, metavar="GATE", help="gate nodes of the switches")
    vgs.add_argument("--sources", nargs="+", metavar="SOURCE", help="source node of each switch (default: --inputs)")
    vgs.add_argument("--levels", nargs="+", type=float, default=[0.35, 0.6, 0.85], help="inputs at which VGS is printed")
    vgs.set_defaults(run=run_vgs)
    psr = commands.add_parser("psr", parents=[sampled], help="supply ripple rejection")
    psr.add_argument("--fs", type=float, required=True, help="sample rate in S/s")
    psr.add_argument("--ripple", type=float, default=0.02, help="ripple amplitude in V")
    psr.add_argument("--ripple-freq", type=float, default=10e6, help="ripple frequency in Hz")
    psr.add_argument("--tone-bin", type=int, help="bin of a full-scale input tone")
    psr.set_defaults(run=run_psr)
    scan = commands.add_parser("stress", parents=[common], help="largest |VGS|, |VGD| or |VDS| of any MOS device")
    scan.add_argument("--cell", nargs="+", default=[], metavar="INSTANCE",
                      help="top-level instances that make up the cell (default: every device counts)")
    scan.add_argument("--blocks", nargs="+", default=[], metavar="INSTANCE",
                      help="instance paths whose worst device is printed")
    scan.add_argument("--window", metavar="NODE",
                      help="step-control envelope; prints the largest time step where it is above one half")
    scan.add_argument("netlist")
    scan.add_argument("raws", nargs="+")
    scan.set_defaults(run=run_stress)
    return main


def main(argv=None):
    global PREFIX
    args = parser().parse_args(argv)
    PREFIX = args.prefix
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
