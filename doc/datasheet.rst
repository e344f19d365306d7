peptrack datasheet
==================

peptrack is a pseudo-differential track-and-hold for the baseband ADC of a radio
receiver, on IHP SG13G2 with sg13_lv devices and cap_cmim capacitors. Each side
tracks its input onto the top plates of a capacitor bank through one NMOS switch
whose gate is bootstrapped to hold its gate-source voltage, and with it its
on-resistance, nearly constant over the input. The falling clock edge opens the
switch and takes the sample, and the top plate holds it for the comparator. One
non-overlapping clock generator serves both sides. Both sides therefore sample at
the same instant, and even-order errors cancel between them. The static pin spd selects fine
mode (1.0 pF per side, 40 MS/s) or fast mode (0.25 pF per side, 160 MS/s). There
is no trim, and every figure below is untrimmed.

Block diagram
-------------

::

    vinp ──┬───────────[peptrack_switch]──┬── outp ──> comparator gate
           └─[peptrack_boot]── gate ──┘   │
                                    [peptrack_bank] 4 x 250 fF, mode switches at the bottom plates
    clk ──>[peptrack_noc]── phi1 phi1_n phi2 ──> both drivers
    spd ─────────────────────────────────────> both banks
    vinn ── (the same core) ─────────────────── outn ──> comparator gate

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - peptrack_boot
     - Gate-bootstrap driver of ten transistors (M1 to M10) and a 600 fF
       cap_cmim (CB). In hold CB is charged to vdd. In track it is placed
       between the input and the switch's gate. M4 relieves the stress on
       the pull-down M3, and M9 is a dummy switch for load balance.
   * - peptrack_switch
     - The sampling switch, one sg13_lv NMOS of 20 um in ten fingers, L 0.13 um.
   * - peptrack_bank
     - Four 250 fF cap_cmim units whose top plates form the held node. The
       mode switches sit at the bottom plates.
   * - peptrack_noc
     - Two-phase non-overlapping clock generator built from cross-coupled NAND
       gates. It makes phi1 and phi1_n (track) and phi2 (hold).
   * - peptrack_core
     - One side: peptrack_boot, peptrack_switch and peptrack_bank. This is the
       drawn and extracted block.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - analog in
     - Input, 0.6 V common mode, 1.0 Vpp differential (0.35 to 0.85 V on each
       side). The benches drive it from 25 ohm a side.
   * - outp, outn
     - analog out
     - Top plates of the banks. Valid in hold, from 1 ns after clk falls until
       clk rises, except the first held value after power-up (see Timing). Each is loaded in the benches by the gate of an sg13_lv input
       device (W 4 um, L 0.13 um) of a clocked comparator.
   * - clk
     - in
     - Sampling clock, 50% duty. High tracks, and the falling edge samples.
   * - spd
     - in, static
     - 0 selects fine mode, 1 selects fast mode.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V. vss is the substrate.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * -
     - Fine mode (spd = 0)
     - Fast mode (spd = 1)
   * - Sample rate
     - 40 MS/s
     - 160 MS/s
   * - Sampled capacitance per side
     - 1.0 pF, four units
     - 0.25 pF, unit 0 alone
   * - Disabled units
     - none
     - Units 1 to 3, each bottom plate tied to the held node by a
       transmission gate
   * - Test tone of the SFDR rows
     - 19.0625 MHz (bin 61 of 128)
     - 71.25 MHz (bin 57 of 128)

In fast mode the disabled units hold no charge, because their bottom plates
follow the top plate, and they only add their junctions and wiring to the held
node. spd must be static while the cell samples.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - Fine mode
     - Fast mode
   * - Clock period
     - 25 ns
     - 6.25 ns
   * - Track time, clk high less the gaps
     - about 12 ns
     - about 2.8 ns
   * - Sampling instant
     - falling edge of clk
     - falling edge of clk
   * - Output valid
     - 1 ns after clk falls, until clk rises
     - 1 ns after clk falls, until clk rises
   * - Gap between phi1 and phi2, at both ends
     - 100 to 400 ps
     - 100 to 400 ps
   * - Held value read in the benches
     - 0.45 of the period after clk falls
     - 0.45 of the period after clk falls

