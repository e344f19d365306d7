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

All figures are on the schematic (no block is drawn yet), from `signoff run signoff/peptrack.toml`
at tt (1.20 V, 27 C), ss (1.08 V, -40 C, wcs passives) and ff (1.32 V, 85 C, bcs passives) on
2026-12-24. Mismatch rows run fixed seeds at tt. `build/signoff/peptrack/spec/values.csv` holds
every value of a run.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| held error from power-up, fine mode | at most 10 mV | 2.26 mV | 2.35 mV | 2.07 mV |
| gate-source spread, 0.35 to 0.85 V | at most 100 mV | 52.5 mV | 77.5 mV | 74.6 mV |
| SFDR fine mode, 19.0625 MHz | at least 66 dBc | 79.0 dBc | 84.4 dBc | 74.6 dBc |
| SFDR fast mode, 71.25 MHz | at least 56 dBc | 70.2 dBc | 65.3 dBc | 64.9 dBc |
| sampled differential noise at 85 C (estimate) | at most 110 uV | 99.7 uV | 94.5 uV | 104.8 uV |
| supply ripple rejection, fine mode, 10 samples | at least 40 dB | 52.1 to 54.5 dB | | |
| supply ripple rejection, fast mode, 10 samples | at least 40 dB | 51.9 to 54.9 dB | | |
| differential pedestal, 3 sigma of 30 samples | within 2 mV | -0.28 to 0.40 mV | | |
| largest device voltage at 1.32 V | at most 1.40 V | 1.42 V | 1.43 V | 1.42 V |
| power, fine mode | at most 200 uW | 22.3 uW | | |
| power, fast mode | at most 600 uW | 88.8 uW | | |
| clock gap, phi1 falling to phi2 rising | 100 to 400 ps | 185 ps | 303 ps | 132 ps |
| clock gap, phi2 falling to phi1 rising | 100 to 400 ps | 237 ps | 385 ps | 167 ps |
| fast-mode SFDR spread over four start states | at most 1 dB | 0.10 dB | 0.06 dB | 0.14 dB |

The last three rows are the project's own, for the clock generator and the disabled bottom
plates. The largest device voltage is not met yet, and the extracted core, the behavioural model and
its agreement are not built. `signoff/pending` lists every open item with its reason. Supply
ripple with the 71.25 MHz tone (fast mode) gives sidebands 33.7 to 34.4 dB below the ripple,
because the ripple moves the sampling instant. The gain from input to held value is 0.995 in
fine mode, which SFDR does not see. From power-up in fast mode (`signoff sim signoff/peptrack.toml
track --corner tt`) the cell holds with a gain of 0.976 and 0.06 mV offset, so its held error of
12.1 mV is the switch's gate charge on the smaller bank, a linear gain error.

## Use

The project needs `signoff`, the sign-off command of this machine, with ngspice, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3.11 with numpy and pytest. `signoff` judges the design, and only
its last line SIGNOFF PASS means signed off.

```
make sim CORNER=tt MODE=fine     # SFDR and pedestal of one corner (MODE=fast for fast mode)
make test                        # measurement tests, signoff run on every configuration, open items
```

`make psr MODE=fast` prints the ripple rejection, and `make noc CORNER=ss` the clock gaps.
`make layout`, `make model` and `make spectra` stop with a message until those parts exist.

## Files

| folder | contents |
|---|---|
| cells/ | the blocks as hand-written SPICE, one a file |
| benches/ | ngspice decks, one a bench, with the shared source, clock and load in fixture.spice |
| measure/ | raw-file reader, coherent FFT and SFDR, held-value sampler, pedestal, stress scan |
| tests/ | pytest tests of measure/, with their inputs in tests/cases/ |
| signoff/ | configuration, the locked limits and the open items |
| doc/ | design review, design notes and recorded runs |
