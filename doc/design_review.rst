Design review
=============

The plan of Tabnix was reviewed before any circuit was built. The reviewers had only the
specification and the plan, worked concrete cases through it and reported the faults that they could
show. The plan was fixed for each one. The table gives the failing case, its severity, the fix and
the run that covers it. The state of each run is kept in the project's review status page
among the documentation.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first clkc reached the tail device before smp had opened the switch, so the tail's charge
       step went through the switch and the source and left 1 to 3 LSB at the outer levels.
     - high
     - smp falls at the fall of clock 2, 17.9 ns before the first decision.
     - ``convert``: ``hold_margin_ns`` at least 10 ns at every corner
   * - R2
     - The DAC reset with the switch closed drove the plate beyond the rails, over 1.32 V across the
       switch and its dummy.
     - high
     - The DAC resets at the rise of clock 13 with both switches open.
     - ``bootstrap`` and ``convert``: ``stress_v`` at most 1.32 V
   * - R3
     - A residue of 0.3 mV a decision adds into every later decision on the floating plates and gives
       about 1 LSB of DNL at the major transitions.
     - high
     - Target of 0.05 mV a decision; M11 precharges the common source so every latch node starts at
       VDD.
     - ``kickback``: ``residual_next_mv`` at most 0.05 mV
   * - R4
     - The kickback was read while the comparator reset was still under way.
     - medium
     - The decision instant is the outputs 50 % apart; clkc falls by itself within 1.5 ns of it and the
       reading comes T/2 later, with a second reading before the next clkc.
     - ``kickback``; a decision that never parts fails the run
   * - R5
     - The kickback bench stopped at 100 mV, below the overdrives of the first decisions of a
       full-scale sine.
     - medium
     - Overdrives of 1, 10 and 100 mV and 0.3, 0.6 and 0.9 V of both signs, three decisions each, at
       each input common mode.
     - ``kickback`` at vcm 0.55, 0.60 and 0.65 V
   * - R6
     - Without the top-plate parasitic the model read 18 to 27 LSB away from the transistors at 7/8 of
       full scale.
     - high
     - ``dac_weights`` measures each step on the loaded plate and the held charge; p at most 6 %.
     - ``dac_weights``: ``p_pct``; model part not built yet
   * - R7
     - DNL taken from the -1 dBFS record misses the end codes and has too few hits a code.
     - medium
     - A separate code-density record of 2^18 conversions, arcsine-corrected.
     - model not built yet
   * - R8
     - The SR latch loaded the two outputs by its held bit and moved the trip point with the last
       decision.
     - medium
     - A kit inverter on each output before the latch.
     - ``decision``: ``hysteresis_mv`` at most 0.2 mV
   * - R9
     - The decision bench applied 1 mV without finding the trip point, so an offset left it
       undecided or reversed.
     - medium
     - The trip point is found first, then trip plus and minus 1 mV of both signs, polarity checked.
     - ``decision``: ``offset_mv`` and ``t_dec_ns``
   * - R10
     - The noise deck's operating point was a metastable or latched state, so the figure was chance.
     - medium
     - The internal nodes are held at their mid-integration levels from a transient of the same deck;
       a fallback operating point fails the run.
     - ``noise``; pytest of the estimate
   * - R11
     - The logic power budget was too small for 36 flip-flops and their clock tree.
     - medium
     - At most 26 flip-flops, result bits clocked only at their own decision.
     - flow not built yet
   * - R12
     - CI's time did not hold with one transient an overdrive and the model's decks repeated.
     - low
     - One transient a bench, the bare latch at typical only, convert started first.
     - bench times in the datasheet

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each bit moves different half capacitors for each decision direction, so one averaged step a
       bit hides the mismatch at the major transitions: two bit-8 steps of 255.73 and 256.27 LSB
       read as 256.00, and a DNL of -0.62 LSB reads as -0.35 LSB.
     - high
     - ``dac_weights`` prints two steps a bit, one for each direction, and the model applies the one
       that sp[k] or sn[k] selects.
     - ``dac_weights``: ``step_p8`` to ``step_p0`` and ``step_n8`` to ``step_n0``; model part not
       built yet
