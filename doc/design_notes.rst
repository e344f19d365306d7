Design notes
============

Each entry is a failure met while the cell was brought up, with its cause and
the fix that went in. Figures are from ``signoff sim`` runs of the named bench
at the named corner, on the schematic.

M5 overstressed at the end of track
-----------------------------------

With M5's gate on phi1, as first planned, ``stress`` at tt and 1.32 V found
1.97 V across M5's gate and source. phi1 falls before phi1_n pulls the gate node
down, and for that time M5's source (CB's top plate) is still at vdd + vin. M5's
gate now sits on the boosted gate node, like M2's. The two devices share gate
and source, so M5 sees only what M2 sees, and it is also off through track,
where with its gate on phi1 it conducted from CB's top plate towards the bottom
plate whenever vin exceeded its threshold.

No operating point at -40 C
---------------------------

At ss every deck stopped at the operating point ("timestep too small" after
gmin and source stepping). The boosted nodes (CB's plates, the gate node and
M7's gate) have no DC path but through devices that are off, and at -40 C their
leakage is too small for the solver. The shared bench fixture sets
``rshunt=1e12``. One teraohm at a held node of 1 pF moves it by 0.01 uV over a
hold phase.

Held values at the default tolerance
------------------------------------

``psr_fast`` first gave 26 to 45 dB over mismatch. The held samples carried
isolated steps of about 2 mV, and the held value moved by 1.5 mV between
``reltol=1e-3`` and ``1e-4``. These are integration errors, not ripple. The fixture
sets ``reltol=1e-4``, after which ``psr_fast`` gave 49 to 55 dB and
``sfdr_fine`` took 48 s instead of 37 s.

Noise across one unit capacitor
-------------------------------

``noise`` first integrated the voltage across unit 0 alone and gave 195 uV. That
is kT over one 250 fF unit, because the unit's own bottom switch puts its noise
across it. What the switch freezes is the top plate less the mean of the four
bottom plates, which return to vss in hold. The bench senses that difference with
a behavioural source outside the cell, and gives 99.7 uV at tt and 85 C.

CB's bottom plate dips below ground at the start of track
---------------------------------------------------------

The gate node takes its first charge from CB while M8 is still off, so CB's
bottom plate falls to about -0.2 V before M8 pulls it up to the input. M6 then
sees phi1 plus that dip, 1.50 V at tt and 1.32 V. Part of the dip was a
crowbar: phi1 rose about 100 ps before phi1_n fell, so M3 and M4 still held the
gate node down while M7 drove it from CB's top plate. The attempts, each run on
``stress`` at tt:

1. M8 doubled to 8 um and M7 halved to 2 um, with a 96 fF cap_cmim from the
   bottom plate to vss: 1.50 V. The capacitor made no difference and was
   removed.
2. phi1 taken from phi1_n through an inverter, so that phi1 rises only after
   phi1_n has fallen; M8 16 um and M7 1 um, so that M8 follows the gate node
   sooner: the bootstrap driver's devices stay below 1.40 V at tt. At ss and
   1.32 V, M6 of both sides still reaches 1.425 V for about 150 ps at each
   start of track, because phi1 is high while CB's bottom plate dips to about
   -0.1 V before M8 conducts.
3. The same, with nand1's clock input moved next to its output: 1.55 V across
   the lower device of the stack as the clock falls. Reverted.

The row is still missed on the schematic, at 1.42 V at tt and 1.43 V at ss.
The clock generator's nand1, its pre-driver and the inverter that drives gate2
are over, because the bench clock's 50 ps edge couples through nand1's clock
pull-up into track_n, which dips below ground as the clock rises. At ss, M6 is
over as well (1.425 V).

With the core drawn and extracted, ``stress`` at ss gives 1.442 V. M4 of the n
side is now the worst device, 1.442 V across drain and source with the 0.9 V
input, where on the schematic it stayed below M6's 1.425 V. The extracted
gate node carries 12.3 fF of wiring against the 10 fF estimate; whether that
alone moves M4 was not traced. M6 moves from 1.425 V to 1.429 V, and the clock
generator's worst device from 1.430 V to 1.431 V.

M4 at the end of track at ss
----------------------------

With M4 at three times M3 (6 um), ``stress`` at ss and 1.32 V found 1.50 V
across M4 with a 0.9 V input and 1.46 V at 0.85 V. At -40 C, M3 pulls the middle
node down faster than M4 can bring the gate node (about 2.0 V) along. M4 went to
12 um, six times M3, which held it below 1.40 V on the schematic but not on the
extracted core. It is now 19.8 um (see the next section).

Overstress at 1.32 V on the extracted core
------------------------------------------

``stress`` on the extracted core gave 1.442 V at ss, 1.424 V at tt and 1.415 V at
ff against the specification's 1.40 V. At ss three groups were over: M4 of the
n side (1.442 V across drain and source with the 0.9 V input), M6 of both sides
(1.429 V) and the clock generator (1.431 V on xfb2b). Each was first worked by
hand. Capacitances and thresholds below come from the kit's models at ss and
-40 C, read at the operating point with ``.op`` on single devices, where an
nmos threshold is 0.53 V and a pmos threshold 0.50 V.

Overshoot of the clock generator's nodes. A node that a gate holds at a rail is
pushed past the rail when a neighbouring input steps, by about the step times
the coupling capacitance over the node's total capacitance. Only the part of
the step after the holding device has let go counts fully, so the estimate
below uses the last 0.50 V of a 1.32 V step and is an upper bound where the
node's own driver pulls against the step.

.. list-table::
   :header-rows: 1

   * - node and edge
     - coupling
     - node total
     - estimate
     - simulated
   * - track_n, clk rising
     - 1.20 fF (nand1's clock pull-up, overlap and channel)
     - 4.8 fF
     - 0.13 V
     - 0.099 V
   * - gate2, d2a rising
     - 1.26 fF (xfb2b's overlaps and pmos channel)
     - 3.5 fF
     - 0.18 V
     - 0.111 V

track_n is held at vdd only by nand1's 0.15 um late pull-up, about 13 kohm or
60 ps with 4.8 fF, so it floats through the 50 ps clock edge and the estimate is
close. gate2 is pulled down by xfb2b's own nmos once d2a passes 0.53 V, so less
of the estimate appears. The same coupling moves track, gate1, d1b and clk_b by
50 to 100 mV past a rail, because each of these nodes is loaded by little more
than its own driver's overlap.

Dip of CB's bottom plate. At the start of track M7 charges the gate node from
CB's top plate (ct) while M8 is still off, and M2 refills ct from vdd. CB keeps
its charge, so the bottom plate (cb) falls with ct. With the gate node at 0.3 V,
where M8 begins to conduct, a DC solution of M2 and M7 alone gives 181 uA
through M7 and ct at 1.18 V, 0.14 V below vdd. That current over the simulated
slope of the gate node (2.5 V/ns) gives 72 fF on the gate node. Before the gate
node moves, M6 has dumped the charge of M7's gate into cb, which lifts cb and ct
by 0.04 V, so cb reaches about -0.10 V against -0.11 V simulated, and M6 sees
phi1 plus that dip. With M2 at 8 um the same solution leaves ct at 1.243 V, a
dip of about 0.04 V. A capacitor from cb to vss only divides the dip by
CB/(CB + C), 0.86 for the 96 fF capacitor of the first attempt above, which is
why it made little difference.

M4 at the end of track. When phi1_n rises, M3 pulls mid down until M4, whose
gate is at vdd, carries M3's current. Solved as DC with the gate node held at
its peak of 2.045 V (0.9 V input), mid settles at 0.50 V with M4 at 12 um, a
VDS of 1.54 V, at 0.41 V with 6 um and at 0.56 V with 19.8 um. M4's source sits
at mid, so its threshold rises to 0.55 V and mid cannot pass about 0.75 V
however wide M4 is. The transient peak is lower than the DC figure because the
gate node has fallen by about 40 mV when mid has collapsed, 25 ps after phi1_n
starts to rise. The extracted core changes both sides of this race. Its gate
node carries 12.3 fF of wiring against the 10 fF estimate, so it falls more
slowly, and mid carries 3.6 um2 of drain and source area against the 4.8 um2
that the kit's wrappers compute for one-finger devices, so it falls faster.
Which of the two moved M4 from below 1.425 V to 1.442 V was not separated.

Before the attempt, sizes were compared on shortened copies of the stress deck
at ss (fast mode with DC inputs over 16.5 ns for the clock generator, fine mode
with DC inputs over 38.5 ns for the driver) and on the ``noc`` deck at every
corner. The attempt, run with ``make layout`` and ``signoff sim
signoff/peptrack.toml stress --corner ss``:

1. M4 19.8 um in six fingers (was 12 um) and M2 8 um in four fingers (was
   4 um), drawn in ``layout/peptrack_core.py`` with M4's row moved down by
   0.25 um (pSD.j) and the boosted well widened. In the clock generator the
   lightly loaded nodes got loads that are on while the node sits at the rail
   that it overshoots: an nmos of 0.5 by 0.5 um on clk_b and on gate2, of 0.3 by
   0.3 um on track_n, a pmos of 0.5 by 0.5 um on d1b and on gate1. xfb2a's
   pull-up is 0.15 um (was 0.6 um), so that d2a rises slowly, nand1's late
   pull-up 0.5 um (was 0.15 um), xfb2b's pmos 2 um (was 1.2 um) and xdrv1n's
   nmos 1.2 um (was 0.8 um). xdly1b is back at 0.13 um length, because the new
   loads on d1b and gate1 lengthen the gap in its place. The worst device of
   each block at ss:

   .. list-table::
      :header-rows: 1

      * - block
        - before
        - attempt 1
      * - clock generator
        - 1.431 V (xfb2b nmos, VDS)
        - 1.3995 V (xpre1 nmos, VDS, track at the sampling edge)
      * - driver, p side
        - 1.429 V (M6, VGS)
        - 1.382 V (M7, VGD)
      * - driver, n side
        - 1.442 V (M4, VDS)
        - 1.380 V (M7, VGD)
      * - bank, p and n side
        - 1.361 and 1.344 V
        - 1.362 and 1.342 V
      * - switch, p and n side
        - 1.172 and 1.182 V
        - 1.162 and 1.173 V

   M4 falls to 1.379 V and M6 to 1.376 V, and cb dips to about -0.055 V. The
   row is met at ss with 1.3995 V, which leaves 0.5 mV, at tt with 1.395 V and
   at ff with 1.388 V (nand1's series nmos, VGD, at both). Kept.

The remaining figure is set by the clock generator's inverter outputs, several
of which still lie within 15 mV of the limit at ss. On the shortened deck a
smaller clock pull-up in nand1 (1.2 um) gave 1.396 V and added 9 ps from clk
to phi1_n at ss, so it was not made.

The attempt costs gate-source spread and delay. ``boost`` gives a spread of
55.4, 81.9 and 88.0 mV at tt, ss and ff (46.1, 52.1 and 66.0 mV before). On a
copy of the ``core`` deck at ff with the earlier extraction, M2 at 8 um alone
adds 14.6 mV and M4 at 19.8 um alone 5.7 mV. The settled gate node in track is
25 mV lower at a 0.85 V input with the wider M2, more than its overlap
accounts for. The cause inside M2 was not traced. At ss the gate node also
rises more slowly at the start of track, and in fast mode it is still rising
when ``boost`` reads it. On the same copies M2 at 6 um would give 80.6 mV at ff
and leave M6 at 1.393 V. The delay from clk to phi1_n at ss grows from
135 to 147 ps, which moves the sampling instant with vdd by about 10% more
(design review DR7). The figures of the other benches are in ``runs.rst``.

Overstress at the crossings of the ranges
-----------------------------------------

The specification holds the overstress row at 1.32 V at any corner of its
ranges. Run at the ss process, 85 C and 1.32 V, ``stress`` (1 ps steps) gave
1.4033 V on nand1's series nmos (xclock.xnand1.xn1, VGD) as clk rises in fast
mode, a miss, where the three CI corners gave 1.3995, 1.395 and 1.388 V. Every
worst device was in the clock generator, and a 5 ps step moved the ss figure by
0.85 mV, more than the 0.5 mV it left. The mend below is the second attempt of
the overstress redesign, and was first worked by hand.

A node that a gate holds at a rail is pushed past it by the charge that an
edge couples in: the overlap of the gate's own input device times the input's
swing, and about half the channel charge of a device that turns off. The
holding device returns part of it during the edge. For an edge much faster than
the node's own time constant the overshoot is the charge over the node's
capacitance; for a slower one it is the holder's resistance times the coupling
times the input's slope. Two cases at ss and 85 C:

* track_n as clk rises. nand1's clock pull-up (1.5 um, L 0.13 um, oxide
  2.24 nm, about 15 fF/um2) lets go of a channel charge of about
  1.5 x 0.13 x 15 fF x (1.32 - 0.45) V = 2.6 fC, half of it into track_n,
  whose capacitance was about 8 fF (xpre1's gates, the 0.3 um load and three
  drains). Unheld, the 1.3 fC would lift it by 160 mV; the late pull-up
  (0.5 um) returned more than half of it within the 50 ps edge, and 68 mV was
  simulated. gate2 dipped 16 mV at the same instant, which made nand1's series
  nmos the worst device.
* track at the sampling edge. track_n rises in about 30 ps and couples through
  xpre1's overlaps (about 0.6 fF) into track, which only xpre1's 0.6 um pmos
  held: about 5 kohm x 0.6 fF x 44 V/ns = 130 mV if the pmos stayed fully on,
  79 mV simulated at -40 C.

The same arithmetic put clk_b, phi1, phi1_n, gate1, gate2 and d1a within 70 mV
of a rail. Three levers act on it: gate loads on the light nodes that are on
while the node sits at the rail that it overshoots, stronger holding devices,
and slower edges where nothing waits for them. Each adds delay, and the gaps
had 12 ps to spare at ss (388 ps against 400 ps). Two first tries on the scratch
deck failed: every device at L 0.2 um with its width kept (1.452 V at ss and 85 C,
since every holding device was weaker), and stronger holding devices alone
(1.415 V at ss and -40 C, since their larger overlaps coupled more). The delay chain after phi1 was
therefore cut from three inverters to one, whose output carries the gap's loads,
and the sizes were set on a scratch copy of the ``noc`` deck with the two cores'
switch gates as loads, 1 ps steps and a stress scan of the clock generator, at
seven corners at 1.32 V and at ss and ff for the gaps. The changes, with the
attempt's figure at the worst of ss at -40 C and 85 C:

* nand1: clock pull-up 2 um (1.5), late pull-up 1.12 um (0.5), stack 1.2 um
  (0.8); nmos load on track_n 0.5 by 0.5 um (0.3 by 0.3) and a pmos load of
  0.3 by 0.3 um;
* xpre1 1.2 um both (0.8 and 0.6), with an nmos load of 0.5 by 0.3 um on
  track; xdrv1n 2 and 4 um (1.2 and 3), with a pmos load of 0.5 by 0.3 um on
  phi1_n; xdrv1's pmos 2 um (1.6) and nmos 0.64 um (0.6), with an nmos load of
  0.8 by 0.3 um on phi1;
* clk_b gains a pmos load of 0.5 by 0.5 um, gate2 one of 0.5 by 0.5 um beside
  its nmos load, now 0.8 by 0.5 um;
* the gap after phi1: one inverter (0.3 and 0.6 um) with loads of 0.7 by
  0.5 um of each type on gate1, where three inverters and two pmos loads were.

.. list-table:: Largest excursion past a rail, scratch deck, 1.32 V
   :header-rows: 1

   * - node
     - before, -40 C
     - after, -40 C
     - before, 85 C
     - after, 85 C
   * - track_n
     - 73 mV
     - 60 mV
     - 68 mV
     - 48 mV
   * - track
     - 79 mV
     - 66 mV
     - 67 mV
     - 55 mV
   * - d1a (removed)
     - 82 mV
     -
     - 60 mV
     -
   * - gate2
     - 69 mV
     - 60 mV
     - 52 mV
     - 60 mV
   * - phi1
     - 65 mV
     - 63 mV
     - 53 mV
     - 52 mV
   * - phi1_n
     - 64 mV
     - 59 mV
     - 53 mV
     - 46 mV
   * - gate1
     - 61 mV
     - 44 mV
     - 62 mV
     - 44 mV
   * - clk_b
     - 59 mV
     - 49 mV
     - 51 mV
     - 43 mV

gate2 rises past vdd by more than before, because nand1's larger late devices
couple more of track_n's edge into it, but the pair that sets a device's
voltage no longer peaks together. On the scratch deck the worst device reads
1.386 V at ss and -40 C (xpre1's nmos, as track_n rises) and 1.385 V at ss and
85 C, from 1.402 and 1.403 V. The ``stress`` bench on the extracted core gives
the figures below (``signoff sim signoff/peptrack.toml stress --corner C`` with
``--at temp=T`` for the crossings, commit 4d4796b).

.. list-table:: ``stress`` at 1.32 V
   :header-rows: 1

   * - corner
     - stress_max_v
     - worst device
   * - tt, 27 C
     - 1.3803 V
     - clock generator
   * - ss, -40 C
     - 1.3864 V
     - xpre1's nmos, VDS, as track_n rises
   * - ff, 85 C
     - 1.3798 V
     - clock generator
   * - ss, 85 C
     - 1.3851 V
     - nand1's series nmos, VGD, as clk rises
   * - ff, -40 C
     - 1.3769 V
     - clock generator
   * - tt, -40 C
     - 1.3793 V
     - clock generator
   * - tt, 85 C
     - 1.3819 V
     - clock generator

The least margin is 13.6 mV, at ss and -40 C. The driver's worst devices are
M4 of the n side (1.383 V) and M7 (1.383 V), as before, and the bank's 1.362 V.
At ss and -40 C the stress peak is 1.38631 V with 1 ps steps throughout and
1.38636 V with 0.5 ps steps, and the bench (below) gives 1.38636 V.

The mend costs delay. On the scratch deck the delay from clk to phi1_n at ss
grows from 146 to 164 ps, which moves the sampling instant with vdd by about
as much more (design review DR7), and the gaps are 298 and 380 ps at ss and 134
and 175 ps at ff, with 125 ps from phi1 falling to phi2 rising at ff and
-40 C. The ``noc`` figures at the CI corners are in ``runs.rst``.

Fine steps only across the edges
--------------------------------

A 1 ps step over the whole of the four ``stress`` records took about 380 s a
corner. The bench now holds the step near 2 ps only in a window of 1.3 ns from
100 ps before each clock edge, with a forcing charge: a 1 uF capacitor on an
ideal source that swings at 35 ps inside the windows and rests outside them.
Its charge is far above chgtol, so its truncation error sets a step in
proportion to its period. The bench prints the largest step inside the windows
(window_step_ps, 2.1 ps at most corners; one step of 5.9 ps at ff).

The first forcing waveform was a cubic spline, whose third derivative steps
between two values so that the step would be even. At ss and 85 C ngspice
stopped with ``timestep too small`` at 49 ns and, with the window moved, at
25 ns, where a pulse corner of clk or of the comparator's fire fell on a kink of
the spline inside a window. A third window around the fire edge met the same
fault. The forcing waveform is now a sine, with no kink, and the fire edge has
no window of its own; the comparator lies outside the cell and its edge moves
the held nodes by millivolts only.

Start states beside the fast-mode record
----------------------------------------

The start states now run in the ``sfdr_fast`` bench, whose clock-high record is
the specification's own. Two faults were met on the way:

* The former ``start_states`` deck set the disabled bottom plates to 0.6 V with
  ``.ic`` in every state, so its clock-high and plates-high states were the same
  run, and no state started from empty capacitors as ``sfdr_fast`` did. The deck
  now starts every state from empty plates except plate_low (-0.2 V) and
  plate_high (0.6 V).
* Run as a command bench (``benches/starts.py``), the deck's ``.ic`` on
  ``xp.xbank.b1`` stopped ngspice with ".ic syntax error", because signoff
  renames probes into the extracted core (``xp.xbank_b1``) only in the decks
  that it runs itself. The runner renames them where the core it is given is
  flat.

The first merged deck ran the four states one after another, and in a spec
check of the working tree its runs took up to 1132 s a corner, the longest of
the check; ``benches/starts.py`` now runs them side by side.

First track phases of the boost bench at ss
-------------------------------------------

At ss the first two track phases after the operating point gave gate-source
voltages of 0.10 V and -0.26 V, and a spread of 1206 mV, since the solver's
operating point leaves CB uncharged. From the third phase on, the spread is
54 mV. Power-up from a supply ramp with every capacitor empty is covered by
``track`` at every corner, so ``boost`` now leaves out the first two edges.

Clock generator gaps
--------------------

The first clock generator gave gaps of 240 and 260 ps at tt and 410 ps at ss.
Its NAND gates had equal pull-ups, and the heavy feedback load added 40 ps of
asymmetry. The clock pull-up is now large and the feedback pull-up minimum.

Taking phi1 from phi1_n lengthened the gap from phi2's fall to phi1's rise to
590 ps at ss, since phi1 now waits two more gates. The delay chain after phi2 was
replaced by two inverters from hold_n. A single inverter after phi2 left 434 ps at
ss. Feeding hold_n straight back let nand1's output edge couple into it, up to
1.55 V, so the second inverter is sized to hold gate2. The gap at that edge was
385 ps at ss, close to its 400 ps limit, and is 388 ps with the loads that the
overstress work added.

The clock generator's bench first solved its operating point at full supply
and settled in a false state with hold_n near 1.0 V. It now ramps the supply
with the clock held high, which is also how the cell powers up, and starts
measuring 1.5 ns in.

Comparator load that drifts through hold
----------------------------------------

The first bench load was a static differential pair with diode loads. At a
large held difference its off-side drain crept through hold, and its Cgd moved
the floating top plate. ``sfdr_fine`` at tt read 78.9 dBc late in hold and
81.6 dBc early, against 92.8 dBc with no load at all. The fixture now loads
each top plate with the input device of a clocked comparator. Its drains are
reset to the comparator's own 1.2 V until it fires at 0.46 of the period, and
the held value is read at 0.45 of the period, just before it fires. With it,
``sfdr_fine`` gives 95.0 dBc and ``sfdr_fast`` 82.9 dBc at tt on the
schematic. The figures are in ``runs.rst``.

Start states with the clock low first
-------------------------------------

``start_states`` first gave a spread of 1.36 dB at ff with the clocked
comparator. With clk low at the start, the sampling edges move by half a
period while the comparator's fire clock did not, so the comparator fired
late in track, just before each sample. The bench now moves the fire clock
with the sampling edge, and the spread at ff fell to 0.19 dB.

Fast-mode held value drifting in hold
-------------------------------------

The drift that the first review found (fast-mode SFDR falling from 79.3 to
73.8 dBc between reads at 0.15 and 0.45 of the period, with no load, at tt)
was traced to the disabled units. In fast mode their bottom plates are tied to
the held node through the transmission gates, and each bottom plate has its
own capacitance to ac ground and its own off bottom switch. The runs, each a
copy of ``sfdr_fast`` (``runs.rst``):

1. The first cell with no load, with its 3 fF wire estimates on the bottom
   plates, gave 79.3 and 73.8 dBc. Without the bank's estimates it gave 91.6
   and 83.6 dBc. Without the driver's or the core's estimates it barely moved.
2. The schematic without wire estimates gave 85.5 and 84.6 dBc. With the
   disabled units' bottom switches held harder off (gate at -0.4 V, an
   experiment only) the late read no longer fell, so the rest of the drift on
   the schematic is the leakage of those switches through the transmission
   gates.
3. On the extracted core at ss, where each disabled bottom plate carries about
   8 fF of wiring, SFDR is 65.1 dBc early and 60.4 dBc late. Without the
   wiring capacitance of the three disabled bottom plates it is 73.0 and
   70.4 dBc. Wider transmission gates (4 um, an experiment only) gave 58.5
   and 55.6 dBc. Why the wider gates are worse was not traced.

The bottom plates' capacitance charges through the transmission gates, whose
resistance depends on the signal, and keeps exchanging charge with the top
plate in hold. Feedthrough of the input across the open switch is not the
cause on the schematic (-104 dB in fast mode).

The first drawn bank gave 60.4 dBc in fast mode at ss (``reltol=1e-5``), and
57.1 dBc at the crossing of ss with bcs passives, 1.1 dB above the row. Moving
the three disabled bottom plates' wiring capacitance onto the top plate in a
copy of the extracted netlist gave 71.0 dBc at ss. The bank now has a Metal4
shield on the held node under the four units, with holes for the bottom
plates' via stacks, so that each bottom plate's Metal5 faces the top plate
rather than the substrate. With it, ``sfdr_fast`` gives 65.9 dBc at ss (71.0
dBc read early) and 62.9 dBc at that crossing. The shield adds about 90 fF of
wiring to the top plate, most of it to the bottom plates. That is part of the
sampled capacitance in fine mode and moves with the top plate in fast mode.

Accuracy of the extracted fast-mode SFDR
----------------------------------------

On the extracted core ``start_states`` first gave a spread of 1.05 dB at tt
against its 1 dB bound, with the clock-low start 1.05 dB under the other
three. ``sfdr_fast`` at tt moved from 69.3 to 68.4 dBc between
``reltol=1e-4`` and ``1e-5``, and at ``1e-5`` the clock-high and clock-low
records agree within 0.01 dB. The spread was integration error, which at
about -69 dBc is no longer small against the spurs. The fixture now sets
``reltol=1e-5``, which doubles the run time of ``sfdr_fast`` (41 to 83 s at
tt).

Kit LVS and the drawn blocks
----------------------------

The kit's KLayout LVS reader skips subcircuit calls, so the schematic came out
empty. ``make layout`` writes the netlist that it compares through
``layout/lvs_netlist.py``, which turns the sg13_lv and cap_cmim calls into M
and C lines. The kit's ptap1 and ntap1 PCells carry a label that this LVS
extracts as a tap device, which split the bulks from vdd and vss, so the ties
are drawn as plain shapes. The kit's LVS also exits with 0 on a mismatch, so
``make layout`` reads its verdict from the log.

The first assembly failed DRC on CntB.a1, CntB.b2 and M1.c1 at the ring's
corners, where the contacts of the rows and of the sides overlapped. The
sides' contacts now stop short of the corners.

Magic's extraction matched the four alike units but could not tell their
bottom plates apart, so three of them came out unnamed and the benches that
probe them failed. The bottom plates carry labels (xbank_b0 to xbank_b3) on
their Metal5 pads in the top cell.

The n-well on CB's top plate
----------------------------

The n-well of M2, M5 and M7 is tied to CB's top plate (ct). Its junction to
the substrate is in neither the sg13_lv models nor the kit's extraction, so no
simulation here sees it. By hand it is about 6 fF in track (16.8 um2 of well
with 18.1 um of edge). As ct rises by the input in track, the junction takes
its charge from CB, and the gate-source voltage falls by about the junction
over CB times the input, about 4 mV at ss. ``vgs_spread`` has more than 30 mV
of margin at every corner on the extracted core.

The clock generator's fault
---------------------------

The planned fault takes nand2's feedback from d1a, one inverter after phi1,
instead of the end of the delay chain. Before the overstress changes ``noc`` at
ff then gave 106 ps from phi1 falling to phi2 rising, against 132 ps without
the slip, which still met the 100 ps bound, and the fault stood as a listed
miss. The loads on d1b and gate1 that the overstress work added lengthen the
part of the delay chain that the slip skips. On a patched copy ``signoff sim
signoff/peptrack.toml noc`` now gives 98.7 ps at ff (141.4 ps at tt and
234.8 ps at ss), against 159.8 ps without the slip, so ``gap_fall`` catches it
at ff by 1.3 ps. The patch was retyped for the changed netlist.

The model against the transistors
---------------------------------

The model takes every coefficient from ``model/fit.py``, which simulates the
whole cell with the extracted core on dc levels, on ramps through the sampling
edge and on steps in hold (the record of the fit is in ``doc/runs.rst``). In
the 128-point fine-mode record the largest spur is the third harmonic (bin
55) at every corner. It has a static part, in phase with the input's cube, and
a dynamic part in quadrature, which comes from the even part of the effective
sampling shift (the sampling delay less the tracking lag) times the input's
slope. Comparing the phase of bin 55 in both records tells which part is
wrong. The attempts, each fitted and compared at tt unless named:

1. Pedestal from settled dc levels, sampling delay from ramps after a cycle at
   the same level: 104.4 dBc against the transistors' 100.1 dBc at tt. The
   model's dynamic part had the opposite sign. Each held value keeps about
   0.03% of the step from the sample before, and the comparator's shared
   source node charges to the higher top plate less a threshold during track
   and holds it until the comparator fires, so a settled level is not the
   state in which a record near Nyquist is sampled.
2. Every measured cycle preceded, early in track, by a full-scale swing:
   111.4 dBc at tt, further off. Reverted.
3. Every level and ramp measured once after a cycle at the mirrored level, as
   in a record near Nyquist, where each sample follows one of the other sign.
   The pedestal keeps what a linear term in the step from the sample before
   leaves: 98.7 dBc against 100.1 at tt (1.4 dB), 91.3 against 91.7 at ff (0.4
   dB, the same phase within 1 degree), and 99.3 against 95.2 at ss (4.0 dB).
   Moving the step's reference from the sample before to the input when the
   gate node is boosted, early in track, changes none of these by 0.1 dB, and
   the model keeps that reference, since a step after the boost moves the
   switch's VGS by about (1 - CB/(CB + CP)) of the step. Kept.
4. The step since the boost (d) taken as its own variable, since it moves the
   switch's VGS by about (1 - CB/(CB + CP)) d: pedestal and sampling delay each
   gain d (c0 + c1 x + c2 x^2). With the cycles of attempt 3, d is always 0 or
   2x, so the x^2 d terms could not be told from x^3: 96.6, 89.7 and 91.9 dBc
   at tt, ss and ff (3.5, 5.5 and 0.2 dB).
5. The same terms, with every level and ramp also measured after boosts at both
   ends of the range, so that d varies apart from x: 98.9, 91.0 and 93.3 dBc
   (1.2, 4.2 and 1.6 dB). The phase of the third harmonic now follows the
   transistors' at ss (within 10 degrees) and tt and ff (within 34 and 20
   degrees), but at ss its size is 4.2 dB too large. A transistor record at
   4.06 MHz (bin 13 of 128) at tt, outside the benches, gave 108.3 dBc, where
   this fit gave 112.3 dBc and that of attempt 3 gave 110.0 dBc. Reverted to
   attempt 3.
6. The cycles of attempt 5 with only the constant d term: 112.6, 94.0 and
   95.6 dBc (12.5, 1.2 and 3.9 dB). Reverted.

The overstress redesign (M4 19.8 um, M2 8 um, loads in the clock generator)
moved the transistors to 98.9, 92.5 and 87.0 dBc, and the fit of attempt 3 then
gave 95.7, 102.9 and 86.0 dBc (3.3, 10.4 and 1.0 dB, the ``.ci/run`` of commit
569fbc0), with the phase of bin 55 off by 55 degrees at tt and 135 degrees at
ss. The attempts on the redesigned core, each compared with the transistor
records of that run:

7. The fit of attempt 5 as it stood: 2.6, 3.6 and 1.5 dB, with the phase within
   20 degrees at every corner. Kept from here on, since it follows the design.
8. Seven levels spaced as a full-scale sine spends its time (0.6 V plus 0.25 V
   times the sine of -90 to 90 degrees in 30 degree steps), with pedestal and
   delay polynomials of degree 3 and 2, 5 and 2, 5 and 4, or 3 and 4: 2.5 to
   2.6, 3.5 to 3.6 and 1.6 to 1.8 dB. The fit does not hang on the levels or
   the degrees. Seven levels and degrees 3 and 2 kept.
9. Ramps at a full-scale sine's own slope at each level, and none at the peaks:
   3.4, 3.8 and 1.2 dB. Reverted.
10. Cycles whose input moves, after the last read and before track, to the
    level that the cycle samples, so that the step from the last sample and the
    move since the boost are told apart, and the pedestal takes a term in each:
    2.6, 3.3 and 1.9 dB, with the phase within 11 degrees. Kept. The fitted
    share of the step from the last sample is -0.26e-3 at tt, beside -1.0e-3 a
    volt for the move since the boost.

11. Ramps at half the slope as well, with a term in the slope's square in the
    sampling delay: 2.5, 3.2 and 2.2 dB. The term comes out at 0.04 ps or less
    at the full slope, so the delay is linear in the slope, and the term was
    left out again.

12. Ramps from 5 ns before the edge (2 ns before) and settling areas over 7 ns
    (4 ns), so that a slower switch settles within them: 2.3, 3.3 and 2.2 dB.
    With the switch's width slipped (next section) the model now reads 76.0,
    67.9 and 78.7 dBc where the transistors read 74.0, 60.7 and 78.5 dBc.
    Kept.
13. Ramps at half the tone's largest slope from 9.5 ns before the edge: 2.3,
    3.4 and 2.5 dB, and with the slip 76.1, 66.9 and 78.9 dBc. A first run of
    this attempt with ramps from 10 ns had a stimulus point earlier than the
    one before it, which ngspice took without a word; the stimulus now refuses
    that. Reverted to attempt 12.

A transistor record at 4.06 MHz (bin 13 of 128) at tt on the redesigned core,
outside the benches, gives 108.7 dBc, and the fit of attempt 12 gives 107.7
dBc (1.0 dB).

The third harmonic lies 87 to 99 dB under the tone, and the fitted terms that
make it cancel in part, so the figure moves by several dB with the form of the
fit. At ss the model's third harmonic had the transistors' phase and was 3.3 dB
too large after the thirteen attempts above, all of one family of records.

The error grew with frequency (1.0 dB at 4.06 MHz), so the terms that follow
the input's slope (on-resistance and sampling delay against the input) were
mis-sized against the static ones (pedestal and charge). Levels and ramps see
each of these at one slope and one history, and a record near Nyquist mixes
them in a way that those records do not. A full-scale sine at one tone gives,
at the third harmonic, a static part in phase with the input's cube and a
dynamic part in quadrature that scales with the tone; two tones separate them.
The attempts on the core with the mended clock generator, each compared at the
row's 19.0625 MHz on records that the fit never reads (scratch runs outside
the benches at tt and ss, the model bench in CI for the final form):

14. The nonlinear terms from 32-point coherent records of full-scale sines at
    bins 3 and 13 of 32 (3.75 and 16.25 MHz, either side of half the row's
    tone), fitted sample by sample on both sides: the pedestal to the cube,
    the move since the boost d (b0 + b1 x + b2 x^2), the step from the last
    sample, and the sampling shift (delay less lag) against the slope as
    q(x) + d (c0 + c1 x + c2 x^2), fourteen terms. The linear terms C, cin,
    Ron, feedthrough and drift come from a short level record, and the delay
    that the drift and feedthrough are taken over from ramps through the edge.
    Held-out tones at ss (bins 5, 7, 11 and 15 of 32) agree within 0.2, 0.1,
    0.2 and 1.3 dB, and the row's tone within 0.3, 1.5 and 0.2 dB at tt, ss
    and ff. Kept.
15. The same with the linear terms of the move since the boost and of the step
    from the last sample set to zero, since with sines each is a mix of the
    input and its slope: 17.9, 10.0 and 13.2 dB. The linear misfit at the two
    tones went into the third-order terms. Reverted.
16. The sampling shift's constant term fixed to the ramps' figure (110 ps at
    ss, against 124 ps from the sines): 12.4 dB at ss, and 5.2 dB off at the
    fit's own lower tone. Reverted.

With sines the linear terms of the move since the boost and of the step trade
against the delay over which the drift and the feedthrough are taken off, so
two tones leave one linear combination free. Iterating that delay from the fit
itself walked along it, to 310 ps for a test record made with 110 ps. The fit
therefore takes that delay from the ramps once and leaves the fourteen terms
free. The terms that set the third harmonic are fixed by the two tones either
way, and the tests of ``model/fit.py`` recover each from a record made with
known terms, and follow a sign flip of each third-order term.

The held capacitance first came from an admittance in hold, which needs an
operating point with the boosted nodes set by hand. With the switch's width
slipped the operating point failed, ngspice still exited with 0, and the fit
went on with a wrong capacitance. The fit now pushes a known charge (2 fC)
into the held nodes in hold in its own transient and reads the held value's
move, and refuses a record that holds a value that is not a number.

The switch's width slip on the model's own row
----------------------------------------------

With the switch typed as 2 um for 20 um in both views, the first fit gave an
on-resistance of 667 ohm at ss, and the model's fine-mode figure fell from
99.3 to 87.2 dBc. On the redesigned core the fit of attempt 10 moved it only
from 89.2 to 88.0 dBc at ss (the faults check of the ``.ci/run`` of commit
022da6e), while the transistors fell to 60.7 dBc, because the fit's ramps
started 2 ns before the edge and its settling areas spanned 4 ns, too short
for the slipped switch. With the fit of attempt 12 the model read 76.0, 67.9
and 78.7 dBc at tt, ss and ff against the transistors' 74.0, 60.7 and 78.5 dBc
(the faults check of the ``.ci/run`` of commit 906e0ef), 1.9 dB above the
66 dBc row at ss, and the fault stood as a listed miss.

With the sine records of attempt 14 the slipped model reads 60.5 dBc at ss
where the transistors read 60.7 dBc (scratch runs with the slipped extraction),
so the model's own row ``model_sfdr`` catches the slip. The model bench
``model_own`` fits and runs the model without the transistor record, so that
the fault reruns only the fit. The transistor rows catch the slip too:
``sfdr_fast_short`` (65 MHz, 32 points) is the shortest of them.

After M7 and M2 were widened for the ripple rows (the note on ripple rejection
at ss below), the slipped switch reads 56.7 dBc at ss on ``sfdr_fast_short``
in the faults check of ``signoff run signoff/peptrack.toml`` on the working
tree, 0.7 dB inside the limit, where it read 49.0 dBc before. ``sfdr_fast`` still reads 55.1 dBc at ss with the slip (``signoff sim`` on a
patched copy), but a faults rerun of its four records at every corner costs
about 28 core-minutes, so the transistor fault stands as a listed miss in
``signoff/pending`` and the model's own row catches the slip.

Layout builds side by side
--------------------------

In the first ``.ci/run`` with four layout faults, two of the faults' builds
(``make gds`` in their own copies) stopped with FileNotFoundError on
``/tmp/ptap1_code_pre.py`` and ``/tmp/via_stack_code_pre.py``. The kit's PCell
library writes each preprocessed PCell module under a fixed name in the
temporary folder and removes it after loading, so builds that run at the same
time delete each other's files. ``make gds`` now gives klayout a temporary
folder inside the build folder (TMPDIR), and five builds run side by side in
separate copies all completed.

Model bugs met while it was built
---------------------------------

- A clk low pulse shorter than the sampling delay (the check bench's first
  reset) let the delayed sample land after the next rising edge and end that
  track phase. Each falling edge now samples only if no track phase has begun
  since.
- A held node that was unknown at power-up became known only after 20 time
  constants within one track phase. With the switch's width slipped the time
  constant at ss is near 1 ns, so the node never became known and the record
  was all NaN. The tracked time now adds up over track phases.
- The first model spectra files held each bin as the fundamental over the bin
  (positive dB), where the datasheet's plot reads dBc (negative), so the plot
  came out blank. ``model/compare.py`` now writes dBc, and the datasheet's
  plot is drawn from the CI run of 906e0ef, which used the corrected writer.

Ripple rejection at ss in fast mode
-----------------------------------

The ripple rows first ran their mismatch samples at tt alone, with the positive
full-scale input. Run over the same ten samples at ss and ff and with the
negative full-scale input as well (``signoff sim signoff/peptrack.toml
psr_fast`` on the tree of commit 4de47be), fast mode gave 37.6 dB at ss against
40, with four of the ten negative-input samples under the limit, and 40.2 dB at
best with the positive input there. At tt and ff every sample gave 53.9 dB or
more. The two sides' held values followed the ripple by different amounts: with
the positive input, outp (0.85 V) carried 816 to 860 uV of the 20 mV and outn
(0.35 V) 665 to 686 uV. At the crossing of ss transistors with bcs passives the
worst of three samples read 36.0 dB.

Copies of the ripple deck with both inputs at one level, run by ngspice alone on
the extracted core at ss without mismatch, gave a single-ended ripple of 678,
725 and 843 uV at 0.35, 0.6 and 0.85 V, where tt gave 682, 674 and 664 uV and
ff 664, 684 and 666 uV. The same copies with one block's supply replaced by a
clean source located it. With CB recharged from a clean supply (M2's drain) the
ripple at 0.35 and 0.85 V fell to 313 and 208 uV, and with the clock generator
on a clean supply it was 454 and 690 uV. Holding spd_n at ground, or moving
M4's gate, the transmission gates' n-well or the extracted wiring to vdd onto a
clean supply, each changed it by under 2%. So the part that follows the input
comes through CB, whose voltage is vdd at the end of the previous hold.

At ss and a 0.85 V input the gate node was still rising at the sampling edge.
On the schematic its voltage above the input was 0.820 V 0.5 ns before the
edge, 0.866 V 0.25 ns before it and 0.889 V at the edge, while at 0.35 V it had
settled at 0.94 V half a nanosecond earlier. M7, 1 um wide, charges the gate
node from CB's top plate through track, and at the high input the node needed
most of the 2.8 ns. The charge that the switch releases at the edge then
depends on how far the node has risen, and that depends on CB's voltage and so
on vdd, more at the high input than at the low one.

The attempts, each a copy of the ripple deck on the schematic at ss with both
inputs at 0.35 and then at 0.85 V, single-ended ripple:

.. list-table::
   :header-rows: 1

   * - change
     - 0.35 V
     - 0.85 V
   * - none
     - 775 uV
     - 949 uV
   * - M3 three times wider, so that the gate falls faster
     - 996 uV
     - 1198 uV
   * - CB 900 fF
     - 786 uV
     - 915 uV
   * - switch 14 um, 10 um
     - 667 uV, 569 uV
     - 734 uV, 589 uV
   * - M5's gate on phi1
     - 785 uV
     - 980 uV
   * - M7 1.5 um
     - 765 uV
     - 803 uV
   * - M7 2 um, 4 um
     - 777 uV, 857 uV
     - 810 uV, 867 uV

A narrower switch flattens the response as well, but raises the on-resistance
that sets fast-mode SFDR, and M5's gate on phi1 overstresses M5 (the first note
above). With M7 at 1.5 um the gate node settles about 1 ns before the edge at
ss. At ff a wider M7 makes the response grow again at the high input. Taking
20 mV over the difference of the two levels' ripple components, ff gave 48.7 dB
with 1.5 um and 46.4 dB with 2 um on these copies, against 52.8 dB with 1 um,
so the width is not taken further. On the extracted core with M7's width
edited, the same figure was 56.7, 52.7, 57.8 and 49.8 dB at tt, ss, ff and ss
with bcs passives for 1.5 um, where 1 um gave 55.2, 41.4, 62.4 and 37.2 dB.

M7 at 1.5 um alone raised M6 to 1.408 V at ss and 1.32 V (``signoff run
signoff/peptrack.toml`` on the working tree), because the gate node's faster
first charge pulled CB's bottom plate to -0.089 V before M8 conducted. M2 at
12 um, eight times M7 as 8 um was to 1 um, holds CB's top plate up through that
charge. A copy of the extracted core with M2 widened gave M6 1.376 V, and the
redrawn core gives 1.386 V for the whole cell at ss, where the clock
generator's pre-driver is again the worst device.

With M7 at 1.5 um and M2 at 12 um drawn and extracted, ``signoff run
signoff/peptrack.toml`` on the working tree gave 50.7 dB at ss as the worst of
the fast-mode ripple rows, and the two sides' ripple at ss within 5% of each
other (695 to 711 uV at 0.85 V, 664 to 675 uV at 0.35 V). The gate-source
spread at ss fell from 83.0 to 46.4 mV, because at 0.85 V the node now settles
before the boost bench reads it.

Noise bench's hold-state operating point
----------------------------------------

With M7 and M2 widened, signoff noted that an operating point of ``noise`` at
ss and 85 C converged only by ngspice's transient fallback. It was the second
one, in hold, which the bench solves for the admittance of the held nodes. At
the fixture's ``reltol=1e-5`` gmin and source stepping both failed there. The
bench now sets ``reltol=1e-4`` before that analysis, and the operating point
converges by gmin stepping. The held capacitance moved from 1.239891 to
1.239876 pF at ss, and the noise figures did not move in their printed digits
(``signoff sim signoff/peptrack.toml noise --corner tt,ss,ff``).

Buffered cell
-------------

The entries below were met while the buffered cell (peptrack_fa) was brought
up. Unless stated otherwise, figures are from ``signoff sim
signoff/peptrack_fa.toml BENCH --corner C --schematic`` or from a 600 ns
transient of the whole cell in fast mode with a full-scale 71.25 MHz tone,
both on the schematic of the core.

Common mode collapsing in fast mode
-----------------------------------

The first bias block had 4 um channels in its constant-gm core and output
mirrors, about 2.7 pF on the pmos gate node in fast mode. It took about 500 ns
to reach its current, and until then the amplifier could not hold the output
common mode. The outputs fell to 0.05 V in fast mode at tt, and the resets,
which then returned to vcmo, pulled the ladder's vcmo and vcmx down to 0.1 V
and 0.05 V, so the common-mode loop's own reference followed. The core and the
mirrors now have 1 um channels at the same ratios, and the bias current settles
within about 100 ns at tt.

Resets pulling the common-mode reference
----------------------------------------

With the bias mended, vcmo settled 65 mV above its tap and vcmx 36 mV above
its tap in fast mode at tt. In track the CMFB holds the outputs about 20 to
30 mV from vcmo while the resets (340 ohm) tie them to it, so a DC current
flowed into the ladder (about 5 kohm at vcmo), which raised the CMFB's
reference and, through the ladder, vcmx. The resets now return to vcmr, a node
of their own with 0.3 pF, fed from vcmo through 20 kohm, so their current no
longer moves the reference. vcmo and vcmx then stay within 7 mV of their taps.

First-stage short open at ss
----------------------------

The amplifier's first-stage short (a 4 um nmos on phi1 beside an 8 um pmos on
phi1_n) sits at the second stage's gate voltage, about 0.6 V. At ss, 1.08 V and
-40 C neither device conducts there, the second stage drove the outputs against
the resets through track, and the fast-mode reset error read 87.6 mV with
settling_fast at 1.74%. A 40 um pmos did not change it. The short is now one
nmos whose gate is the p side's reset gate node, which sits near vcmr + 0.8 vdd
in track. settling_fast at ss then read 0.058% and the reset error 15.6 mV.
With the reset's full boost the short's gate-drain voltage reaches 1.39 to
1.41 V at tt and 1.32 V, where the first stage's nodes dip to 0.5 V. A reset
capacitor cut from 14 um to 10 um square (about 0.8 vdd of boost) kept the short
below 1.33 V, but settling_fast at ss rose to 0.25% and the reset error to
94 mV, so the full boost stays and the short's stress is an open item.

