Recorded runs
=============

These runs are outside CI or add to what CI prints. Each names the command that
made it, with the kit's models at the named corner. The early ones are on the
schematic; since the core was drawn, every bench of the whole cell simulates its
extraction beside the clock generator's schematic.

Run times at tt (DR10)
----------------------

Wall time of ``signoff sim signoff/peptrack.toml BENCH --corner tt`` on one
ngspice thread a run, with ``reltol=1e-4``, before the last changes to M4 and
the clock generator:

.. list-table::
   :header-rows: 1

   * - bench
     - runs at tt
     - wall time
   * - track
     - 1
     - 25 s
   * - sfdr_fine
     - 1
     - 48 s
   * - sfdr_fast
     - 1
     - 23 s
   * - boost
     - 1
     - 6 s
   * - noise
     - 1
     - 1.4 s
   * - pedestal
     - 30 mismatch samples
     - 20 s (samples run in parallel)
   * - psr_fine
     - 10 mismatch samples
     - 23 s (samples run in parallel)
   * - psr_fast
     - 10 mismatch samples
     - 60 s (samples run in parallel)
   * - stress
     - 1 (four transients at 1 ps)
     - 91 s

The first ``.ci/run`` on a clean clone, with every bench at tt, ss and ff and the
mismatch rows at tt, took 3 min 48 s of wall time and 24 min of CPU time on
8 cores.

At the default ``reltol=1e-3`` ``sfdr_fine`` took 37 s, but its held values were
wrong by up to 2 mV (see the design notes).

SFDR in fine mode at ss (DR6)
-----------------------------

``signoff run signoff/peptrack.toml`` runs ``sfdr_fine`` at ss in CI. On the
schematic it gave 84.4 dBc at ss, 79.0 dBc at tt and 74.6 dBc at ff, where ff
(bcs capacitors, 85 C) is the lowest. ``boost`` at ss gave a gate-source voltage
of 0.92, 0.89 and 0.85 V and a replica on-resistance of 74, 93 and 135 ohm at
0.35, 0.6 and 0.85 V.

The kit's SOA check (DR8)
-------------------------

The fine-mode sine transient of ``stress`` at tt and 1.32 V was run once with
``.param swsoa=1`` added to a copy of the deck. The models' check reports from
inside the Newton iterations, trial points included, so a device that is flagged
a few times may never reach the value reported. The converged scan of the same
run gave 1.42 V at most. What it flagged at thousands of time points, on both
sides:

.. list-table::
   :header-rows: 1

   * - device
     - quantity
     - reason
   * - sampling switch, M8, M9, M10
     - VGB above 1.6 V
     - gate on the boosted node, about 2.0 V against the substrate in track
   * - M4
     - VDB above 1.6 V
     - drain on the boosted node

Every other device was flagged between 1 and 15 times, at iteration trial points.
The specification's row counts VGS, VGD and VDS. The boosted gate's oxide is
screened by the inversion layer in track, which the datasheet states.

Comparator load before and after (DR13)
---------------------------------------

``sfdr_fine`` and ``sfdr_fast`` at tt on the schematic of the landed blocks
without wire estimates, with ``reltol=1e-4``, in three copies of each deck
that differ only in the load: the first fixture's static pair, the clocked
comparator of the present fixture, and no load at all. The held values were
read with ``python3 -m measure sfdr RAW --skip 4 --points 128 --bin B --read
R`` at 0.15 and 0.45 of the period.

.. list-table::
   :header-rows: 1

   * - load
     - fine, read at 0.15
     - fine, read at 0.45
     - fast, read at 0.15
     - fast, read at 0.45
   * - static pair (before)
     - 81.6 dBc
     - 78.9 dBc
     - 72.8 dBc
     - 69.4 dBc
   * - clocked comparator (after)
     - 95.6 dBc
     - 95.0 dBc
     - 85.6 dBc
     - 82.9 dBc
   * - none
     - 93.6 dBc
     - 92.8 dBc
     - 85.5 dBc
     - 84.6 dBc

The landed cell, with its wire estimates and the static pair, gave 79.0 dBc
in fine mode and 70.2 dBc in fast mode in CI.

Hold drift in fast mode (DR14)
------------------------------

Copies of ``sfdr_fast``, read at 0.15 and 0.45 of the period as above
(``reltol=1e-4``). The first three rows are at tt on the schematic with no
load. The last three are at ss on the extracted core with the clocked
comparator, which without the comparator gave 65.2 and 60.2 dBc.

.. list-table::
   :header-rows: 1

   * - netlist
     - read at 0.15
     - read at 0.45
   * - landed cell with its wire estimates
     - 79.3 dBc
     - 73.8 dBc
   * - the same without the bank's bottom-plate estimates
     - 91.6 dBc
     - 83.6 dBc
   * - schematic without estimates, disabled bottom switches' gates at -0.4 V
     - 85.6 dBc
     - 87.2 dBc
   * - extracted core
     - 65.1 dBc
     - 60.4 dBc
   * - extracted core without the disabled bottom plates' wiring capacitance
     - 73.0 dBc
     - 70.4 dBc
   * - extracted core with 4 um transmission gates
     - 58.5 dBc
     - 55.6 dBc

The schematic without estimates and with the bottom switches as drawn gave
85.5 and 84.6 dBc.

