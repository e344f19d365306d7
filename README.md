# peptrack

peptrack is a pseudo-differential bootstrapped track-and-hold for the baseband ADC of a radio
receiver, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors, 1.08 to 1.32 V, -40 to 85 C). It
comes as two top cells that share the drawn core (bootstrap driver, switch and cap_cmim bank) and
the design of the clock generator. In both, the static pin spd selects fine mode (1.0 pF per side,
40 MS/s) or fast mode (0.25 pF per side, 160 MS/s).

| cell | holds the sample | drives | state |
|---|---|---|---|
| peptrack, the direct cell | on the banks' top plates | a comparator | drawn core, every row met; SIGNOFF OPEN, because one planted fault is a listed miss |
| peptrack_fa, the buffered cell | on the banks' bottom plates, read out by a flip-around amplifier with common-mode feedback | a pipeline stage | first cut: the drawn core with every other block as schematic transistors and wire estimates, measured at every corner, with open rows in `signoff/pending` |

## Direct cell

Each side tracks its input onto the top plates of a cap_cmim bank through one NMOS switch whose
gate is bootstrapped, so that its gate-source voltage stays nearly constant over the input. The
falling clock edge opens the switch and takes the sample, and the top plate holds it for the
comparator.

```
 vinp ──┬───────────[peptrack_switch]──┬── outp ──> comparator gate
        └─[peptrack_boot]── gate ──┘   │
                                 [peptrack_bank] 4 x 250 fF, mode switches at the bottom plates
 clk ──>[peptrack_noc]── phi1 phi1_n phi2 ──> both drivers
 spd ─────────────────────────────────────> both banks
 vinn ── (the same core) ─────────────────── outn ──> comparator gate
```

### Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | analog in | 0.6 V common mode, 1.0 Vpp differential (0.35 to 0.85 V a side) |
| outp, outn | analog out | top plates of the banks, valid in hold from 1 ns after clk falls; after power-up the first held value is not valid when clk is high through the supply ramp, because CB is charged only in hold (the benches count from the fifth held value in the function rows, and from the third or later elsewhere) |
| clk | in | sampling clock, 50% duty, high tracks, the falling edge samples |
| spd | in, static | 0 selects fine mode, 1 selects fast mode |
| vdd, vss | supply | 1.08 to 1.32 V, vss is the substrate |

### Results

The datasheet, with its curves, is [doc/datasheet.rst](doc/datasheet.rst).

