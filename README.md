# peptrack

peptrack is a pseudo-differential bootstrapped track-and-hold for the baseband ADC of a radio
receiver, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors, 1.08 to 1.32 V, -40 to 85 C). It
comes as two top cells that share the drawn core (bootstrap driver, switch and cap_cmim bank) and
the design of the clock generator. In both, the static pin spd selects fine mode (1.0 pF per side,
40 MS/s) or fast mode (0.25 pF per side, 160 MS/s).

| cell | holds the sample | drives | state |
|---|---|---|---|
| peptrack, the direct cell | on the banks' top plates | a comparator | drawn core, signed off (SIGNOFF PASS) |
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
| outp, outn | analog out | top plates of the banks, valid in hold from 1 ns after clk falls |
| clk | in | sampling clock, 50% duty, high tracks, the falling edge samples |
| spd | in, static | 0 selects fine mode, 1 selects fast mode |
| vdd, vss | supply | 1.08 to 1.32 V, vss is the substrate |

### Results

The datasheet, with its curves, is [doc/datasheet.rst](doc/datasheet.rst).

The core (peptrack_core: bootstrap driver, switch and bank) is drawn by `layout/peptrack_core.py`,
clean in the kit's KLayout DRC, matched in the kit's KLayout LVS and in signoff's Magic and netgen
LVS, and every bench of the whole cell simulates its Magic extraction with the clock generator on
its schematic. The figures are from the `.ci/run` of 2026-12-25 on a clean clone of commit ec8cb1f
(`signoff run` on `signoff/peptrack.toml` and `signoff/peptrack_core.toml`, both SIGNOFF PASS), at
tt (1.20 V, 27 C), ss (1.08 V, -40 C, wcs passives) and ff (1.32 V, 85 C, bcs passives). Mismatch
rows run fixed seeds at tt. `build/signoff/peptrack/spec/values.csv` holds every value of a run.
"Extracted core" means the drawn core extracted, with the clock generator's schematic.

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| held error from power-up, fine mode | at most 10 mV | 4.10 mV | 4.11 mV | 3.81 mV | extracted core |
| gate-source spread, 0.35 to 0.85 V, whole cell | at most 100 mV | 55.4 mV | 83.0 mV | 87.9 mV | extracted core |
| gate-source spread, core alone | at most 100 mV | 55.0 mV | 76.5 mV | 87.6 mV | extracted core |
| SFDR fine mode, 19.0625 MHz | at least 66 dBc | 98.8 dBc | 93.4 dBc | 87.0 dBc | extracted core |
| SFDR fast mode, 71.25 MHz | at least 56 dBc | 74.1 dBc | 65.8 dBc | 73.8 dBc | extracted core |
| sampled differential noise at 85 C (estimate) | at most 110 uV | 96.1 uV | 91.0 uV | 100.6 uV | extracted core |
| supply ripple rejection, fine mode, 10 samples | at least 40 dB | 53.0 to 54.9 dB | | | extracted core |
| supply ripple rejection, fast mode, 10 samples | at least 40 dB | 53.7 to 55.6 dB | | | extracted core |
| differential pedestal, 3 sigma of 30 samples | within 2 mV | -0.15 to 0.17 mV | | | extracted core |
| largest device voltage at 1.32 V | at most 1.40 V | 1.380 V | 1.386 V | 1.380 V | extracted core |
| power, fine mode | at most 200 uW | 26.1 uW | | | extracted core |
| power, fast mode | at most 600 uW | 104.2 uW | | | extracted core |
| model against transistors, fine-mode SFDR | within 3 dB | 0.15 dB | 1.47 dB | 0.47 dB | model and extracted core |
| largest device voltage at 1.32 V and 85 C | at most 1.40 V | | 1.385 V | | extracted core |
| clock gap, phi1 falling to phi2 rising | 100 to 400 ps | 189 ps | 299 ps | 135 ps | schematic |
| clock gap, phi2 falling to phi1 rising | 100 to 400 ps | 240 ps | 373 ps | 174 ps | schematic |
| fast-mode SFDR spread over four start states | at most 1 dB | 0.06 dB | 0.09 dB | 0.04 dB | extracted core |
| disabled bottom plates, lowest voltage | at least -0.1 V | 0.30 V | 0.31 V | 0.30 V | extracted core |
| SFDR fast mode, 65 MHz, 32 points | at least 56 dBc | 73.0 dBc | 65.6 dBc | 73.9 dBc | extracted core |
| hold-mode feedthrough, fast mode | at most -40 dB | -42.4 dB | -43.0 dB | -41.8 dB | extracted core |
| hold-mode feedthrough, fine mode | at most -40 dB | -52.4 dB | -53.1 dB | -51.6 dB | extracted core |
| the model's own fine-mode SFDR | at least 66 dBc | 98.7 dBc | 94.8 dBc | 86.5 dBc | model |
| ripple sidebands on the 71.25 MHz tone, 3 samples (stretch) | at least 40 dB | 32.4 to 32.7 dB (missed) | | | extracted core |

