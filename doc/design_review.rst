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
       1.50 V at ss, so M4 is 12 um, six times M3.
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