Hold-mode feedthrough
---------------------

``signoff sim signoff/peptrack.toml feedthrough`` with ``reltol=1e-4``: on the
schematic at tt, -104.5 dB in fast mode and -115.7 dB in fine mode. On the
extracted core, -41.6, -42.2 and -40.9 dB in fast mode and -51.7, -52.5 and
-50.8 dB in fine mode at tt, ss and ff. The extraction puts 2.7 fF between
vin and top, mostly between the switch's alternate Metal1 strips, and in fast
mode that is about 1% of the held capacitance.

Integration tolerance on the extracted core
-------------------------------------------

A copy of ``sfdr_fast`` at tt on the extracted core, run by ngspice alone:

.. list-table::
   :header-rows: 1

   * - reltol
     - SFDR, clk high first
     - SFDR, clk low first
     - run time
   * - 1e-4
     - 69.3 dBc
     - 68.3 dBc
     - 41 s
   * - 1e-5
     - 68.4 dBc
     - 68.4 dBc
     - 83 s
   * - 1e-6
     - 68.3 dBc
     - not run
     - 160 s

Extracted capacitance
---------------------

``make layout`` prints the wiring capacitance that Magic extracts on the
critical nets, against the wire estimates that the schematic carried:

.. list-table::
   :header-rows: 1

   * - net
     - extracted
     - schematic estimate
   * - gate
     - 12.3 fF
     - 10 fF
   * - ct (CB's top plate)
     - 6.5 fF
     - 5 fF
   * - cb (CB's bottom plate)
     - 12.0 fF
     - 10 fF
   * - top (held node)
     - 106.0 fF
     - 10 fF

Before the bank's Metal4 shield was drawn, the top plate carried 18.9 fF,
1.8 fF of it from each unit's plate to the substrate. The shield adds about
64 fF to the four bottom plates, 23 fF to vss and 15 fF to the bank's Metal3
lines. The drawn core is 3245 um2 (``signoff run
signoff/peptrack_core.toml``).

Crossings
---------

Each block's shortest bench was run once at the crossings of the
specification's ranges, with ``signoff sim signoff/crossings/peptrack_crossings.toml
noc boost track sfdr_fine sfdr_fast --corner
ss_high_supply,ff_low_supply,ss_bcs_passives,ff_wcs_passives`` on commit ec8cb1f,
on the extracted core and on the clock generator's schematic. The corners are ss
at 1.32 V and -40 C (wcs passives), ff at 1.08 V and 85 C (bcs passives), ss at
1.08 V and -40 C with bcs passives, and ff at 1.32 V and 85 C with wcs passives.
``boost``, ``noc`` and ``track`` cover the driver, the clock generator and the
bank, and ``sfdr_fine`` and ``sfdr_fast`` the switch in both modes and the start
states.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.32 V
     - ff, 1.08 V
     - ss, bcs
     - ff, wcs
     - limit
   * - ``noc`` gap_fall_ps
     - 180
     - 189
     - 291
     - 138
     - 100 to 400
   * - ``noc`` gap_rise_ps
     - 225
     - 244
     - 374
     - 174
     - 100 to 400
   * - ``noc`` delay_ps, clk to phi1_n
     - 108
     - 110
     - 163
     - 83
     - no row
   * - ``boost`` vgs_spread_mv
     - 44.4
     - 71.9
     - 97.6
     - 77.5
     - at most 100
   * - ``track`` held_error_mv
     - 3.8
     - 4.5
     - 4.9
     - 3.2
     - at most 10
   * - ``sfdr_fine`` sfdr_dbc
     - 101.3
     - 92.5
     - 90.4
     - 89.3
     - at least 66
   * - ``sfdr_fast`` sfdr_dbc
     - 84.0
     - 72.5
     - 63.2
     - 75.5
     - at least 56
   * - ``sfdr_fast`` sfdr_spread_db
     - 0.31
     - 0.13
     - 0.04
     - 0.06
     - at most 1
   * - ``sfdr_fast`` plate_min_v
     - 0.304
     - 0.304
     - 0.308
     - 0.301
     - at least -0.1

No block stopped working and no row was missed. The gate-source spread at ss with
bcs passives, 97.6 mV, leaves 2.4 mV: the switch's gate is still rising at
0.85 V when ``boost`` reads it late in a fast-mode track phase (Ron 302 ohm there,
against 76 ohm at 0.35 V). The crossings were last run before the first overstress
redesign, whose wider M2 raised the spread at ss from 52.1 to 81.9 mV, and gave
63.0 mV here then; the two redesigns were not run apart at this crossing. The
fast-mode SFDR at ss with bcs passives, 63.2 dBc, is the weakest case of both
modes, as before (62.9 dBc).

Overstress at the crossings of process and temperature at 1.32 V was run with
``signoff sim signoff/peptrack.toml stress --corner C --at temp=T`` on commit
4d4796b (``design_notes.rst``): 1.3851 V at ss and 85 C, 1.3769 V at ff and -40 C,
1.3793 V at tt and -40 C and 1.3819 V at tt and 85 C. The corners ``ss_hot``,
``ff_cold``, ``tt_cold`` and ``tt_hot`` of the crossings file repeat them.

Steps of the stress bench (DR22)
--------------------------------

The ``stress`` deck of the ``signoff sim signoff/peptrack.toml stress --corner
ss`` run on commit 4d4796b, rerun by ngspice alone with the forcing source
removed and a 1 ps or 0.5 ps step limit over the whole of its four records, and
scanned by ``python3 -m measure stress``:

.. list-table::
   :header-rows: 1

   * - steps
     - stress_max_v
     - time points
     - run time
   * - 1 ps throughout
     - 1.38631 V
     - 150 000
     - 499 s
   * - 0.5 ps throughout
     - 1.38636 V
     - 300 000
     - 961 s
   * - the bench: about 2 ps in the windows, the tolerance outside
     - 1.38636 V
     - 42 000
     - about 220 s (below)

The worst device is xpre1's nmos in all three, and the worst device of each block
agrees within 0.1 mV. The run times were taken with other runs on the machine.
Before the bench took its windows, a 5 ps limit moved the ss figure by 0.85 mV
(design review DR22).

Step limit in the quiet phases
------------------------------

The transient benches other than ``stress`` and ``noc`` limit the step to 0.5 ns
where they limited it to 0.1 ns, which in fine mode set the step through the
quiet part of each phase. Copies of the CI decks at tt on commit c1e6549, run by
ngspice alone:

.. list-table::
   :header-rows: 1

   * - figure
     - 0.1 ns
     - 0.5 ns
     - time points
   * - ``sfdr_fine`` sfdr_dbc
     - 98.93 dBc
     - 98.58 dBc
     - 66 158 and 43 776
   * - ``sfdr_fine`` held_error_mv
     - 7.800 mV
     - 7.797 mV
     -
   * - ``sfdr_fast`` sfdr_dbc
     - 74.02 dBc
     - 73.97 dBc
     - 41 570 and 38 731

The 0.35 dB in fine mode is a change of 0.2 uV in a spur 99 dB under the tone.
A 2 ns limit gave 74.01 dBc in fast mode. The CI run of ec8cb1f, with the mended
clock generator, gives 98.8 dBc in fine mode at tt.

Benches after the clock generator's mend
----------------------------------------

The CI run of ec8cb1f against the README's figures of commit 906e0ef, before the
mend and the bench changes:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - before (tt, ss, ff)
   * - ``stress`` stress_max_v at 1.32 V
     - 1.3803 V
     - 1.3864 V
     - 1.3798 V
     - 1.395, 1.3995, 1.388 V
   * - ``noc`` gap_fall_ps
     - 189.2
     - 298.6
     - 134.6
     - 220.6, 353.4, 159.8
   * - ``noc`` gap_rise_ps
     - 239.7
     - 373.4
     - 174.2
     - 241.7, 388.3, 171.3
   * - ``noc`` delay_ps, clk to phi1_n
     - 111.7
     - 164.7
     - 82.6
     - 98.8, 147.0, 72.9
   * - ``sfdr_fine`` sfdr_dbc
     - 98.8
     - 93.4
     - 87.0
     - 98.9, 92.5, 87.0
   * - ``sfdr_fast`` sfdr_dbc
     - 74.1
     - 65.8
     - 73.8
     - 74.0, 65.7, 73.7
   * - ``boost`` vgs_spread_mv
     - 55.4
     - 83.0
     - 87.9
     - 55.4, 81.9, 88.0
   * - power, fine and fast mode, tt
     - 26.1 and 104.2 uW
     -
     -
     - 24.4 and 97.2 uW

The ripple sidebands on the fast-mode tone (psr_tone_db) read 32.4 to 32.7 dB
over three samples, against 32.5 to 33.3 dB over ten samples before. The longer
delay from clk to phi1_n did not lower them measurably.

README commands on a fresh clone (DR25)
---------------------------------------

On a fresh ``git clone`` of commit fe104a0, with no ``build/`` folder:

- ``make sim CORNER=tt MODE=fine`` built the GDS with ``make gds`` and then ran
  ``sfdr_fine`` at tt: 98.81 dBc, 26.1 uW, exit 0, 5 min 29 s of wall time.
- ``make psr MODE=fast`` ran ``psr_fast`` over its ten mismatch samples at tt:
  53.68 to 55.63 dB, exit 0, 2 min 27 s.

Before this, ``make sim`` stopped at once with "there is no file
build/layout/peptrack_core.gds". ``make test``, the CI's command, is the
``.ci/run`` below.

Run times a corner and the CI's wall time (DR24)
------------------------------------------------

CPU time (user and system) of ``signoff sim signoff/peptrack.toml BENCH --corner
tt -j 1`` on commit fe104a0, three runs at a time on the 8-core machine, with
the run of each bench's own processes summed. The figure is a corner's, or a
sample's for the mismatch rows; ``stress`` is one of the two runs that tt gives
it (its own row and the row at 85 C). The other corners take up to about 20%
more.

.. list-table::
   :header-rows: 1

   * - bench
     - runs a corner in CI
     - CPU seconds
     - what it runs
   * - ``sfdr_fast``
     - 1
     - 1068
     - four 128-point fast-mode records, one a start state, side by side
   * - ``model``
     - 1
     - 591
     - the transistor record and the fit's four decks side by side, Icarus
   * - ``model_own``
     - 1
     - 311
     - the fit's four decks side by side, Icarus
   * - ``sfdr_fine``
     - 1
     - 256
     - one 128-point fine-mode record
   * - ``psr_tone``
     - 3 samples at tt
     - 235 a sample
     - one 128-point fast-mode record with ripple
   * - ``stress``
     - 1 (and 1 more at ss, 85 C)
     - 220
     - four records, fine steps across the edges
   * - ``track``
     - 1
     - 151
     - power-up, one slow sine period and DC steps, fine mode
   * - ``feedthrough``
     - 1
     - 120
     - four short records, both modes
   * - ``psr_fine``
     - 10 samples at tt
     - 84 a sample
     - 36 fine-mode cycles with ripple
   * - ``psr_fast``
     - 10 samples at tt
     - 70 a sample
     - 36 fast-mode cycles with ripple
   * - ``sfdr_fast_short``
     - 1
     - 59
     - one 32-point fast-mode record
   * - ``boost``
     - 1
     - 38
     -
   * - ``pedestal``
     - 30 samples at tt
     - 31 a sample
     - 12 fine-mode cycles
   * - ``noc``
     - 1
     - 9
     -
   * - ``noise``
     - 1
     - 5
     -

signoff allots one core to each run. ``sfdr_fast``, ``model`` and ``model_own``
run their decks side by side (four, five and four ngspice runs, each on one
thread), so they use more than that for part of their run: one after another
their decks would make them the longest runs of CI (``sfdr_fast`` about
1 070 s a corner, ``model`` about 590 s, and ``model`` is queued last of the
specification's rows) and set its tail.

Over the three corners and the samples this is about 11 900 CPU seconds, 25
minutes of 8 cores, with the four fast-mode records alone at about 3 200. The
``.ci/run`` on a clean clone of commit ec8cb1f (``CI=true``, no HOME, 8 cores)
took 34 min 35 s of wall time and 246 min of CPU time: the spec check of
``signoff/peptrack.toml`` 28 min 51 s, its faults 4 min 11 s, and the layout
build, the unit tests and ``signoff/peptrack_core.toml`` the rest. Both
configurations ended in SIGNOFF PASS.

What the run does against the CI of commit 906e0ef, whose wall time was 27 to 38
minutes:

- ``stress`` takes fine steps in windows across the edges only (about 220 CPU
  seconds a run, against 380 to 400);
- the transient benches limit the step to 0.5 ns instead of 0.1 ns in their quiet
  phases (a third fewer time points in fine mode);
- the start states share their clock-high record with the fast-mode row, four
  records where there were five, and run side by side;
- the ripple tone runs on three mismatch samples, where it ran on ten;
- ``track`` has no fast-mode half (its figures had no row; ``sfdr_fast`` prints
  the fast-mode gain and held error);
- each fault reruns the shortest bench that catches it (the faults took 4 min 11 s,
  against 12 minutes).

Against that the model's fit now runs two sine records, the model's own row has
its own bench (``model_own``) so that its fault does not rerun the transistor
record, and three rows are new (``overstress_hot``, ``sfdr_fast_short`` and the
stretch row ``psr_tone``). The direct cell's share stays above the 15 minutes that
the CPU budget gives it, which no change found here reaches without fewer corners,
records or samples, or a looser tolerance. It stands in ``signoff/pending``.

CI run time with the extracted core
-----------------------------------

The ``.ci/run`` on a clean clone of commit 96c237e, with the drawn core built
from its script and ``reltol=1e-5``, took 13 min 2 s of wall time and 79 min
of CPU time on 8 cores, the faults included. In that run the substrate-ties
fault could not be judged, because ``layout/rules.py`` printed LU.b on the clean
copy as well; its violation lines now say ``LU.b violated``.

Behavioural model
-----------------

The model bench in the ``.ci/run`` of commit ec8cb1f (2026-12-25), with the fit
of attempt 14 in ``doc/design_notes.rst``: nonlinear terms from sine records at
bins 3 and 13 of 32, compared at 19.0625 MHz, which the fit never reads. The
model runs without kT/C noise. Both records are 128 points at 40 MS/s, and the
largest spur of both is the third harmonic (bin 55). ``fit_residual_uv`` is
the rms of what the fourteen terms leave of the two sine records, mostly their
second harmonic on each side, which cancels between the sides.

.. list-table::
   :header-rows: 1

   * - corner
     - model
     - transistors
     - error
     - fit residual
   * - tt
     - 98.7 dBc
     - 98.8 dBc
     - 0.15 dB
     - 9.5 uV
   * - ss
     - 94.8 dBc
     - 93.4 dBc
     - 1.47 dB
     - 8.7 uV
   * - ff
     - 86.5 dBc
     - 87.0 dBc
     - 0.47 dB
     - 11.1 uV

Scratch transistor records outside the benches (``sfdr_fine.sp`` with another
tone and 32 points, on the cell of commit 4d4796b) against the same fits, at
tones that the fit does not read:

.. list-table::
   :header-rows: 1

   * - corner, tone
     - transistors
     - model
   * - ss, 6.25 MHz (bin 5 of 32)
     - 99.3 dBc
     - 99.5 dBc
   * - ss, 8.75 MHz (bin 7)
     - 97.2 dBc
     - 97.1 dBc
   * - ss, 13.75 MHz (bin 11)
     - 94.6 dBc
     - 94.7 dBc
   * - ss, 18.75 MHz (bin 15)
     - 93.5 dBc
     - 94.7 dBc
   * - tt, 8.75 MHz (bin 7)
     - 104.6 dBc
     - 104.5 dBc
   * - ff, 8.75 MHz (bin 7)
     - 89.3 dBc
     - 89.2 dBc

The error grows above the fit's upper tone, to 1.3 dB at 18.75 MHz and 1.5 dB at
the row's 19.06 MHz at ss. With the switch's width slipped (2 um for 20 um), the
same scratch records at ss give 60.7 dBc on transistors and 60.5 dBc on the model
fitted to them, and the faults check of the CI run gives 60.5 dBc on the
model's own row.

The seed records and the long spectra below were made with the fit of attempt 12 on
the core before the clock generator's mend and were not rerun.

The same record at ss with the model's kT/C noise on, over ten seeds, by
``python3 model/spectra.py --seeds 10 FIT`` (the last step of ``make seeds``)
on the fit that ``model/fit.py`` made by hand on the netlists and corner
headers of the ``.ci/run`` of commit 022da6e, which equals the fit of the
``.ci/run`` of 906e0ef to within 1e-14 of each coefficient: 82.4 to 86.0 dBc, errors of 6.5 to 10.1 dB against the
transistors' 92.5 dBc, where the same fit without noise gives 89.2 dBc. The
largest of 63 noise bins lies above the third harmonic at every seed, so the
agreement run leaves the noise out.

Long spectra
------------

``python3 model/spectra.py`` (the last step of ``make spectra``, whose first
steps fit the model as the model bench does) on the three fits made by hand as
for the seeds:
4096 points after 4 settling cycles, with kT/C noise (seed 1), at three tones a
mode at full scale and at the specification's tone at -40, -20 and -6 dBFS.
Full scale is 1 Vpp differential. SFDR in dBc, with the bin of the largest
spur.

.. list-table::
   :header-rows: 1

   * - mode, tone
     - level
     - tt
     - ss
     - ff
   * - fine, 0.986 MHz
     - 0 dBFS
     - 95.5 (1616)
     - 96.9 (1616)
     - 92.9 (303)
   * - fine, 19.072 MHz
     - 0 dBFS
     - 96.7 (269)
     - 89.0 (1763)
     - 89.6 (1763)
   * - fine, 19.990 MHz
     - 0 dBFS
     - 92.8 (2045)
     - 87.0 (2045)
     - 87.5 (2045)
   * - fine, 19.072 MHz
     - -6 dBFS
     - 91.0 (1476)
     - 91.8 (629)
     - 88.2 (269)
   * - fine, 19.072 MHz
     - -20 dBFS
     - 77.0 (1476)
     - 77.7 (629)
     - 74.2 (269)
   * - fine, 19.072 MHz
     - -40 dBFS
     - 57.4 (1476)
     - 57.8 (629)
     - 54.5 (269)
   * - fast, 3.945 MHz
     - 0 dBFS
     - 90.1 (303)
     - 91.8 (1616)
     - 75.2 (303)
   * - fast, 71.133 MHz
     - 0 dBFS
     - 76.5 (1367)
     - 74.6 (1367)
     - 72.0 (1367)
   * - fast, 79.961 MHz
     - 0 dBFS
     - 76.1 (2045)
     - 72.9 (2045)
     - 71.5 (2045)
   * - fast, 71.133 MHz
     - -6 dBFS
     - 83.6 (218)
     - 85.1 (1367)
     - 82.6 (1367)
   * - fast, 71.133 MHz
     - -20 dBFS
     - 70.0 (218)
     - 71.5 (218)
     - 68.9 (762)
   * - fast, 71.133 MHz
     - -40 dBFS
     - 50.0 (218)
     - 51.4 (218)
     - 48.8 (218)

Every case meets the specification's 66 dBc (fine) and 56 dBc (fast) at full
scale. Bins 303, 1763, 1367 and 2045 are the third harmonics of bins 101,
1953, 1821 and 2047. The others (218, 269, 629, 762, 1476, 1616) are noise
bins, so the figures at -20 and -40 dBFS are the noise floor, not distortion.
The fast mode is not compared with the transistors by any row. At 71 MHz and
full scale the model reads 76.5, 74.6 and 72.0 dBc, where ``sfdr_fast`` on
transistors (128 points, no noise) gives 74.0, 65.7 and 73.7 dBc, so the
model's fast mode is up to 8.9 dB optimistic, at ss.

An earlier set of these records, on the core before the overstress redesign
and with the fit of attempt 3, is not kept here because neither the core nor
the fit stands.

Benches after the overstress changes
------------------------------------

Commit ae675e4 widened M4 and M2 and loaded the clock generator's light nodes
(design notes, overstress at 1.32 V). Each bench below was run with ``signoff
sim signoff/peptrack.toml BENCH`` at tt, ss and ff on that commit, with the
core extracted by ``make layout`` and the clock generator on its schematic.
``core`` is from ``signoff sim signoff/peptrack_core.toml core``. The column
before is the README's figure of commit 96c237e.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - before (tt, ss, ff)
     - row
   * - ``stress`` stress_max_v, V at 1.32 V
     - 1.395
     - 1.3995
     - 1.388
     - 1.424, 1.442, 1.415
     - at most 1.40
   * - ``noc`` gap_fall_ps
     - 220.6
     - 353.4
     - 159.8
     - 185, 303, 132
     - 100 to 400
   * - ``noc`` gap_rise_ps
     - 241.7
     - 388.3
     - 171.3
     - 237, 385, 167
     - 100 to 400
   * - ``noc`` delay_ps, clk to phi1_n
     - 98.8
     - 147.0
     - 72.9
     - 90.6, 134.6, 66.9
     - no row
   * - ``boost`` vgs_spread_mv
     - 55.4
     - 81.9
     - 88.0
     - 46.1, 52.1, 66.0
     - at most 100
   * - ``core`` vgs_spread_mv
     - 55.0
     - 73.3
     - 87.6
     - 44.7, 45.9, 65.7
     - at most 100
   * - ``track`` held_error_mv
     - 4.10
     - 4.11
     - 3.81
     - 4.29, 4.20, 4.29
     - at most 10
   * - ``sfdr_fine`` sfdr_dbc
     - 98.9
     - 92.5
     - 87.0
     - 100.1, 95.2, 91.7
     - at least 66
   * - ``sfdr_fine`` power_uw
     - 24.4
     -
     -
     - 21.5
     - at most 200 at tt
   * - ``sfdr_fast`` sfdr_dbc
     - 74.0
     - 65.7
     - 73.7
     - 74.8, 65.9, 76.8
     - at least 56
   * - ``sfdr_fast`` power_uw
     - 97.2
     -
     -
     - 85.8
     - at most 600 at tt
   * - ``feedthrough`` fast_feedthrough_db
     - -42.5
     - -43.0
     - -41.8
     - -42.4, -43.0, -41.8
     - at most -40
   * - ``feedthrough`` fine_feedthrough_db
     - -52.4
     - -53.1
     - -51.6
     - -52.4, -53.1, -51.6
     - at most -40
   * - ``start_states`` sfdr_spread_db
     - 0.09
     - 0.05
     - 0.06
     - 0.14, 0.04, 0.13
     - at most 1
   * - ``start_states`` plate_min_v
     - 0.304
     - 0.313
     - 0.296
     - 0.30, 0.31, 0.30
     - at least -0.1
   * - ``noise`` noise_uv at 85 C
     - 96.1
     - 91.0
     - 100.6
     - 96.1, 89.4, 100.6
     - at most 110

The delays before are from ``signoff sim signoff/peptrack.toml noc`` on commit
afc6bc7. ``pedestal``, ``psr_fine`` and ``psr_fast`` were run only at tt
without mismatch (``--samples 0``), so their rows, which are judged over
mismatch samples, were not rerun. Without mismatch they gave a pedestal of
0.000 mV, 53.9 dB in fine mode and 55.6 dB in fast mode, and psr_tone_db of
33.1 dB. The same run of ``psr_fast`` on commit afc6bc7 gave 57.0 and 34.1 dB.
The longer path from clk to phi1_n is the likely cause of the lower tone
figure, which was not traced further. The crossings in
``signoff/crossings/peptrack_crossings.toml`` were not rerun either.

Ripple rows over the corners and both inputs
--------------------------------------------

Each ripple bench runs one record from power-up with 20 mV of 10 MHz ripple on
vdd: the positive full-scale DC input (0.85 and 0.35 V), then the inputs
swapped for the negative one. Fast mode reads 16 held values of each input
(one ripple period at 160 MS/s) after 4 and 2 settling cycles, fine mode 4
(one ripple period at 40 MS/s) after 2 and 2. On the 32-point records of the
earlier benches, the first 16 of 32 fast-mode values gave the same rejection
within 0.05 dB (41.17 against 41.21 dB at ss, 54.76 against 54.79 dB at tt),
and fine mode with 8 values within 0.04 dB. On the fine-mode records of 8
values, 4 of them gave the same within 0.11 dB at tt, ss and ff. Two settling
cycles from power-up gave 3 dB less in fast mode (38.7 against 41.2 dB at ss),
and one cycle after the swap 0.4 dB less, so fast mode keeps 4 and 2. ``python3 -m measure psr`` also prints
each side's own ripple (``ripple_outp_uv`` and ``ripple_outn_uv``), which the
difference cancels only where the sides agree. A copy of ``psr_fast`` with
``reltol=1e-4`` gave 47.4 dB at ss where ``1e-5`` gave 50.7 dB, so the
benches keep the fixture's ``1e-5``.

Rejection over the ten mismatch samples of each corner, from ``signoff sim
signoff/peptrack.toml psr_fast`` and ``psr_fine`` on the tree of commit
4de47be (before, with the first windows of 16 and 8 values after 4 settling
cycles each), and from the ``.ci/run`` of commit 2bfb567 (after). The bold
figures are under the 40 dB limit.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
   * - ``psr_fast`` and ``psr_fast_corners``, positive input, before
     - 53.9 to 55.8 dB
     - 40.2 to 43.4 dB
     - 59.7 to 63.6 dB
   * - ``psr_fast_negative``, before
     - 53.9 to 56.2 dB
     - **37.6** to 43.2 dB, four samples under 40
     - 59.4 to 61.9 dB
   * - ``psr_fast`` and ``psr_fast_corners``, positive input, after
     - 53.8 to 56.5 dB
     - 50.7 to 53.7 dB
     - 56.3 to 60.3 dB
   * - ``psr_fast_negative``, after
     - 53.9 to 56.5 dB
     - 51.7 to 53.7 dB
     - 57.2 to 62.3 dB
   * - ``psr_fine`` and ``psr_fine_corners``, positive input, before
     - 53.0 to 54.9 dB
     - 56.2 to 57.5 dB
     - 51.6 to 53.5 dB
   * - ``psr_fine_negative``, before
     - 53.3 to 55.1 dB
     - 56.1 to 57.5 dB
     - 51.7 to 53.7 dB
   * - ``psr_fine`` and ``psr_fine_corners``, positive input, after
     - 53.1 to 54.6 dB
     - 55.1 to 56.6 dB
     - 51.9 to 53.3 dB
   * - ``psr_fine_negative``, after
     - 53.2 to 54.6 dB
     - 55.0 to 56.7 dB
     - 51.8 to 53.3 dB

Each side's ripple at ss in fast mode with the positive input moved from 816
to 860 uV at 0.85 V and 665 to 686 uV at 0.35 V (before) to 695 to 711 uV and
664 to 675 uV (after). The fast-mode bench took 1 192 CPU seconds for its 30
runs (``signoff sim signoff/peptrack.toml psr_fast -j 8``, eight runs side by
side on the 8-core machine) and the fine-mode bench 396 for its 30, where the
benches of commit 4d36fb7 took 829 for their 20 runs at tt by the same
command.

The fast-mode ripple bench at the crossings, three mismatch samples each, with
``signoff sim signoff/crossings/peptrack_crossings.toml psr_fast --samples 3
--corner ...`` (before: the tree of commit 4de47be with 16-value windows after
4 settling cycles each; after: the working tree after the driver's change).
Worst of the three samples, positive and negative input:

.. list-table::
   :header-rows: 1

   * - crossing
     - before
     - after
   * - ss, 1.32 V, -40 C
     - 57.4, 57.4 dB
     - 56.4, 56.6 dB
   * - ff, 1.08 V, 85 C
     - 53.8, 53.2 dB
     - 53.5, 53.5 dB
   * - ss, 1.08 V, -40 C, bcs passives
     - **37.3**, **36.0** dB
     - 48.4, 49.2 dB
   * - ff, 1.32 V, 85 C, wcs passives
     - 61.2, 59.0 dB
     - 64.5, 63.1 dB
   * - ss, 1.32 V, 85 C
     - 57.8, 57.2 dB
     - 58.2, 57.7 dB
   * - ff, 1.32 V, -40 C
     - 52.5, 51.3 dB
     - 54.1, 53.2 dB
   * - tt, 1.32 V, -40 C
     - 53.3, 52.9 dB
     - 54.3, 54.4 dB
   * - tt, 1.32 V, 85 C
     - 56.4, 55.5 dB
     - 58.8, 57.6 dB

The other crossing benches were rerun on the working tree after the driver's
change (``signoff sim signoff/crossings/peptrack_crossings.toml BENCH --corner
...``, ``sfdr_fast`` at the first four crossings only). No row was missed.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.32 V
     - ff, 1.08 V
     - ss, bcs
     - ff, wcs
     - limit
   * - ``noc`` gap_fall_ps
     - 180
     - 189
     - 291
     - 138
     - 100 to 400
   * - ``noc`` gap_rise_ps
     - 225
     - 244
     - 374
     - 174
     - 100 to 400
   * - ``boost`` vgs_spread_mv
     - 44.9
     - 69.0
     - 56.7
     - 73.7
     - at most 100
   * - ``track`` held_error_mv
     - 3.6
     - 4.4
     - 4.8
     - 3.1
     - at most 10
   * - ``sfdr_fine`` sfdr_dbc
     - 100.8
     - 92.8
     - 90.0
     - 87.0
     - at least 66
   * - ``sfdr_fast`` sfdr_dbc
     - 85.4
     - 72.8
     - 62.2
     - 73.0
     - at least 56
   * - ``sfdr_fast`` sfdr_spread_db
     - 0.14
     - 0.08
     - 0.07
     - 0.06
     - at most 1
   * - ``stress`` stress_max_v at each crossing's own supply
     - 1.386
     - 1.132
     - 1.320
     - 1.379
     - at most 1.40 at 1.32 V

``stress`` at the crossings of process and temperature at 1.32 V gave 1.3851 V
at ss and 85 C, 1.3768 V at ff and -40 C, 1.3793 V at tt and -40 C and 1.3819 V
at tt and 85 C. The gate-source spread at ss with bcs passives, the thinnest
crossing before (97.6 mV), is now 56.7 mV, because the gate node settles
before ``boost`` reads it at 0.85 V.

CI run time with the ripple rows
--------------------------------

The ``.ci/run`` on a clean clone of commit 2bfb567 (``CI=true``, empty HOME,
8 cores, ``../shared`` beside it, nothing else running) took 31 min 50 s of wall
time and 13 645 CPU seconds (13 593 user and 52 system, from
``/usr/bin/time``), 227.4 core-minutes, and exited 0: ``signoff/peptrack.toml``
SIGNOFF OPEN (every row met, the switch's width slip on ``sfdr_fast_short`` a
listed miss), ``signoff/peptrack_core.toml`` SIGNOFF PASS and
``signoff/peptrack_fa.toml`` SIGNOFF OPEN. The spec check of the direct cell
took 905 s and its faults 141 s, and that of the buffered cell 808 s. The
``.ci/run`` of commit 55d218e before it, with 8 fine-mode values a window and
other work on the machine, took 236.8 core-minutes. The ``.ci/run`` of commit
8ceeb6f after it, whose changes to the tree are in documents and in the comment
of one device, gave the same figures in every row and took 32 min 32 s and
13 880 CPU seconds (13 828 user and 52 system), 231.3 core-minutes.

The ripple benches add 759 CPU seconds to the tree before them (above), so that
tree is estimated at about 215 core-minutes on this machine, where the
``.ci/run`` of commit 4d36fb7 measured 180.9 on the machine of its landing. The
whole CI is over the 220 core-minutes that a 2-core machine runs in CI's
120 minutes, and ``signoff/pending`` holds it as ``ci_time``.

Buffered cell: run times a corner (DR30, DR33)
----------------------------------------------

CPU time (user and system, from ``/usr/bin/time``) of ``signoff sim
signoff/peptrack_fa.toml BENCH --corner C -j 1`` on the working tree of
2026-12-25 before its first landing, with the drawn core extracted, eight runs
at a time on the 8-core machine (the mismatch rows with ``-j 2`` and ``-j 4``).
These runs also made the buffered cell's figures in the README. ``loop`` runs its four decks one after another
(its ``--jobs`` is left at 1), and every bench runs one ngspice thread.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in CI
     - CPU seconds at tt, ss, ff
     - what it runs
   * - ``track``
     - 1 a corner
     - 370, 385, 331
     - power-up and 140 fine-mode cycles of the full-scale 19.0625 MHz tone
   * - ``startup``
     - 1 a corner
     - 362, 373, 346
     - 1.5 us from power-up in each mode, the fast one with the 71.25 MHz tone
   * - ``loop``
     - 1 a corner
     - 236, 226, 234
     - four decks: voltage and current injection in each mode
   * - ``stress``
     - 1 a corner, at 1.32 V
     - 173, 168, 169
     - three records with fine steps across the edges after 200 ns
   * - ``settling``
     - 1 a corner
     - 58, 53, 60
     - 32 fast-mode and 16 fine-mode samples, each ending in a long hold
   * - ``flip``
     - 1 a corner, at 1.32 V
     - 11, 11, 11
     - the flip and reset drivers on the clock generator, 10 fast cycles
   * - ``noc``
     - 1 a corner
     - 6, 6, 6
     -
   * - ``noise``
     - 1 a corner, at 85 C
     - 5, 5, 5
     - operating point, .ac and .noise
   * - ``bias_startup``
     - 1 a corner, and once more for the fault
     - 2, 2, 2
     - the bias block alone, 20 us
   * - ``offset``
     - 20 samples at tt
     - 42 a sample
     - 41 fast-mode cycles at zero input
   * - ``psr_fine``
     - 3 samples at tt
     - 68 a sample
     - 48 fine-mode cycles with ripple
   * - ``psr_fast``
     - 3 samples at tt
     - 81 a sample
     - 68 fast-mode cycles with ripple
   * - ``psr_tone``
     - 1 at tt
     - 68
     - 65 fast-mode cycles of the 65 MHz tone with ripple

Over the three corners and the samples this is about 4 980 CPU seconds, 83
core-minutes, with the fault's extra ``bias_startup`` run.

``reltol=1e-4`` in the buffered cell's fixture moved the settling figures by
under 0.002% of full scale against ``1e-5`` (``settling`` at tt on the
schematic: 0.0024 against 0.0006% in fast mode, 0.0011 against 0.0012% in fine
mode) and took 55 instead of 87 CPU seconds. The whole configuration with its
fault, ``signoff run signoff/peptrack_fa.toml`` on an earlier state of the
tree (before the Miller zero's resistor and the fine-mode delay changed), took 5 800 CPU seconds (96.7
core-minutes) and 13 min 51 s of wall time. ``signoff run
signoff/peptrack.toml`` on that tree, after the core gained port ref, took
7 306 CPU seconds (121.8 core-minutes) and 21 min 2 s, and ended in SIGNOFF
PASS with its rows where they were: held error 4.08 mV at tt (4.10 before),
fast-mode SFDR 65.39 dBc at ss (65.8), overstress 1.3864 V at ss (1.386).

The ``.ci/run`` on a clean clone of commit aad9d00 (``CI=true``, empty HOME,
8 cores, ``../shared`` beside it) took 26 min 29 s of wall time and 11 010 CPU
seconds (10 958 user and 53 system, from ``/usr/bin/time``), 183.5
core-minutes, within the 220 that a 2-core machine allows in 120 minutes. The
spec check of ``signoff/peptrack.toml`` took 708 s and its faults 125 s (SIGNOFF
PASS), ``signoff/peptrack_core.toml`` 17 s (SIGNOFF PASS), and the spec check of
``signoff/peptrack_fa.toml`` 702 s and its fault 2 s (SIGNOFF OPEN, every
failed row on the pending list). Its figures of the buffered cell equal those of
the runs above that the README gives.
