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
       clk rises. Each is loaded in the benches by the gate of an sg13_lv input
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
capacitors with clk high, and the start_states bench also covers a start with
clk low.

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

Two rows set their own conditions. The noise row runs at 85 C at each corner,
and the overstress row at 1.32 V at each corner. The mismatch rows run fixed
seeds at tt.

Results
-------

Every figure in the two tables of rows below is from one run, called the CI run
here. It is the ``.ci/run`` of 2026-12-24 on a clean clone of commit 96c237e,
which ran ``signoff run`` on ``signoff/peptrack.toml`` and
``signoff/peptrack_core.toml``.
The commits after it up to afc6bc7 change no cell, bench, layout script or
limit. The view is the netlist that the figure was simulated on:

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
     - 4.29 mV
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - function: held error from power-up, fine mode
     - at most 10 mV
     - 4.29 mV
     - 4.20 mV
     - 4.29 mV
     - extracted core
     - CI run
   * - vgs_spread: switch VGS over 0.35 to 0.85 V, whole cell
     - at most 100 mV
     - 46.1 mV
     - 52.1 mV
     - 66.0 mV
     - extracted core
     - CI run
   * - core_vgs_spread: switch VGS over 0.35 to 0.85 V, core alone
     - at most 100 mV
     - 44.7 mV
     - 45.9 mV
     - 65.7 mV
     - extracted core
     - CI run
   * - sfdr_fine: SFDR, fine mode, 19.0625 MHz
     - at least 66 dBc
     - 100.1 dBc
     - 95.2 dBc
     - 91.7 dBc
     - extracted core
     - CI run
   * - sfdr_fine_stretch: the same figure (stretch row, gates nothing)
     - at least 72 dBc
     - 100.1 dBc
     - 95.2 dBc
     - 91.7 dBc
     - extracted core
     - CI run
   * - sfdr_fast: SFDR, fast mode, 71.25 MHz
     - at least 56 dBc
     - 74.8 dBc
     - 65.9 dBc
     - 76.8 dBc
     - extracted core
     - CI run
   * - noise_fine: sampled differential noise, fine mode, 85 C (estimate)
     - at most 110 uV rms
     - 96.1 uV
     - 89.4 uV
     - 100.6 uV
     - extracted core
     - CI run
   * - psr_fine: rejection of 10 MHz ripple on vdd, fine mode, 10 mismatch
       samples
     - at least 40 dB
     - 55.1 to 56.7 dB
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - psr_fast: the same in fast mode
     - at least 40 dB
     - 55.2 to 56.8 dB
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - pedestal_fine: differential pedestal, fine mode, mean plus and minus
       3 sigma of 30 mismatch samples
     - within 2 mV
     - -0.16 to 0.17 mV
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - overstress: largest \|VGS\|, \|VGD\| or \|VDS\| at 1.32 V, both modes
     - at most 1.40 V
     - 1.424 V, not met
     - 1.442 V, not met
     - 1.415 V, not met
     - extracted core
     - CI run
   * - power_fine: supply power, fine mode, full-scale input
     - at most 200 uW
     - 21.5 uW
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - power_fast: supply power, fast mode, full-scale input
     - at most 600 uW
     - 85.8 uW
     - not a corner of this row
     - not a corner of this row
     - extracted core
     - CI run
   * - model_agreement: model's fine-mode SFDR against the transistors'
     - within 3 dB
     - not yet run
     - not yet run
     - not yet run
     - model and extracted core
     - not yet run

Every row but overstress and model_agreement is met. The SFDR rows take 128
held samples after 4 settling cycles into a coherent FFT with no window. SFDR is
the fundamental over the largest other bin, DC excluded.

The noise figure is an estimate from .noise and kT/C, not a transient noise
simulation, because ngspice has no periodic noise analysis and its devices are
silent in transient. It is the larger of two numbers: the .noise of the voltage
across each side's bank in track (top plate less the mean of the four bottom
plates), integrated to 100 GHz, and 2kT/(C + Ctop) from the netlist's
capacitance at the corner.