Flips before the bias is up
---------------------------

``stress`` at tt and 1.32 V found 1.77 V across the bank's unit switches in
the first cycles after the 1 ns supply ramp. Until the amplifier is biased its
outputs sit far below vcmo, so a flip of a top plate at 0.93 V onto them took x
to -0.45 V, with the unit switches' gates at vdd. Two steps mended it. The
decoupling of vcmx and vcmo was cut from 3.75 pF to 0.5 pF, so that the taps
follow the supply ramp within a few nanoseconds, and a ready signal from the
bias block holds the clock generator in track until the amplifier's output
stage is biased (about 90 ns at tt and 120 ns at ss): a pmos from the core's
gate node charges a capacitor once the core conducts. The kick node of the
start-up circuit now has a capacitor to vdd, because on the 1 ns ramp it was
pulled 0.26 V below ground and gave its pull-up 1.58 V.

Floating nodes of the ready gates
---------------------------------

Holding the clock generator in track until ready left nodes in its gates
floating for the first 100 ns, and ``stress`` at 1.32 V found them kicked past
the rails by clk's 50 ps edges: the middle node of the nand that makes hold_n
(phi1_n held low) gave 1.51 V, a nor with its static pmos next to the output
1.55 V, and an aoi with its static pmos next to the output 1.43 V. clk_b now
stays low until ready, so the nand's stack no longer sees clk edges, the nor
and the aoi keep their static pmos next to vdd, where the node between the pmos
follows the output, and the aoi's node under its static pmos has a 3 um square
cap_cmim to vdd against the supply ramp. Putting the aoi's static pmos next to
the output also slowed track_n and moved gap_rise from 280 to 379 ps at ss.

