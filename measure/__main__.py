import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import buffered, clocked, loop, spectrum, stress
from .raw import MeasureError, read


PREFIX = ""


def figure(name, value):
    print(f"{PREFIX}{name} = {value:.6g}")


def record(args):
    return read(Path(args.dir) / args.raw)[0]


def cycles(args, plot=None):
    plot = plot or record(args)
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
    plot = record(args)
    found = cycles(args, plot)
    held = found.held
    if args.tone_bin is None:
        figure("psr_db", spectrum.psr_db(held, args.fs, args.ripple, args.ripple_freq))
        # each side's own share, which the difference cancels only where the sides agree
        for node, side in zip(args.outputs, clocked.held_each(plot, found, args.outputs, args.read)):
            name = re.sub(r"\W", "_", node)
            figure(f"ripple_{name}_uv", 1e6 * spectrum.ripple_amplitude(side, args.fs, args.ripple_freq))
    else:
        figure("psr_tone_db", spectrum.psr_tone_db(held, args.tone_bin, args.fs, args.ripple, args.ripple_freq))


def records(args):
    if len(args.names) != len(args.raws):
        raise MeasureError(f"{len(args.raws)} records need as many names, not {len(args.names)}")
    return [(name, read(Path(args.dir) / raw)[0]) for name, raw in zip(args.names, args.raws)]


def run_cm(args):
    found = []
    for name, plot in records(args):
        target = args.share * float(plot["vdd"][-1])
        found.append(buffered.common_mode_settle(plot, args.start, target, args.tolerance, args.clock, args.outputs))
        figure(f"cm_settle_{name}_ns", 1e9 * found[-1])
    figure("cm_settle_ns", 1e9 * max(found))


def run_settling(args):
    overshoots, resets = [], []
    named = records(args)
    if len(args.skip) not in (1, len(named)):
        raise MeasureError(f"--skip takes one count or one a record, not {len(args.skip)} for {len(named)} records")
    for index, (name, plot) in enumerate(named):
        skip = args.skip[index if len(args.skip) > 1 else 0]
        final_time = float(plot.scale[-1])
        error, overshoot, final = buffered.settling(plot, final_time, args.clock, args.outputs)
        figure(f"settling_{name}_pct", 100 * abs(error) / args.full_scale)
        figure(f"settling_{name}_mv", 1e3 * error)
        figure(f"overshoot_{name}_pct", 100 * overshoot)
        overshoots.append(overshoot)
        resets.append(buffered.reset_error(plot, skip, args.reference, args.clock, args.outputs))
        figure(f"reset_error_{name}_mv", 1e3 * resets[-1])
        if name == args.turn_on:
            slowest = max(buffered.turn_on(plot, skip, args.phase, gate, output, args.clock)
                          for gate, output in zip(args.gates, args.outputs))
            figure("flip_turn_on_ns", 1e9 * slowest)
    figure("overshoot_pct", 100 * max(overshoots))
    figure("reset_error_mv", 1e3 * max(resets))


def run_offset(args):
    figure("offset_mv", 1e3 * clocked.pedestal(cycles(args)))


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


def run_loop(args):
    voltage, current = (read(Path(args.dir) / name)[0] for name in (args.voltage_raw, args.current_raw))
    found = loop.measure(voltage, current, args.vx, args.vy, args.ix, args.iy, args.tones, args.start, args.base,
                         args.cycles, args.combine)
    name = f"{args.name}_" if args.name else ""
    figure(f"{name}phase_margin_deg", found.phase_margin_deg)
    figure(f"{name}crossover_hz", found.crossover_hz)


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
    commands.add_parser("offset", parents=[sampled], help="mean differential output at zero input").set_defaults(run=run_offset)
    several = argparse.ArgumentParser(add_help=False, parents=[common])
    several.add_argument("raws", nargs="+", metavar="RAW", help="records of the buffered cell")
    several.add_argument("--names", nargs="+", required=True, help="a name for each record, used in the figures")
    several.add_argument("--clock", default="clk")
    several.add_argument("--outputs", nargs=2, default=("outp", "outn"), metavar=("P", "N"))
    cm = commands.add_parser("cm", parents=[several], help="start-up time of the output common mode read at the end of each hold")
    cm.add_argument("--start", type=float, default=1e-9, help="time in s from which the start-up counts")
    cm.add_argument("--share", type=float, default=0.455, help="target as a share of the supply vector vdd")
    cm.add_argument("--tolerance", type=float, default=0.02, help="band around the target in V")
    cm.set_defaults(run=run_cm)
    settle = commands.add_parser("settling", parents=[several],
                                 help="settling error, overshoot, reset error and the flip switch's turn-on")
    settle.add_argument("--full-scale", type=float, default=1.0, help="differential full scale in V")
    settle.add_argument("--skip", type=int, nargs="+", default=[8],
                        help="falling clock edges left out of the reset and turn-on figures, one for all records or one a record")
    settle.add_argument("--reference", default="xdut.vcmo", help="node that the outputs are reset to")
    settle.add_argument("--turn-on", default="fast", metavar="NAME", help="record whose flip switch turn-on is printed")
    settle.add_argument("--phase", default="xdut.phi2", help="phase that turns the flip switches on")
    settle.add_argument("--gates", nargs=2, default=("xdut.xflipp.gate", "xdut.xflipn.gate"), metavar=("P", "N"),
                        help="gates of the flip switches, whose sources are the outputs")
    settle.set_defaults(run=run_settling)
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
    middlebrook = commands.add_parser("loop", parents=[common],
                                      help="phase margin and crossover from voltage and current injections")
    middlebrook.add_argument("voltage_raw", help="transient with the series voltage injection")
    middlebrook.add_argument("current_raw", help="transient with the current injection")
    middlebrook.add_argument("--vx", nargs="+", required=True, metavar="NODE",
                             help="node on the loop's input side of the voltage source, or a pair")
    middlebrook.add_argument("--vy", nargs="+", required=True, metavar="NODE",
                             help="node on the driven side of the voltage source, or a pair")
    middlebrook.add_argument("--ix", nargs="+", required=True, metavar="CURRENT",
                             help="current from the break node into the loop's input side, or a pair")
    middlebrook.add_argument("--iy", nargs="+", required=True, metavar="CURRENT",
                             help="current from the driven side into the break node, or a pair")
    middlebrook.add_argument("--combine", choices=("difference", "sum"), default="difference",
                             help="how a pair is combined: difference for a differential loop, sum for common mode")
    middlebrook.add_argument("--tones", nargs="+", type=float, required=True, metavar="HZ")
    middlebrook.add_argument("--base", type=float, required=True,
                             help="frequency in Hz of which every tone is a whole multiple")
    middlebrook.add_argument("--cycles", type=int, default=1, help="periods of --base in the window")
    middlebrook.add_argument("--start", type=float, required=True, help="window start in s")
    middlebrook.add_argument("--name", default="loop",
                             help="figure names NAME_phase_margin_deg and NAME_crossover_hz (bare names if empty)")
    middlebrook.set_defaults(run=run_loop)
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
