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
   sooner: the bootstrap driver's devices stay below 1.40 V.
3. The same, with nand1's clock input moved next to its output: 1.55 V across
   the lower device of the stack as the clock falls. Reverted.

The row is still missed, at 1.42 V at tt and 1.43 V at ss, on nand1, its
pre-driver and the inverter that drives gate2. The bench clock's 50 ps edge
couples through nand1's clock pull-up into track_n, which dips below ground as
the clock rises.

M4 at the end of track at ss
----------------------------

With M4 at three times M3 (6 um), ``stress`` at ss and 1.32 V found 1.50 V
across M4 with a 0.9 V input and 1.46 V at 0.85 V. At -40 C, M3 pulls the middle
node down faster than M4 can bring the gate node (about 2.0 V) along. M4 is now
12 um, six times M3, and stays below 1.40 V at every corner.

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
1.55 V, so the second inverter is sized to hold gate2. The gap at that edge is
now 385 ps at ss, close to its 400 ps limit.

The clock generator's bench first solved its operating point at full supply
and settled in a false state with hold_n near 1.0 V. It now ramps the supply
with the clock held high, which is also how the cell powers up, and starts
measuring 1.5 ns in.