The core (peptrack_core: bootstrap driver, switch and bank) is drawn by `layout/peptrack_core.py`,
clean in the kit's KLayout DRC, matched in the kit's KLayout LVS and in signoff's Magic and netgen
LVS, and every bench of the whole cell simulates its Magic extraction with the clock generator on
its schematic. The figures are from the `.ci/run` of 2026-12-26 on a clean clone of commit 2bfb567
(`signoff run` on `signoff/peptrack.toml`, SIGNOFF OPEN with every row met and one planted fault a
listed miss, and on `signoff/peptrack_core.toml`, SIGNOFF PASS), at tt (1.20 V, 27 C), ss (1.08 V,
-40 C, wcs passives) and ff (1.32 V, 85 C, bcs passives). Mismatch rows run fixed seeds at tt, and
the ripple rows run the same ten seeds at ss and ff as well. `build/signoff/peptrack/spec/values.csv`
holds every value of a run. "Extracted core" means the drawn core extracted, with the clock
generator's schematic.

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| held error from power-up, fine mode | at most 10 mV | 3.99 mV | 4.02 mV | 3.71 mV | extracted core |
| gate-source spread, 0.35 to 0.85 V, whole cell | at most 100 mV | 54.2 mV | 46.4 mV | 84.1 mV | extracted core |
| gate-source spread, core alone | at most 100 mV | 54.1 mV | 42.1 mV | 83.7 mV | extracted core |
| SFDR fine mode, 19.0625 MHz | at least 66 dBc | 98.9 dBc | 92.9 dBc | 84.6 dBc | extracted core |
| SFDR fast mode, 71.25 MHz | at least 56 dBc | 74.6 dBc | 65.4 dBc | 71.3 dBc | extracted core |
| sampled differential noise at 85 C (estimate) | at most 110 uV | 96.0 uV | 90.9 uV | 100.5 uV | extracted core |
| supply ripple rejection, fine mode, 10 samples | at least 40 dB | 53.1 to 54.6 dB | | | extracted core |
| supply ripple rejection, fast mode, 10 samples | at least 40 dB | 53.8 to 56.5 dB | | | extracted core |
| differential pedestal, 3 sigma of 30 samples | within 2 mV | -0.17 to 0.18 mV | | | extracted core |
| largest device voltage at 1.32 V | at most 1.40 V | 1.380 V | 1.386 V | 1.379 V | extracted core |
| power, fine mode | at most 200 uW | 29.1 uW | | | extracted core |
| power, fast mode | at most 600 uW | 116.2 uW | | | extracted core |
| model against transistors, fine-mode SFDR | within 3 dB | 0.51 dB | 0.00 dB | 0.09 dB | model and extracted core |
| supply ripple rejection, fine mode, positive input, 10 samples | at least 40 dB | as the row above | 55.1 to 56.6 dB | 51.9 to 53.3 dB | extracted core |
| supply ripple rejection, fine mode, negative input, 10 samples | at least 40 dB | 53.2 to 54.6 dB | 55.0 to 56.7 dB | 51.8 to 53.3 dB | extracted core |
| supply ripple rejection, fast mode, positive input, 10 samples | at least 40 dB | as the row above | 50.7 to 53.7 dB | 56.3 to 60.3 dB | extracted core |
| supply ripple rejection, fast mode, negative input, 10 samples | at least 40 dB | 53.9 to 56.5 dB | 51.7 to 53.7 dB | 57.2 to 62.3 dB | extracted core |
| largest device voltage at 1.32 V and 85 C | at most 1.40 V | | 1.385 V | | extracted core |
| clock gap, phi1 falling to phi2 rising | 100 to 400 ps | 189 ps | 299 ps | 135 ps | schematic |
| clock gap, phi2 falling to phi1 rising | 100 to 400 ps | 240 ps | 373 ps | 174 ps | schematic |
| fast-mode SFDR spread over four start states | at most 1 dB | 0.10 dB | 0.02 dB | 0.04 dB | extracted core |
| disabled bottom plates, lowest voltage | at least -0.1 V | 0.30 V | 0.31 V | 0.30 V | extracted core |
| SFDR fast mode, 65 MHz, 32 points | at least 56 dBc | 73.1 dBc | 65.0 dBc | 71.4 dBc | extracted core |
| hold-mode feedthrough, fast mode | at most -40 dB | -42.6 dB | -43.1 dB | -42.0 dB | extracted core |
| hold-mode feedthrough, fine mode | at most -40 dB | -52.4 dB | -53.1 dB | -51.6 dB | extracted core |
| the model's own fine-mode SFDR | at least 66 dBc | 98.4 dBc | 92.9 dBc | 84.7 dBc | model |
| ripple sidebands on the 71.25 MHz tone, 3 samples (stretch) | at least 40 dB | 32.7 to 32.9 dB (missed) | | | extracted core |

The last fourteen rows are the project's own. The four ripple rows take the specification's
ripple rows to ss and ff and to the negative full-scale input, on the same ten seeds; each ripple
bench reads both inputs from one record. The overstress row at ss, 85 C and 1.32 V is the crossing
of the specification's ranges with the least margin after the clock generator's mend. The clock
generator's gaps keep M8 and M1 apart and leave track time in fast mode. The start states and the
bottom plates show that the disabled units' plates do not set fast-mode SFDR. The 65 MHz record
holds the fast-mode limit at a second tone. The hold-mode feedthrough's -40 dB keeps a full-scale
input step in hold within the 1% of full scale that the function rows allow. The model's own SFDR
is held to the specification's 66 dBc, so that a slip in a block moves a checked figure of the
model. The ripple row on the tone is a stretch row and gates nothing: the ripple moves the sampling
instant, which the rows at DC input cannot see. `signoff/pending` lists every open item with its
reason. The sampled noise is an estimate from .noise and kT/C, not a transient noise run.

