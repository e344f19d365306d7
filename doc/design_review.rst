Design review
=============

The plan was reviewed against the specification before design work started. Each
finding below is a case that fails in the plan as first drafted, with the fix that
went into the design and the bench or run that covers it. Runs outside CI are
listed in ``runs.rst`` with their commands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Sampling on the bottom plates while the top plate is read leaves the
       switch's Cgd charge (about 1% gain error) and an input-dependent share
       of the held charge on the top plate.
     - blocking
     - Sample on the top plate with the bootstrapped switch setting the
       instant. The mode switches are static, and the feedthrough is a linear
       gain error held to 1% of full scale.
     - ``track`` at every corner, with DC steps of +0.5, 0 and -0.5 V
       differential, prints ``gain`` and ``offset_mv`` apart from
       ``held_error_mv``.
   * - DR2
     - With M2 driven by phi2, CB's top plate stays boosted through the gap
       and M7 sees more than 1.40 V every cycle.
     - blocking
     - M2's gate is on the boosted gate node, so the top plate returns to vdd
       on the edge that ends track.
     - ``stress`` at every corner at 1.32 V, with 0.35, 0.85 and 0.9 V inputs
       and a sine near Nyquist, 1 ps steps.
   * - DR3
     - M4 of M3's size lets the node between them collapse while the gate
       node is still near 1.8 V.
     - blocking
     - M4 is wider than M3. Three times (6 um against 2 um) still gave
       1.50 V at ss, and six times gave 1.44 V on the extracted core, so M4
       is 19.8 um.
     - ``stress`` prints ``m4_vds_max_v`` and ``middle_min_v``.
   * - DR4
     - Disabled bottom plates float in fast mode, so ``sfdr_fast`` depends on
       the start state.
     - risk
     - A transmission gate per unit ties the bottom plate to the top plate in
       fast mode, and every bench starts with clk high.
     - ``start_states`` at every corner: four start states, with the
       project's rows ``start_states`` (spread at most 1 dB) and
       ``bottom_plates`` (at least -0.1 V after settling).
   * - DR5
     - ``.noise`` of the top plate against ground counts the unit switches'
       broadband noise on the plate parasitics.
     - blocking
     - Integrate the top plate less the mean of the bottom plates to at least
       100 GHz and take the larger of that and 2kT/C from the bank's
       capacitance at the corner.
     - ``noise`` prints the integral to 20, 100 and 1000 GHz, ``ktc_uv`` and
       the switch's VGS at the operating point. The 1000 GHz integral lies
       2.7% above the 100 GHz one, outside the 2% asked, and is listed in
       ``signoff/pending``.
   * - DR6
     - CB sized without the switch's overlap and channel leaves 0.11 V of
       overdrive at ss.
     - risk
     - CB is 600 fF (20 um by 20 um cap_cmim).
     - ``boost`` prints VGS and Ron at 0.35, 0.6 and 0.85 V at every corner,
       and ``sfdr_fine`` runs at ss in CI.
   * - DR7
     - Ripple on vdd moves the sampling instant, which a DC input cannot show.
     - risk
     - clk reaches phi1_n through three gates, and the gap delays sit in the
       NAND feedback.
     - ``psr_fast`` runs the 71.25 MHz tone too and prints ``psr_tone_db``
       under mismatch: 33.7 to 34.4 dB at tt, against about 45 dB expected
       in the plan.
   * - DR8
     - The boosted gate passes the 1.6 V gate-bulk limit of the sg13_lv
       models.
     - minor
     - Stated in the datasheet. The specification's row counts VGS, VGD and
       VDS.
     - One stress run with the kit's SOA check on, recorded in ``runs.rst``.
   * - DR9
     - M6, M7, M10 and the clock generator's off devices hold the full vdd in
       hold, so edges have only 80 mV of room.
     - risk
     - The stress scan reads every device of the simulated netlist at 1 ps
       steps.
     - ``stress``, as for DR2.
   * - DR10
     - The CI budget rests on an untimed ``sfdr_fine``.
     - risk
     - ``sfdr_fine`` was timed first, and the benches save only the nodes
       they need.
     - The run times at tt in ``runs.rst``.
   * - DR11
     - ``boost``, ``sfdr_fast``, ``stress`` and ``start_states`` reached their
       operating point only through ngspice's transient fallback, which can
       leave the clock generator's latch between states.
     - risk
     - Every transient bench ramps vdd from 0 V in 1 ns with every capacitor
       empty (``uic``) and clk high, as the cell powers up, so no operating
       point is solved. ``noise`` keeps its operating point with nodesets on
       the boosted nodes.
     - ``signoff run`` in CI prints no fallback note.
   * - DR12
     - M6 of both sides also passes 1.40 V at ss (1.425 V for about 150 ps at
       each start of track), because CB's bottom plate dips to about -0.1 V
       before M8 conducts.
     - blocking
     - M2 is 8 um, so it holds CB's top plate near vdd while M7 first charges
       the gate node and the bottom plate dips about 0.05 V. M2 is 12 um
       since M7 went from 1 to 1.5 um for the ripple rows (design notes). The clock
       generator's lightly loaded nodes carry loads against their overshoot.
       ``stress`` prints the worst device of each block.
     - ``stress`` at every corner (1.3995 V at ss), and the fault
       ``m4_at_m3_width``.
   * - DR13
     - The static comparator pair of the first fixture let its off-side drain
       creep through hold, and its Cgd moved the floating top plate, a cubic
       term in the held value.
     - risk
     - The load is the input pair of a clocked comparator, reset to its own
       supply until it fires at 0.46 of the period. The held value is read at
       0.45 of the period.
     - ``sfdr_fine`` and ``sfdr_fast`` print ``sfdr_early_dbc`` (read at 0.15
       of the period). The figures before and after are in ``runs.rst``.
   * - DR14
     - Fast-mode SFDR fell by several dB between an early and a late read in
       hold, with no load on the cell.
     - minor
     - Traced to the disabled units. Their bottom plates are tied to the held
       node through the transmission gates, and charge keeps moving between
       the plates' parasitic capacitance and the top plate through hold. The
       drawn bank has a Metal4 shield on the held node under the units, so
       that most of that capacitance is to the top plate. See the design
       notes.
     - ``feedthrough`` prints the hold-mode feedthrough in both modes.
   * - DR15
     - Held-out cases (other tones, read instants, a crossing) were checked
       outside the project.
     - information
     - None.
     - The crossing runs in ``runs.rst``.
   * - DR16
     - Once the core is extracted, probes that reach it through the top cell
       (``xdut.xp.xboot.mid``) and the bank's instance parameters no longer
       exist.
     - blocking
     - ``noise``, ``stress`` and ``sfdr_fast`` (formerly ``start_states``)
       instance the two cores and the clock generator at their own top level. ``noise`` takes the held
       capacitance from the admittance of the held nodes in hold. The four
       bottom plates carry labels in the layout, because the extraction
       cannot tell the alike units apart and would leave them unnamed.
     - Every bench of ``signoff/peptrack.toml`` runs on the extracted core in
       CI.
   * - DR17
     - A model fitted to the replica in ``boost`` would not follow a slip in
       the drawn switch.
     - blocking for the model's fault
     - ``model/fit.py`` takes Ron from the settling of the core's own top
       plate at 0.35, 0.6 and 0.85 V, with the extracted core, and its
       nonlinear terms from sine records of the whole cell (DR23). With the
       switch's width slipped the model follows the transistors at ss (60.5
       dBc in the CI run's faults check, 60.7 dBc on scratch transistor
       records), so the model's own row catches the slip.
     - Faults ``switch_width_slip`` (on ``sfdr_fast_short``) and
       ``switch_width_slip_model`` (on ``model_sfdr``).
   * - DR18
     - A fault on overstress cannot count while that row fails, and a short
       of M4 crashes the stress bench.
     - risk
     - The circuit fault is CB at half its area in both views, caught by
       ``vgs_spread``. M4 at M3's width was added once overstress was met.
     - ``signoff run`` faults check, faults ``cb_half_area`` and
       ``m4_at_m3_width``.
   * - DR19
     - A fault's copy carries the clean GDS, and ``make layout`` stops at its
       own LVS when the ties are removed.
     - risk
     - The faults' build is ``make gds``, the layout script alone. The ties
       fault runs ``layout/rules.py`` and must say LU.b.
     - ``signoff run`` faults check, faults ``cb_half_area`` and
       ``no_substrate_ties``.
   * - DR20
     - A noisy model compared with silent transistors would pass or fail by
       the seed.
     - risk
     - The agreement run leaves the model's kT/C noise out. At ss ten seeds
       with the noise on gave 82.4 to 86.0 dBc against 89.2 dBc without it.
     - ``make seeds``, recorded in ``doc/runs.rst``.
   * - DR21
     - At the slow process, 85 C and 1.32 V the clock generator's nand1
       reaches 1.4033 V, over the overstress limit, while the CI corners
       left 0.5 mV.
     - blocking
     - Loads on the clock generator's light nodes, stronger holding devices
       and a one-stage gap after phi1 (``design_notes.rst``). ``stress`` gives
       at most 1.3864 V (ss, -40 C) over the CI corners and the four crossings
       at 1.32 V, a margin of 13.6 mV.
     - Row ``overstress_hot`` (ss, 85 C, 1.32 V) in CI; the crossings at
       -40 and 85 C recorded in ``runs.rst``.
   * - DR22
     - The stress figure moves with the time step by more than its margin.
     - risk
     - The margin of DR21. At ss the peak is 1.38631 V with 1 ps steps and
       1.38636 V with 0.5 ps steps; the bench holds its steps near 2 ps across
       the edges and gives 1.38636 V.
     - The step check in ``runs.rst``.
   * - DR23
     - The model's third harmonic at ss is 1.45 times too large, because the
       fit cannot tell the slope-dependent terms from the static ones.
     - blocking
     - The nonlinear terms come from 32-point sine records at 3.75 and
       16.25 MHz, which separate the terms that follow the input's slope from
       those that do not; the linear terms come from the settling and level
       records, and the delay over which drift and feedthrough are taken off
       from ramps.
     - ``model_agreement`` at every corner in CI; fault
       ``switch_width_slip_model`` caught by ``model_sfdr``.
   * - DR24
     - CI took 38 minutes, with no room for the buffered cell.
     - risk
     - Fine steps only across the stress bench's edges, a larger step
       limit in the quiet phases, the start states run side by side with
       the fast-mode record, the model's decks side by side, the ripple tone
       on three samples, and each fault on the shortest bench that catches
       it. The direct cell's two configurations took 14 min 10 s in the
       ``.ci/run`` of commit aad9d00.
     - The CI wall time and each bench's run time in ``runs.rst``.
   * - DR25
     - ``make sim`` stops on a fresh clone, with no GDS.
     - minor
     - ``sim``, ``psr`` and ``noc`` build the GDS first.
     - Both README commands on a fresh clone, recorded in ``runs.rst``.
   * - DR26
     - The loop margins would be read at a static hold state, where the
       flip switch's boosted gate has no DC path and the switch is nearly
       off.
     - blocking
     - The margins come from transients after real track phases, with the
       clock stopped in hold and Middlebrook's voltage and current
       injections as tones around the crossover, in both modes.
     - ``loop`` (``benches/fa/loop.py``) at every corner, with
       ``overshoot`` from ``settling`` beside it.
   * - DR27
     - Fast-mode settling missed 0.1% on the draft's count of the
       parasitic capacitance on x.
     - blocking
     - Cx counted from the kit, the hold budgeted from the buffered cell's
       own gaps, and a fast-mode crossover near 600 MHz at tt.
     - ``settling_fast`` at every corner.
   * - DR28
     - With vcmo at vdd/2 the flip driver's input would reach 0.91 V at
       1.32 V.
     - blocking
     - vcmo is 20/44 of vdd from the ladder, and the stress bench drives
       out to 0.93 V.
     - ``overstress`` at every corner at 1.32 V.
   * - DR29
     - The start-up rows could not tell a working cell from a broken one.
     - blocking
     - The output common mode is read at the end of each hold, and the bias
       block's reference run starts from initial conditions at its working
       point.
     - ``startup`` and ``bias_startup`` at every corner; fault
       ``bias_no_startup`` caught by ``bias_startup``.
   * - DR30
     - The draft's CPU count for the buffered cell did not fit CI.
     - risk
     - Shared records, windows around the edges, mismatch samples only
       where a row needs them, the fault on the shortest bench.
     - Each bench's CPU time a corner in ``runs.rst``, and the CI's CPU
       time.
   * - DR31
     - The core's bootstrap driver takes 2.2 to 2.6 ns at ss, most of the
       fast-mode hold, so the flip switch cannot reuse it as it is.
     - blocking
     - The flip switch has its own driver (peptrack_flip) with a 6 um M7,
       six times the core's at the time; the core kept its sizes until its
       M7 went to 1.5 um for the ripple rows (design notes).
     - ``flip_turn_on`` at every corner from ``settling``.
   * - DR32
     - Supply ripple moves the sampling instant through the gate delays
       from clk.
     - stretch
     - phi1e comes from clk through two gates (a nand and its driver). In
       fine mode the generator runs behind a poly rc, whose delay moves little
       with vdd, so that the sampling instant lines up with clk.
     - ``psr_tone`` at tt, a stretch row.
   * - DR33
     - CI would not finish within 120 minutes on a 2-core machine.
     - risk
     - About 90 core-minutes for the buffered cell, by the levers of DR30.
     - The CI's user and system time on a clean clone, in ``runs.rst``.
   * - DR34
     - A faster flip driver would pull CB's bottom plate below ground and
       overstress M6.
     - blocking
     - phi2_n falls first and lifts the gate node to vdd less a threshold
       through M4 (M11 on phi2_n) before M7 conducts, so M7 draws little
       from CB. The plate stays above -0.01 V at ff and 1.32 V in the
       driver's unit bench (``benches/fa/flip.sp``).
     - ``overstress`` at every corner, with the flip drivers' devices in
       the scan.
   * - DR35
     - The draft's second-stage gm did not give the stated second pole.
     - blocking
     - About 7 mS of second-stage gm in fast mode, with the fast-mode power
       budget of 3.0 mW.
     - ``loop_margin`` and ``settling_fast`` at every corner,
       ``power_fast`` at tt.
   * - DR36
     - In track the amplifier runs open loop against the output resets.
     - risk
     - The first stage's outputs are shorted in track. The short's gate is
       the p side's reset gate node, because no plain switch conducts at
       the short's 0.6 V at ss, and the resets return to their own node
       vcmr so that the CMFB's offset current does not move vcmo.
     - ``reset_error`` at every corner from ``settling``.
   * - DR37
     - The hold budget reused the direct cell's phi2 timing.
     - minor
     - phi2_n falls before phi2 rises, and the gaps are read with the flip
       and reset drivers on the phases.
     - ``gap_fall``, ``gap_rise`` and ``phi1e_lead`` from ``noc`` at every
       corner.
   * - DR38
     - Separate records for every row would exceed the buffered cell's CPU
       share.
     - risk
     - The track bench's fine-mode record gives function, sfdr_fine and
       power_fine, and the startup bench's fast-mode record gives startup,
       sfdr_fast and power_fast.
     - The CI's CPU time on a clean clone, in ``runs.rst``.
   * - DR39
     - Removing vdd with the boosted node charged overstresses M4 and M2,
       and clk high through the power-up ramp leaves CB uncharged for the
       first held value.
     - risk
     - No design change; the datasheet states both.
     - No bench.