Held error against the sampling instant
---------------------------------------

Read against phi1e's falling edge, the fine-mode held error at tt was 10.96 mV
and grew with the input's slope, not with its level. A fit of the held values to
the input at shifted instants put the sampling instant 180 ps before phi1e
falls, which is the lag of the top plate behind the input through the core
switch, the bank's unit switches (now returning to x near vdd/4 with less gate
drive) and the bottom switch. Against the clock's falling edge, as for the
direct cell, the held error is 6.65 mV; the aperture is 105 ps before that
edge. The function rows read the held error against clk, the cell's sampling
edge.

Once the clock generator's phi1e path was upsized for a longer hold, the
aperture grew to 130 ps at tt, 245 ps at ss and 105 ps at ff before clk falls,
and ``track`` read 7.84, 14.66 and 6.22 mV. A fit of the held values to the
input at shifted instants left 0.1 to 0.2 mV, so the error was timing alone.
Three delays of the whole generator behind clk were tried. A stack of three
pmos lined the instant up (0.75 to 1.55 mV), but its floating nodes reached
1.56 to 1.72 V at 1.32 V and its delay moved with vdd, taking the ripple
sidebands on the fast-mode tone from 38.5 to 32.9 dB. A poly resistor with a
cap_cmim lined it up as well (1.0 to 1.4 mV) with little vdd dependence, but it
moved the fast-mode hold 250 ps later at ss, where fast-mode settling then read
0.81%, and a smaller rc (48 ps at tt) left 9.67 mV at ss with 0.20% settling.
The function rows are in fine mode, whose hold has time to spare, so the rc now
delays the generator in fine mode only, and in fast mode an nmos on spd passes
clk around it.