The ripple rows apply 20 mV of 10 MHz ripple on vdd with a positive full-scale
DC input and compare it with its component in the differential held value.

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
     - 185 ps
     - 303 ps
     - 132 ps
     - schematic
     - CI run
   * - gap_rise: phi2 falling to phi1 rising
     - 100 to 400 ps
     - 237 ps
     - 385 ps
     - 167 ps
     - schematic
     - CI run
   * - start_states: fast-mode SFDR spread over four start states
     - at most 1 dB
     - 0.14 dB
     - 0.04 dB
     - 0.13 dB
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
     - -42.4 dB
     - -43.0 dB
     - -41.8 dB
     - extracted core
     - CI run
   * - feedthrough_fine: hold-mode feedthrough, fine mode
     - at most -40 dB
     - -52.4 dB
     - -53.1 dB
     - -51.6 dB
     - extracted core
     - CI run
   * - the model's own fine-mode SFDR
     - at least 66 dBc
     - not yet run
     - not yet run
     - not yet run
     - model
     - not yet run

The gap rows keep M8 and M1 from conducting together (short end) and keep
track time in fast mode (long end), and come from the clock generator's own
bench. Hold-mode feedthrough is the change of the held value against a 0.5 V
differential input step in hold. Its -40 dB bound keeps a full-scale step within
the 1% of full scale that the function rows allow. The model's own SFDR row
holds the model to the specification's 66 dBc, so that a slip in a block moves
a checked figure of the model. It is added with the model bench.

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
     - 71.0 dBc
     - CI run
   * - Sidebands of 20 mV, 10 MHz ripple on vdd with the 71.25 MHz tone, fast
       mode, below the ripple, 10 mismatch samples at tt
     - 33.7 to 34.4 dB
     - CI run
   * - Weakest crossing of the specification's ranges: fast-mode SFDR at ss
       with bcs passives
     - 62.9 dBc
     - ``doc/runs.rst``
   * - Drawn core, one side
     - 80.06 by 40.53 um, 3245 um2
     - ``make gds``, bounding box
   * - Extracted wiring on the switch's gate node and on the held node
     - 12.3 fF and 106 fF
     - ``make layout``

With the tone the rejection is about 20 dB lower than with a DC input, because
the ripple moves the sampling instant through the delay from clk to the
switch's gate. The held node carries 106 fF of wiring because a Metal4 shield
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
inversion layer screens, and no row of the specification counts it. One run of the stress bench with the models'
check on (SWSOA = 1) is recorded in ``doc/runs.rst``.

The overstress row itself is not met. At ss and 1.32 V the largest voltage is
1.442 V, across M4 of the n side with a 0.9 V input. M6 of both sides reaches
1.429 V at each start of track, while CB's bottom plate dips below ground, and
the clock generator's lightly loaded nodes reach 1.431 V on the 50 ps clock
edge.

Curves
------

The curves were made by ``python3 doc/plots.py``, which reads the raw files of
signoff runs with the project's measurement package (``measure/``) and writes
``doc/plots/``. They are not from the CI run. They come from ``signoff sim``
runs of commit afc6bc7 on 2026-12-25, one a bench at all three corners, each
simulating the extracted core with the clock generator's schematic:

.. code-block:: sh

   make gds
   signoff sim signoff/peptrack.toml boost
   signoff sim signoff/peptrack.toml sfdr_fast
   signoff sim signoff/peptrack.toml feedthrough
   signoff sim signoff/peptrack.toml sfdr_fine
   python3 doc/plots.py build/signoff/peptrack.sim.sfdr_fine build/signoff/peptrack.sim.sfdr_fast \
       build/signoff/peptrack.sim.boost build/signoff/peptrack.sim.feedthrough