The last ten rows are the project's own. The overstress row at ss, 85 C and 1.32 V is the crossing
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
too. The largest device voltage leaves 13.6 mV at ss over the CI corners and the four crossings of
process and temperature at 1.32 V, after the clock generator's light nodes were loaded and its gap
after phi1 cut to one stage (`doc/design_notes.rst`). The model's nonlinear terms now come from sine
records at two other tones, and the model follows the switch's width slip: its own row reads 60.5
dBc at ss in the faults check, where scratch transistor records read 60.7 dBc (`doc/runs.rst`). The
held value read at 0.15 of the period instead of 0.45 gives 70.5 dBc in fast mode at ss, because
charge keeps moving from the disabled units' bottom plates in hold (`doc/design_notes.rst`). The
extracted core puts 13.9 fF of wiring on the switch's gate node and 106 fF on the held node, most of
it from a Metal4 shield under the bank (`doc/runs.rst`). The crossings of the specification's
ranges, rerun on the mended cell, miss no row; the thinnest margins there are the gate-source spread
at ss with bcs passives (97.6 mV against 100 mV) and fast-mode SFDR at the same crossing (63.2 dBc
against 56 dBc), in `doc/runs.rst`. Six planted faults are listed in the configurations, and every
one is caught: the bootstrap capacitor at half its area, the substrate ties left out, the gap's
loads on gate1 left out (86.6 ps at ff), M4 at M3's width (1.700 V at ss and 85 C), and the switch's
width slip on the transistors (49.0 dBc at 65 MHz, ss) and on the model's own row (60.5 dBc at ss).

The `.ci/run` of commit ec8cb1f took 34 min 35 s on 8 cores, 29 min of it in the spec check. The
`.ci/run` on a clean clone of commit aad9d00, with the buffered cell in, took 26 min 29 s on 8
cores and 183.5 core-minutes of CPU, the direct cell's two configurations 14 min 10 s of it and the
buffered cell's 11 min 44 s (`doc/runs.rst`). In that run, after the core gained port ref, the
direct cell's rows moved from the table above by at most 0.6 dB (fast-mode SFDR 73.5 dBc at tt and
65.4 dBc at ss) and 0.03 mV (held error 4.08, 4.10 and 3.78 mV), and the buffered cell's rows
equal the table below.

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

The figures below are from `signoff sim signoff/peptrack_fa.toml BENCH --corner C -j 1` on the
working tree of 2026-12-25 before its first landing (`doc/runs.rst`, "Buffered cell: run times a
corner"), at tt (1.20 V, 27 C), ss (1.08 V, -40 C, wcs passives) and ff (1.32 V, 85 C, bcs
passives). "Extracted core" means the drawn core extracted, with every other block on its
schematic and its wire estimates. Missed figures are in bold, and each stands in `signoff/pending`
with its reason; `.ci/run` prints the same rows from its own run.