The falling edge of clk reaches phi1_n through at most three gates, because that
path sets the sampling instant and its delay follows vdd. The benches drive clk
from a pulse source with 50 ps edges behind 50 ohm. Their comparator is reset
until 0.46 of the period after the sampling edge, and the held value is read at
0.45, just before it fires. The transient benches ramp vdd from empty
capacitors with clk high, and the fast-mode SFDR bench also starts with clk low
and with the disabled bottom plates set.

After power-up the first held value is not valid when clk is high through the
supply ramp, because CB is charged only in hold. With clk low through the ramp
the first held value is valid. No bench reads the first held value: the
function rows count from the fifth, and the other benches from the third or
later.

Operating conditions and corners
--------------------------------

The supply range is 1.08 to 1.32 V and the temperature range is -40 to 85 C.
Figures are given at three corners:

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 20 25

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.08 V
     - -40 C
     - wcs
   * - ff
     - fast
     - 1.32 V
     - 85 C
     - bcs

Three rows set their own conditions. The noise row runs at 85 C at each corner,
the overstress row at 1.32 V at each corner, and a second overstress row at the
slow process, 1.32 V and 85 C. The mismatch rows run fixed
seeds at tt, and the ripple rows run the same seeds at ss and ff too.

Results
-------

Every figure in the two tables of rows below is from one run, called the CI run
here. It is the ``.ci/run`` of 2026-12-26 on a clean clone of commit 2bfb567,
which ran ``signoff run`` on ``signoff/peptrack.toml`` and
``signoff/peptrack_core.toml``. The view is the netlist that the figure was
simulated on:

- extracted core: the drawn peptrack_core as Magic extracts it, with the clock
  generator on its schematic. Every bench of the whole cell uses this view.
- schematic: the hand-written SPICE, with junction areas and estimated wire
  loads on the blocks that are not drawn.
- model: the real-number SystemVerilog model.

Note that signoff's own ``values.csv`` and ``table.md`` label every row of
``signoff/peptrack.toml`` "schematic", because the clock generator stays on its
schematic, while its netlist of peptrack_core is the extraction.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

These rows are locked in ``signoff/peptrack.limits.toml`` and
``signoff/peptrack_core.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 11 11 11 15 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - View
     - Run
   * - function_typical: held error from power-up, fine mode
     - at most 10 mV
     - 3.99 mV
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - function: held error from power-up, fine mode
     - at most 10 mV
     - 3.99 mV
     - 4.02 mV
     - 3.71 mV
     - extracted core
     - CI run
   * - vgs_spread: switch VGS over 0.35 to 0.85 V, whole cell
     - at most 100 mV
     - 54.2 mV
     - 46.4 mV
     - 84.1 mV
     - extracted core
     - CI run
   * - core_vgs_spread: switch VGS over 0.35 to 0.85 V, core alone
     - at most 100 mV
     - 54.1 mV
     - 42.1 mV
     - 83.7 mV
     - extracted core
     - CI run
   * - sfdr_fine: SFDR, fine mode, 19.0625 MHz
     - at least 66 dBc
     - 98.9 dBc
     - 92.9 dBc
     - 84.6 dBc
     - extracted core
     - CI run
   * - sfdr_fine_stretch: the same figure (stretch row, gates nothing)
     - at least 72 dBc
     - 98.9 dBc
     - 92.9 dBc
     - 84.6 dBc
     - extracted core
     - CI run
   * - sfdr_fast: SFDR, fast mode, 71.25 MHz
     - at least 56 dBc
     - 74.6 dBc
     - 65.4 dBc
     - 71.3 dBc
     - extracted core
     - CI run
   * - noise_fine: sampled differential noise, fine mode, 85 C (estimate)
     - at most 110 uV rms
     - 96.0 uV
     - 90.9 uV
     - 100.5 uV
     - extracted core
     - CI run
   * - psr_fine: rejection of 10 MHz ripple on vdd, fine mode, 10 mismatch
       samples
     - at least 40 dB
     - 53.1 to 54.6 dB
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - psr_fast: the same in fast mode
     - at least 40 dB
     - 53.8 to 56.5 dB
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - pedestal_fine: differential pedestal, fine mode, mean plus and minus
       3 sigma of 30 mismatch samples
     - within 2 mV
     - -0.17 to 0.18 mV
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - overstress: largest \|VGS\|, \|VGD\| or \|VDS\| at 1.32 V, both modes
     - at most 1.40 V
     - 1.380 V
     - 1.386 V
     - 1.379 V
     - extracted core
     - CI run
   * - power_fine: supply power, fine mode, full-scale input
     - at most 200 uW
     - 29.1 uW
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - power_fast: supply power, fast mode, full-scale input
     - at most 600 uW
     - 116.2 uW
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - model_agreement: model's fine-mode SFDR against the transistors'
     - within 3 dB
     - 0.51 dB
     - 0.00 dB
     - 0.09 dB
     - model and extracted core
     - CI run

