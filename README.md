# peptrack

peptrack is a pseudo-differential bootstrapped track-and-hold for the baseband ADC of a radio
receiver, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors, 1.08 to 1.32 V, -40 to 85 C).
Each side tracks its input onto the top plates of a cap_cmim bank through one NMOS switch whose
gate is bootstrapped, so that its gate-source voltage stays nearly constant over the input. The
falling clock edge opens the switch and takes the sample, and the top plate holds it for the
comparator. The static pin spd selects fine mode (1.0 pF per side, 40 MS/s) or fast mode
(0.25 pF per side, 160 MS/s).

```
 vinp ──┬───────────[peptrack_switch]──┬── outp ──> comparator gate
        └─[peptrack_boot]── gate ──┘   │
                                 [peptrack_bank] 4 x 250 fF, mode switches at the bottom plates
 clk ──>[peptrack_noc]── phi1 phi1_n phi2 ──> both drivers
 spd ─────────────────────────────────────> both banks
 vinn ── (the same core) ─────────────────── outn ──> comparator gate
```

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | analog in | 0.6 V common mode, 1.0 Vpp differential (0.35 to 0.85 V a side) |
| outp, outn | analog out | top plates of the banks, valid in hold from 1 ns after clk falls |
| clk | in | sampling clock, 50% duty, high tracks, the falling edge samples |
| spd | in, static | 0 selects fine mode, 1 selects fast mode |
| vdd, vss | supply | 1.08 to 1.32 V, vss is the substrate |

## Results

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

The direct cell's CI is not yet within the 15 minutes that the CPU budget gives it: the `.ci/run`
above took 34 min 35 s on 8 cores, 29 min of it in the spec check (`doc/runs.rst`). The buffered
cell (peptrack_fa, a flip-around hold amplifier with common-mode feedback that drives a pipeline
stage) is the specification's later work, and its configuration is not built yet.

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
```

`make psr MODE=fast` prints the ripple rejection, and `make noc CORNER=ss` the clock gaps. `sim`,
`psr` and `noc` build the core's GDS first when it is missing, since every bench simulates the
extracted core. `make gds` runs the layout script alone. `make seeds` runs the model's agreement
record at ss over ten seeds of kT/C noise, and `make plots RUN=build/signoff/peptrack` draws the
datasheet's curves from a signoff run.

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
| measure/ | raw-file reader, coherent FFT and SFDR, held-value sampler, pedestal, stress scan |
| model/ | the real-number model, its fit, the model bench, its testbenches and the long records |
| layout/ | the core's layout script, the own LU.b and wide-metal check, LVS netlist and capacitance helpers |
| tests/ | pytest tests of measure/, layout/ and model/, with their inputs in tests/cases/, and the fault patches in tests/faults/ |
| signoff/ | configurations, the locked limits, the open items, and the crossings run outside CI |
| doc/ | datasheet and its curves (with the script that draws them), design review, design notes and recorded runs |