Every row of the specification is met at every corner, and the fine-mode SFDR stretch row (72 dBc)
too. In fast mode at ss the bootstrapped gate node was still rising at the sampling edge with a
0.85 V input, so the held value there followed vdd more than at 0.35 V, and the ripple rejection
at ss was 37.6 dB with the negative input (36.0 dB at ss with bcs passives). M7 of the
driver is now 1.5 um, so that the node settles within track, and M2 12 um, so that CB's bottom
plate does not dip further at the start of track. The sides' ripple at ss now agrees within 5%,
the worst ripple row reads 50.7 dB, and the gate-source spread at ss fell from 83.0 to 46.4 mV
(`doc/design_notes.rst`, `doc/runs.rst`). The largest device voltage leaves 13.6 mV at ss over the
CI corners and the four crossings of process and temperature at 1.32 V. The model's nonlinear terms
come from sine records at two other tones. The held value read at 0.15 of the period instead of
0.45 gives 71.4 dBc in fast mode at ss, because charge keeps moving from the disabled units' bottom
plates in hold (`doc/design_notes.rst`). The extracted core puts 14.4 fF of wiring on the switch's
gate node and 109.7 fF on the held node, most of it from a Metal4 shield under the bank (`make
layout`). The crossings of the specification's ranges, rerun on the changed driver, miss no row;
the thinnest margins there are fast-mode SFDR at ss with bcs passives (62.2 dBc against 56 dBc)
and the gate-source spread at ff with wcs passives (73.7 mV against 100 mV), in `doc/runs.rst`.

Six planted faults are listed in the configurations, and five are caught: the bootstrap capacitor
at half its area (127.4 mV of gate-source spread at ff), the substrate ties left out, the gap's
loads on gate1 left out (86.6 ps at ff), M4 at M3's width (1.705 V at ss and 85 C), and the
switch's width slip on the model's own row (59.6 dBc at ss). The same width slip on the
transistors now reads 56.7 dBc at ss on the 65 MHz row, 0.7 dB inside its limit, where it read
49.0 dBc before the driver's change; the specification's 71.25 MHz row reads 55.1 dBc with it, but
costs too much to rerun as a fault, so that fault stands as a listed miss in `signoff/pending`.

The `.ci/run` on a clean clone of commit 2bfb567 (`CI=true`, empty HOME, 8 cores, `../shared`
beside it) took 31 min 50 s of wall time and 13 645 CPU seconds (13 593 user and 52 system, from
`/usr/bin/time`), 227.4 core-minutes, over the 220 that a 2-core machine allows in 120 minutes. The
ripple rows at ss and ff add about 13 of them. On the machine of that run the ripple benches of the
tree before took 829 CPU seconds (their 20 runs at tt) and the present ones 1 588 (their 60 runs),
so the tree before is estimated at about 215 core-minutes there, where the `.ci/run` of commit
4d36fb7 measured 180.9 on the 8-core machine of that landing. The overrun stands in `signoff/pending`
(`doc/runs.rst`).

## Buffered cell

peptrack_fa samples on the bottom plates of two peptrack cores and holds through a
fully differential flip-around amplifier that drives a pipeline stage (0.5 pF cap_cmim and two
comparator input devices a side). In track each core's switch follows its input onto node a (the
top plates), while a bottom switch holds node x (the bottom plates) at vcmx = vdd/4 and the output
resets hold the outputs at the common mode. phi1e opens the bottom switches first and takes the
sample at a node whose voltage does not follow the input, then phi1 opens the core switches, and
after the gap phi2 closes the flip switches, which put the top plates on the outputs. The amplifier
drives the outputs until x returns to vcmx, so the outputs hold the sampled input, around
vcmo = 0.455 vdd.

```
 vinp ─[core p]─ ap ─┬─ bank p ─ xp ─┬────────(-)[peptrack_ota]──── outp ──> pipeline stage
                     └─[flip p]─ outp └─[bottom p, phi1e]─ vcmx   CMFB  ──── outn ──> pipeline stage
 vinn ─[core n]─ an ── (mirror of the p side) ─ xn ─────(+)               vcmr ─[reset p, n]─ outp, outn
 clk ─>[peptrack_noc_fa]─ phi1e phi1 phi1_n phi2 phi2_n     [peptrack_bias]─ ibias vcmx vcmo vcmr ready
```

| block | file | what it is |
|---|---|---|
| peptrack_core | cells/peptrack_core.spice | the drawn core, with the bank's bottom-switch return brought out as port ref, here node x |
| peptrack_flip | cells/peptrack_flip.spice | flip switch, bootstrapped on phi2 from the output, with its own faster driver |
| peptrack_reset | cells/peptrack_reset.spice | output reset to vcmr on phi1, bootstrapped; the p side's boosted gate also closes the amplifier's first-stage short |
| bottom switch | in cells/peptrack_fa.spice | one 20 um nmos a side, x to vcmx on phi1e |
| peptrack_ota | cells/peptrack_ota.spice | two-stage Miller amplifier, pmos input pair, folded cascode first stage, nmos second stage, CMFB with its sense divided to half, spd sets its bias |
| peptrack_bias | cells/peptrack_bias.spice | constant-gm reference with start-up, poly ladder for vcmx and vcmo, vcmr for the resets, and ready, which holds the clock generator in track until the amplifier is biased |
| peptrack_noc_fa | cells/peptrack_noc_fa.spice | clock generator with phi1e two gates from clk and phi2_n falling before phi2; in fine mode it runs behind a poly rc that lines the sampling instant up with clk |

### Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | analog in | 0.6 V common mode, 1.0 Vpp differential (0.35 to 0.85 V a side) |
| outp, outn | analog out | amplifier outputs, vcmo plus and minus 0.25 V in hold, reset to the common mode in track |
| clk | in | sampling clock, 50% duty, high tracks, the falling edge samples |
| spd | in, static | 0 selects fine mode, 1 selects fast mode, and sets the amplifier's bias and the clock generator's delay |
| vdd, vss | supply | 1.08 to 1.32 V, vss is the substrate |

### Results

The figures below are from the same `.ci/run` of commit 2bfb567 (`signoff run
signoff/peptrack_fa.toml`, SIGNOFF OPEN with every failed row on the pending list), at tt (1.20 V,
27 C), ss (1.08 V, -40 C, wcs passives) and ff (1.32 V, 85 C, bcs passives). "Extracted core" means
the drawn core extracted, with every other block on its schematic and its wire estimates. Missed
figures are in bold, and each stands in `signoff/pending` with its reason. At ss the startup
bench's post stops on the common mode, so the run records neither startup nor fast-mode SFDR there;
the fast-mode SFDR at ss is the figure that the post printed before it stopped.

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| held error from power-up, fine mode (function_typical at tt) | at most 10 mV | 2.25 mV | 0.91 mV | 1.43 mV | extracted core |
| differential loop's phase margin, lower of both modes | at least 60 deg | 63.2 deg | 63.0 deg | **58.6 deg** | extracted core |
| CMFB loop's phase margin, lower of both modes | at least 45 deg | 57.2 deg | 57.8 deg | 56.1 deg | extracted core |
| output common mode within 20 mV, from power-up, later of both modes | at most 1000 ns | 124 ns | **ends 24.1 mV low** | 74 ns | extracted core |
| bias block's current after a 10 us ramp against its working point | within 10% | 0.0% | 0.0% | 0.0% | schematic |
| SFDR fine mode, 19.0625 MHz | at least 66 dBc | 90.4 dBc | 71.5 dBc | 92.1 dBc | extracted core |
| SFDR fast mode, 71.25 MHz | at least 56 dBc | 67.9 dBc | **40.4 dBc** | 70.4 dBc | extracted core |
| settling error at the end of hold, fine mode | at most 0.05% | 0.0025% | 0.0114% | 0.0017% | extracted core |
| settling error at the end of hold, fast mode | at most 0.1% | 0.064% | **0.498%** | 0.098% | extracted core |
| overshoot, larger of both modes | at most 5% | 0.59% | 0.70% | 3.57% | extracted core |
| flip switch turn-on to 90% of its VGS, fast mode | at most 0.4 ns | 0.205 ns | 0.325 ns | 0.145 ns | extracted core |
| outputs less vcmo at the end of track | within 50 mV | 12.4 mV | 30.7 mV | 17.6 mV | extracted core |
| flip driver's CB bottom plate at 1.32 V | at least -0.06 V | -0.013 V | -0.011 V | -0.013 V | schematic |
| sampled differential noise at 85 C (estimate) | at most 180 uV | **397 uV** | **376 uV** | **422 uV** | extracted core |
| supply ripple rejection, fine mode, 3 samples | at least 40 dB | 52.9 to 69.5 dB | | | extracted core |
| supply ripple rejection, fast mode, 3 samples | at least 40 dB | 44.2 to 57.3 dB | | | extracted core |
| output offset, 3 sigma of 20 samples, fast mode | within 10 mV | **-14.3 to 11.4 mV** | | | extracted core |
| largest device voltage at 1.32 V | at most 1.40 V | **1.448 V** | **1.455 V** | **1.439 V** | extracted core |
| power, fine mode | at most 800 uW | 797 uW | | | extracted core |
| power, fast mode | at most 3000 uW | 2805 uW | | | extracted core |
| clock gap, phi1 falling to phi2 rising | 100 to 400 ps | 162 ps | 253 ps | 118 ps | schematic |
| clock gap, phi2 falling to phi1 rising | 100 to 400 ps | 187 ps | 300 ps | 138 ps | schematic |
| phi1e falling before phi1 | at least 50 ps | 92 ps | 145 ps | 64 ps | schematic |
| ripple sidebands on the 65 MHz tone (stretch) | at least 40 dB | **31.1 dB** | | | extracted core |