Every row is met at every corner. The overstress row leaves 13.6 mV at ss. The
SFDR rows take 128
held samples after 4 settling cycles into a coherent FFT with no window. SFDR is
the fundamental over the largest other bin, DC excluded.

The noise figure is an estimate from .noise and kT/C, not a transient noise
simulation, because ngspice has no periodic noise analysis and its devices are
silent in transient. It is the larger of two numbers: the .noise of the voltage
across each side's bank in track (top plate less the mean of the four bottom
plates), integrated to 100 GHz, and 2kT/(C + Ctop) from the netlist's
capacitance at the corner.

The ripple rows apply 20 mV of 10 MHz ripple on vdd with a full-scale DC input
and compare it with its component in the differential held value. Each ripple
bench runs one record from power-up, first with the positive input (0.85 V on
vinp, 0.35 V on vinn) and then with the inputs swapped. Fast mode reads 16 held
values of each input and fine mode 4, one ripple period each, after a few
settling cycles. The specification's rows take the positive input at tt,
and the project's rows below take the negative input and the other corners.

Rows of the project
~~~~~~~~~~~~~~~~~~~

These rows are the project's own, in ``signoff/peptrack.toml``. They gate the
project's CI as the specification's rows do.

.. list-table::
   :header-rows: 1
   :widths: 28 12 11 11 11 15 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - View
     - Run
   * - gap_fall: phi1 falling to phi2 rising
     - 100 to 400 ps
     - 189 ps
     - 299 ps
     - 135 ps
     - schematic
     - CI run
   * - gap_rise: phi2 falling to phi1 rising
     - 100 to 400 ps
     - 240 ps
     - 373 ps
     - 174 ps
     - schematic
     - CI run
   * - start_states: fast-mode SFDR spread over four start states
     - at most 1 dB
     - 0.10 dB
     - 0.02 dB
     - 0.04 dB
     - extracted core
     - CI run
   * - bottom_plates: lowest voltage of a disabled bottom plate, fast mode
     - at least -0.1 V
     - 0.30 V
     - 0.31 V
     - 0.30 V
     - extracted core
     - CI run
   * - feedthrough_fast: hold-mode feedthrough, fast mode
     - at most -40 dB
     - -42.6 dB
     - -43.1 dB
     - -42.0 dB
     - extracted core
     - CI run
   * - feedthrough_fine: hold-mode feedthrough, fine mode
     - at most -40 dB
     - -52.4 dB
     - -53.1 dB
     - -51.6 dB
     - extracted core
     - CI run
   * - overstress_hot: the overstress row at ss, 1.32 V and 85 C
     - at most 1.40 V
     - not a corner of this row
     - 1.385 V
     - not a corner of this row
     - extracted core
     - CI run
   * - sfdr_fast_short: SFDR, fast mode, 65 MHz (bin 13 of 32)
     - at least 56 dBc
     - 73.1 dBc
     - 65.0 dBc
     - 71.4 dBc
     - extracted core
     - CI run
   * - model_sfdr: the model's own fine-mode SFDR
     - at least 66 dBc
     - 98.4 dBc
     - 92.9 dBc
     - 84.7 dBc
     - model
     - CI run
   * - psr_fine_corners: ripple rejection, fine mode, positive input, 10
       mismatch samples
     - at least 40 dB
     - see psr_fine
     - 55.1 to 56.6 dB
     - 51.9 to 53.3 dB
     - extracted core
     - CI run
   * - psr_fine_negative: the same with the negative input
     - at least 40 dB
     - 53.2 to 54.6 dB
     - 55.0 to 56.7 dB
     - 51.8 to 53.3 dB
     - extracted core
     - CI run
   * - psr_fast_corners: ripple rejection, fast mode, positive input, 10
       mismatch samples
     - at least 40 dB
     - see psr_fast
     - 50.7 to 53.7 dB
     - 56.3 to 60.3 dB
     - extracted core
     - CI run
   * - psr_fast_negative: the same with the negative input
     - at least 40 dB
     - 53.9 to 56.5 dB
     - 51.7 to 53.7 dB
     - 57.2 to 62.3 dB
     - extracted core
     - CI run