Amplifier noise in fine mode
----------------------------

``noise`` at 85 C gave 432, 411 and 458 uV at tt, ss and ff for the first
amplifier, against 180 uV, almost all of it the amplifier's hold-phase noise
(about 16 nV per root hertz at the output, flat to about 400 MHz). The largest
parts were the first stage's pmos loads, its input pair and the sinks driven by
the CMFB. The fine-mode power at tt was already 791.5 uW of the 800 uW limit,
so the amplifier could not take more current. Four changes were tried, each with
``noise``, ``settling`` and, for the last, ``loop``:

- A switched Miller capacitor from the first stage's output to the output (0.73
  pF, with the path through the cascodes removed) gave 317 uV at tt, but 1.12%
  fine-mode settling at ss, because its switch sits near 0.5 V and barely
  conducts at 1.08 V and -40 C.
- The same with the fine-mode current moved from the loads to the input pair and
  a switched 0.6 pF load on each output gave 284 uV, but 0.14% settling and 9.6%
  overshoot at tt, because the slewing side's cascode cut off.
- Loads degenerated by 880 ohm gave 383 uV, but 0.145% settling and a 78 mV
  reset error at ss, where the loads ran out of headroom.
- The fine-mode compensation split between the fold nodes and the loads' nodes,
  shorter nmos cascodes (36 um by 0.35 um) and a longer input pair (36 um by
  0.3 um) gave 404, 382 and 429 uV, and kept every other row as before. This is
  the amplifier as it stands.

