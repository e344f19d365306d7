Recorded runs
=============

These runs are outside CI or add to what CI prints. Each names the command that
made it. All are on the schematic, with the kit's models at the named corner.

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