The gap rows keep M8 and M1 from conducting together (short end) and keep
track time in fast mode (long end), and come from the clock generator's own
bench. Hold-mode feedthrough is the change of the held value against a 0.5 V
differential input step in hold. Its -40 dB bound keeps a full-scale step within
the 1% of full scale that the function rows allow. The model's own SFDR row
holds the model to the specification's 66 dBc, so that a slip in a block moves
a checked figure of the model. The second overstress row holds the crossing of
the ranges with the least margin, and the 65 MHz row holds the fast-mode limit
at a second tone on a 32-point record, the shortest that shows the switch's
on-resistance. psr_tone, a stretch row that gates nothing, gives the sidebands
of the ripple on a full-scale 71.25 MHz tone in fast mode, three mismatch
samples at tt: 32.7 to 32.9 dB below the ripple, under its 40 dB.

Other figures
~~~~~~~~~~~~~

These figures gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Source
   * - Fast-mode SFDR with the held value read at 0.15 of the period, ss
     - 71.4 dBc
     - CI run
   * - Delay from clk falling to phi1_n rising, tt, ss and ff
     - 112, 165 and 83 ps
     - CI run
   * - Largest device voltage at 1.32 V at the crossings of process and
       temperature (ss at 85 C, ff at -40 C, tt at -40 and 85 C)
     - 1.385 V at most
     - ``doc/runs.rst``
   * - Weakest crossings of the specification's ranges: fast-mode SFDR at
       ss with bcs passives, gate-source spread at ff with wcs passives
     - 62.2 dBc and 73.7 mV
     - ``doc/runs.rst``
   * - Drawn core, one side
     - 80.06 by 40.53 um, 3245 um2
     - ``make gds``, bounding box
   * - Extracted wiring on the switch's gate node and on the held node
     - 14.4 fF and 109.7 fF
     - ``make layout``

With the tone the rejection is about 20 dB lower than with a DC input, because
the ripple moves the sampling instant through the delay from clk to the
switch's gate. The held node carries 109.7 fF of wiring because a Metal4 shield
lies under the bank, so that each disabled bottom plate faces the held node
rather than the substrate.

Device voltages
---------------