The first six rows are the specification's (function at every corner, the loops' stability and the
two start-up rows), and function_typical is met. The planted fault, the bias block's start-up
device left out, is caught by bias_startup. In fine mode the clock generator runs behind a poly rc
that puts the sampling instant within 35 ps of clk's falling edge, where without it the top plates'
lag put it 105 to 245 ps early and the held error reached 14.7 mV at ss. At ss the fast mode is out
of time: the amplifier still slews and settles at the end of its 2.6 ns hold, which also sets the
fast-mode SFDR there. The fast-mode ripple row reads 44.2 dB in its worst sample with the shared
core's driver changed for the direct cell's ripple rows, where it read 25.9 dB before; the path
was not traced. The amplifier's noise
is 2.1 to 2.3 times the fine-mode limit, and the fine-mode power leaves it no current. The
overstress comes from the drawn core's bank, whose mode inverter lets its gate line follow the
steps of x at each flip. `doc/design_notes.rst` has the failures met while the cell came up and
the attempts on the open rows, and `doc/design_review.rst` the tests of DR26 to DR38.

## Use

The project needs `signoff`, the sign-off command of this machine, with ngspice, KLayout, Magic,
netgen, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy, pytest
and the klayout module (matplotlib and Pillow for `make plots`). `signoff` judges the design, and only its
last line SIGNOFF PASS means signed off.

```
make sim CORNER=tt MODE=fine     # SFDR and pedestal of one corner (MODE=fast for fast mode)
make layout                      # core GDS, kit DRC and LVS, Magic extraction, own LU.b and spacing check
make model CORNER=ss             # fit the model at one corner, print its SFDR and the transistors'
make spectra                     # long model records at tt, ss and ff (not in CI)
make test                        # unit tests, layout, signoff run on every configuration, open items
make fa BENCH=settling CORNER=ss # one bench of the buffered cell at one corner
```

`make psr MODE=fast` prints the ripple rejection, and `make noc CORNER=ss` the clock gaps. `sim`,
`psr` and `noc` build the core's GDS first when it is missing, since every bench simulates the
extracted core. `make gds` runs the layout script alone. `make seeds` runs the model's agreement
record at ss over ten seeds of kT/C noise, and `make plots RUN=build/signoff/peptrack` draws the
datasheet's curves from a signoff run. The buffered cell's benches are listed in
`signoff/peptrack_fa.toml`; `make fa` builds the core's GDS first, like `sim`.

The behavioural model (`model/peptrack.sv`) is real-number SystemVerilog with the top cell's ports.
`model/fit.py` takes its coefficients at one corner from simulations of the cell with the extracted
core: the capacitance, on-resistance, feedthrough and drift from a short record of levels and steps,
and the nonlinear terms from 32-point records of full-scale sines at 3.75 and 16.25 MHz, which
separate the terms that follow the input's slope from those that do not. It is compared with the
transistors at 19.0625 MHz, a tone that the fit never reads. `model/check.sv` is its self-checking
testbench, run by `make test`.

## Files

| folder | contents |
|---|---|
| cells/ | the blocks as hand-written SPICE, one a file |
| benches/ | ngspice decks, one a bench, with the shared source, clock and load in fixture.spice, and starts.py, which runs the fast-mode deck from four start states side by side |
| benches/fa/ | the buffered cell's decks, its fixture with the pipeline-stage load, and loop.py, which breaks the amplifier's loops and runs Middlebrook's injections |
| measure/ | raw-file reader, coherent FFT and SFDR, held-value sampler, pedestal, stress scan, loop gain, and the buffered cell's settling, reset, turn-on and common-mode figures |
| model/ | the real-number model, its fit, the model bench, its testbenches and the long records |
| layout/ | the core's layout script, the own LU.b and wide-metal check, LVS netlist and capacitance helpers |
| tests/ | pytest tests of measure/, layout/ and model/, with their inputs in tests/cases/, and the fault patches in tests/faults/ |
| signoff/ | configurations, the locked limits, the open items, and the crossings run outside CI |
| doc/ | datasheet and its curves (with the script that draws them), design review, design notes and recorded runs |