| row | limit | tt | ss | ff | view |
|---|---|---|---|---|---|
| held error from power-up, fine mode (function_typical at tt) | at most 10 mV | 2.23 mV | 0.91 mV | 1.40 mV | extracted core |
| differential loop's phase margin, lower of both modes | at least 60 deg | 63.2 deg | 63.0 deg | **58.6 deg** | extracted core |
| CMFB loop's phase margin, lower of both modes | at least 45 deg | 57.2 deg | 57.8 deg | 56.1 deg | extracted core |
| output common mode within 20 mV, from power-up, later of both modes | at most 1000 ns | 124 ns | **ends 23.2 mV low** | 99 ns | extracted core |
| bias block's current after a 10 us ramp against its working point | within 10% | 0.0% | 0.0% | 0.0% | schematic |
| SFDR fine mode, 19.0625 MHz | at least 66 dBc | 90.8 dBc | 70.8 dBc | 92.0 dBc | extracted core |
| SFDR fast mode, 71.25 MHz | at least 56 dBc | 68.7 dBc | **40.2 dBc** | 70.3 dBc | extracted core |
| settling error at the end of hold, fine mode | at most 0.05% | 0.0028% | 0.0113% | 0.0017% | extracted core |
| settling error at the end of hold, fast mode | at most 0.1% | 0.066% | **0.537%** | **0.103%** | extracted core |
| overshoot, larger of both modes | at most 5% | 0.59% | 0.64% | 3.57% | extracted core |
| flip switch turn-on to 90% of its VGS, fast mode | at most 0.4 ns | 0.205 ns | 0.323 ns | 0.145 ns | extracted core |
| outputs less vcmo at the end of track | within 50 mV | 12.7 mV | 30.6 mV | 17.6 mV | extracted core |
| flip driver's CB bottom plate at 1.32 V | at least -0.06 V | -0.013 V | -0.011 V | -0.013 V | schematic |
| sampled differential noise at 85 C (estimate) | at most 180 uV | **397 uV** | **376 uV** | **422 uV** | extracted core |
| supply ripple rejection, fine mode, 3 samples | at least 40 dB | 59.2 to 73.0 dB | | | extracted core |
| supply ripple rejection, fast mode, 3 samples | at least 40 dB | **25.9** to 54.5 dB | | | extracted core |
| output offset, 3 sigma of 20 samples, fast mode | within 10 mV | **-11.8 to 13.9 mV** | | | extracted core |
| largest device voltage at 1.32 V | at most 1.40 V | **1.451 V** | **1.452 V** | **1.441 V** | extracted core |
| power, fine mode | at most 800 uW | 794 uW | | | extracted core |
| power, fast mode | at most 3000 uW | 2793 uW | | | extracted core |
| clock gap, phi1 falling to phi2 rising | 100 to 400 ps | 162 ps | 253 ps | 118 ps | schematic |
| clock gap, phi2 falling to phi1 rising | 100 to 400 ps | 187 ps | 300 ps | 138 ps | schematic |
| phi1e falling before phi1 | at least 50 ps | 92 ps | 145 ps | 64 ps | schematic |
| ripple sidebands on the 65 MHz tone (stretch) | at least 40 dB | **32.8 dB** | | | extracted core |

The first six rows are the specification's (function at every corner, the loops' stability and the
two start-up rows), and function_typical is met. The planted fault, the bias block's start-up
device left out, is caught by bias_startup. In fine mode the clock generator runs behind a poly rc
that puts the sampling instant within 35 ps of clk's falling edge, where without it the top plates'
lag put it 105 to 245 ps early and the held error reached 14.7 mV at ss. At ss the fast mode is out
of time: the amplifier still slews and settles at the end of its 2.6 ns hold, which also sets the
fast-mode SFDR there, and at ff the fast-mode settling ends 3% over its limit. The amplifier's noise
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