The overstress row counts \|VGS\|, \|VGD\| and \|VDS\| of every device. The
sg13_lv models also give 1.6 V as the gate-bulk and drain-bulk limits (VGB and
VDB), and their own safe-operating-area check is off by default. In track the
gates of the sampling switch, M8, M9 and M10 sit on the boosted node, about
2.0 V above the substrate at 1.32 V. They pass the gate-bulk limit only because
the inversion layer under each gate screens the oxide from the substrate while
the device conducts. M4's drain is on the same node, so its drain-bulk junction
is above the 1.6 V limit in track. That is a junction voltage, which no
inversion layer screens, and no row of the specification counts it. One run of
the stress bench with the models' check on (SWSOA = 1), before the overstress
redesign, is recorded in ``doc/runs.rst``.

The overstress figures hold with vdd at 1.32 V. When vdd falls while the
boosted node is charged (clk high, or a fast fall with clk running), that node
keeps its charge, and M4 and M2 exceed 1.40 V and the models' 1.6 V until it
discharges. No bench removes vdd; this comes from transient runs outside the
benches.

At ss and 1.32 V the largest voltage is 1.386 V, across the pull-down of the
clock generator's pre-driver (xpre1) as track_n rises at the sampling edge. The
clock generator's light nodes carry gate loads that hold them near their rails
against the edges that couple into them. The driver's worst devices reach
1.384 V (M4 of the n side) and 1.378 V (M7), and the bank's 1.362 V.

Behavioural model
-----------------

``model/peptrack.sv`` is a real-number SystemVerilog model of the whole cell
with the top cell's ports (vinp, vinn, outp and outn as reals, clk and spd as
logic). Supplies, corner and fitted coefficients are parameters. Each side
follows these equations, where u is the source voltage of the side, x = u -
0.6 V, d the move of u since clk rose (when the gate node is boosted) and C
the held capacitance of the mode.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Equation
   * - Tracking (clk high)
     - dv/dt = (u - v) / tau, with tau = rsource (cin + C) + Ron(x) C and
       Ron(x) = r0 + r1 x + r2 x^2
   * - Sampling instant
     - clk's falling edge plus delay(x, d) = d0 + d1 x + d2 x^2 + d (c0 + c1 x
       + c2 x^2)
   * - Held value
     - v at the sampling instant, plus pedestal(x, d) = p0 + p1 x + p2 x^2 +
       p3 x^3 + d (b0 + b1 x + b2 x^2), plus m times the step of u between
       this sample and the last, plus kT/C noise
   * - Hold (clk low)
     - out = held + drift (t - ts) + g (u(t) - u(ts))

``model/fit.py`` takes every coefficient at one corner from transient runs of
the whole cell with the extracted core. The linear terms come from a short
record: the settling of a 10 mV step in track at 0.35, 0.6 and 0.85 V (Ron and
cin), a known charge pushed into the held nodes in hold (C), steps in hold (g
and drift), and ramps through the sampling edge at the common mode, which give
the delay over which the drift and g are taken off. The pedestal, memory and
delay terms of fine mode come from 32-point coherent records of full-scale
sines at 3.75 and 16.25 MHz (bins 3 and 13 of 32), fitted sample by sample on
both sides. The terms that follow the input's slope appear in quadrature with
the static ones at the third harmonic, and in proportion to the tone, so the
two tones separate them. Fast mode takes its pedestal from seven levels, each
after a sample at the mirrored level. The model bench runs the fit, the model
in Icarus and the transistors on the 128-point fine-mode record at
19.0625 MHz, which the fit never reads, and prints the model's SFDR and its
difference from the transistors'. A second bench, ``model_own``, runs the fit
and the model alone for the model's own row. The model runs without
its kT/C noise there, because at ss one seed's largest noise bin lies above the
third harmonic (``doc/runs.rst``). An unknown spd, an unknown clk or a held
node that has not tracked for 20 time constants since power-up gives an unknown
output (not a number). ``model/check.sv`` checks power-up, both modes, a mode
change and two resets (clk held high) against the model's own equations and
the specification's 10 mV function limit, and fails on any unknown output
after a reset.

Curves
------

The curves were made by ``python3 doc/plots.py``, which reads the raw files of
a signoff run with the project's measurement package (``measure/``) and writes
``doc/plots/``. They come from the CI run:

.. code-block:: sh

   python3 doc/plots.py CLONE/build/signoff/peptrack --gds CLONE/build/layout/peptrack_core.gds

``doc/plots/sources.txt`` lists the run folder of each plot. The script checks
every SFDR, VGS spread and feedthrough that it computes against the run's
``values.csv`` and stops on a difference above 0.01 dB (0.01 mV for the
spread). The SFDR, VGS spread, feedthrough and power figures of these runs
agree with the CI run's to the digits given in the tables. After a whole
``signoff run``, ``make plots`` remakes every curve from
``build/signoff/peptrack``.

.. figure:: plots/spectrum_fine.png

   Fine-mode spectrum at tt on the extracted core, from
   the ``sfdr_fine`` bench: 128 held samples of the
   19.0625 MHz tone at 40 MS/s, read at 0.45 of the period.

.. figure:: plots/spectrum_fast.png

   Fast-mode spectrum at tt on the extracted core, from
   the ``sfdr_fast`` bench (the record that starts with clk high): 128 held samples of the
   71.25 MHz tone at 160 MS/s, read at 0.45 of the period.

.. figure:: plots/vgs.png

   Gate-source voltage of the sampling switch late in each track phase against
   the input, both sides, at tt, ss and ff on the extracted core, from
   the ``boost`` bench (fast mode, the input stepped
   from 0.35 to 0.85 V). The figure at the right of each curve is its spread.
   The first counted point is the third track phase after power-up.

.. figure:: plots/sfdr_read.png

   SFDR against the instant at which the held value is read, from 0.05 to 0.45
   of the period after the sampling edge, at tt, ss and ff on the extracted
   core, from the raw files of the ``sfdr_fine`` and ``sfdr_fast`` benches. The dashed line is the read instant of the rows, the
   solid line the comparator's fire instant and the dotted line the
   specification's limit. The shaded part lies before the output is valid
   (1 ns after the sampling edge).

.. figure:: plots/feedthrough.png

   Hold-mode feedthrough at tt on the extracted core, from
   the ``feedthrough`` bench. The moving record steps
   the differential input from +0.25 to -0.25 V between 0.1 and 0.46 of the
   period after each sampling edge, and the static record holds it at +0.25 V.
   The lower panels show the differential output of the moving record less
   that of the static one. Solid lines mark the sampling edges, and dashed
   lines the read instants.

.. figure:: plots/layout.png

   The drawn core (one side), built by ``make gds`` from
   ``layout/peptrack_core.py`` at commit 2bfb567 and drawn with the kit's
   KLayout layer properties. CB is on the left, the driver and the switch in
   the middle, and the bank of four units on the right.

.. figure:: plots/model_spectrum.png

   The model's fine-mode spectrum (orange) beside the transistors' (blue) at
   tt, ss and ff, from the model bench: the 128-point record of the 19.0625
   MHz tone, the model fitted at each corner and run without kT/C noise. The
   model's floor lies near -170 dBc because it is noiseless, and the
   transistors' near -130 dBc is the simulator's own error.

What is open
------------

``signoff/pending`` lists every open item. In plain words:

- The noise bench's integral to 1000 GHz lies 2.8 to 3.0% above the integral to
  100 GHz on the extracted core (98.8 against 96.0 uV at tt), outside the 2%
  that the design review asks of the three upper limits. Both are below the
  110 uV limit.
- The planted slip of the switch's width (2 um for 20 um) reads 56.7 dBc at ss
  on the 65 MHz row, inside its 56 dBc limit, so that fault is a listed miss.
  The specification's 71.25 MHz row reads 55.1 dBc with it, and the model's
  own row catches the same slip.
- The whole CI took 227.4 core-minutes of CPU on 8 cores, over the 220 that a
  2-core machine runs in CI's 120 minutes.
- The stretch row on the ripple sidebands of a full-scale tone reads 32.7 dB
  against 40 dB.
- The buffered cell, peptrack_fa, is a first cut with open rows, which the
  README lists.