With the loop's bandwidth cut, about 170 uV comes from the output stage and the
pipeline load alone, above the 150 uV that the 100 uV of kT/C leaves for the
amplifier, and more compensation is not available because fine-mode slewing at
ss already takes most of the hold (0.43 pF gives 0.011% there, 0.48 pF about
0.05%). The row stays open.

Fast-mode settling at ss
------------------------

With the first-stage short working, ``settling`` at ss gave between 0.01% and
0.25% in fast mode, moving with every change to the clock generator's timing or
the amplifier, and with the extracted core it also misses at tt. The output slews for about 1.4 ns after the flip switch closes and
still rings at the end of the hold (4% overshoot at ss), so the figure depends on
where the ring is at the clock's rising edge. Starting the hold 156 ps earlier
at ss (the clock generator's phi1 and phi2 paths upsized) did not remove the
ringing. The Miller zero's resistor (about 1 kohm) left the zero well above the
second pole. On the schematic, with the resistor at 3.5, 5, 6 and 7 um of rppd
(about 1.0 to 2.0 kohm), fast-mode settling read 0.009, 0.026, 0.065 and
0.058% at tt and 0.198, 0.150, 0.044 and 0.064% at ss, and with 5, 6 and 7 um
0.012, 0.062 and 0.179% at ff, where 7 um gave a doublet and 5.1% overshoot. The resistor is now 6 um (about 1.6 kohm), with 0.35, 0.10 and 2.7%
overshoot.