``doc/plots/sources.txt`` lists the run folder of each plot. The script checks
every SFDR, VGS spread and feedthrough that it computes against the run's
``values.csv`` and stops on a difference above 0.01 dB (0.01 mV for the
spread). The SFDR, VGS spread, feedthrough and power figures of these runs
agree with the CI run's to the digits given in the tables. After a whole
``signoff run``, ``make plots`` remakes every curve from
``build/signoff/peptrack``.

.. figure:: plots/spectrum_fine.png

   Fine-mode spectrum at tt on the extracted core, from
   ``signoff sim signoff/peptrack.toml sfdr_fine``: 128 held samples of the
   19.0625 MHz tone at 40 MS/s, read at 0.45 of the period.

.. figure:: plots/spectrum_fast.png

   Fast-mode spectrum at tt on the extracted core, from
   ``signoff sim signoff/peptrack.toml sfdr_fast``: 128 held samples of the
   71.25 MHz tone at 160 MS/s, read at 0.45 of the period.

.. figure:: plots/vgs.png

   Gate-source voltage of the sampling switch late in each track phase against
   the input, both sides, at tt, ss and ff on the extracted core, from
   ``signoff sim signoff/peptrack.toml boost`` (fast mode, the input stepped
   from 0.35 to 0.85 V). The figure at the right of each curve is its spread.
   At ss the p side's point at 0.35 V comes from the first counted track
   phase, the third after power-up, and lies 11 mV under the n side's.

.. figure:: plots/sfdr_read.png

   SFDR against the instant at which the held value is read, from 0.05 to 0.45
   of the period after the sampling edge, at tt, ss and ff on the extracted
   core, from the raw files of ``signoff sim signoff/peptrack.toml sfdr_fine``
   and ``sfdr_fast``. The dashed line is the read instant of the rows, the
   solid line the comparator's fire instant and the dotted line the
   specification's limit. The shaded part lies before the output is valid
   (1 ns after the sampling edge).

.. figure:: plots/feedthrough.png

   Hold-mode feedthrough at tt on the extracted core, from
   ``signoff sim signoff/peptrack.toml feedthrough``. The moving record steps
   the differential input from +0.25 to -0.25 V between 0.1 and 0.46 of the
   period after each sampling edge, and the static record holds it at +0.25 V.
   The lower panels show the differential output of the moving record less
   that of the static one. Solid lines mark the sampling edges, and dashed
   lines the read instants.

.. figure:: plots/layout.png

   The drawn core (one side), built by ``make gds`` from
   ``layout/peptrack_core.py`` at commit afc6bc7 and drawn with the kit's
   KLayout layer properties. CB is on the left, the driver and the switch in
   the middle, and the bank of four units on the right.

The model's spectrum beside the transistors' is not shown yet, because the
model bench has not run. ``doc/plots.py`` draws it from
``spec/model/CORNER/model_spectrum.csv`` once that file exists, and says so
when it does not.

What is open
------------

``signoff/pending`` lists every open item. In plain words:

- The overstress row is missed by 15 to 42 mV at every corner. M4, M6 and the
  clock generator's lightly loaded nodes are over, and the five attempts so far
  are in ``doc/design_notes.rst``. The redesign waits until the rest of the
  specification is built.
- The behavioural model, its fit, its Icarus bench with the reset test and its
  command bench are not built, so model_agreement and the model's own SFDR row
  have no figure, and ``make model`` and ``make spectra`` stop with a message.
- Two planned faults are not added yet. The switch-width slip comes with the
  model, whose own figure it must move, and M4 at M3's width comes once the
  overstress row is met.
- The clock generator's feedback fault is a listed miss. With the slip, the gap
  from phi1 falling to phi2 rising is still 106 ps at ff, above the 100 ps bound,
  so gap_fall does not catch it. The design is not changed to make it visible.
- The noise bench's integral to 1000 GHz lies 2.8 to 3.1% above the integral to
  100 GHz on the extracted core (98.8 against 96.1 uV at tt), outside the 2%
  that the design review asks of the three upper limits. Both are below the
  110 uV limit.
- The curves above come from ``signoff sim`` runs, not from the CI run, and
  will be remade from the next whole ``signoff run``.
