Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand and reported only faults they could show. A second reading of the plan and the
specification added cases R1 to R5. Each row below gives the failing case, its severity, the fix
and the test that covers it, with the result measured on the schematic (run named in the last
column) or the reason it is still open.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
     - Result
   * - 1
     - Separate capacitor networks for the F and C paths give each path its own gain, so every
       coarse boundary (C below, F above) steps by the gain difference: 0.5 LSB sigma at level 8,
       1.1 LSB at level 16.
     - serious
     - One summing node X and one hold node H serve both comparators. The C path's half-step
       offset is a compensating capacitor Cq on its reference node, moved from VREF to VREFC after
       auto-zero.
     - ``step`` (30 mismatch samples, level 16); ``convert16`` pairs 0.5 LSB either side of levels
       4, 9 and 16
     - Open. ``step`` runs 30 fixed-seed samples from analog trip times: 3.0 LSB sigma over the 22 samples that converted, against 0.3, and 8 samples lost a trip. The comparators' coarse-phase offset left after auto-zero moves a column's boundary. The convert16 pairs do not show the boundary step yet: at tt many coarse decisions come one level late in the channel (typical_linearity in signoff/pending).
   * - 2
     - Staircase steps kick the live column line through Cc and Cx; the kicks build up to 5 to
       13 mV, so coarse decisions at high N come early beyond the C path's cover.
     - serious
     - The pixel is sampled onto P (S_col and Cs, bottom-plate sampling) before each conversion.
       Guard G = 4 for both paths.
     - ``convert8`` and ``convert16`` inputs 3, 6 and 10 mV above levels 9 and 16
     - Inputs are in place (convert8 and convert16). convert8 runs as ``make convert8`` and was not completed in this work, so the early-decision cover at ss_cold and ff_hot is not shown yet.
   * - 3
     - While H tracks, Ch couples RAMP_C to VREF across the bank, so a column's code moves with
       the number of columns still tracking (about 3.5 LSB).
     - serious
     - VREF is driven like RAMP_C, within 0.1 LSB 7 ns after a step with all 256 columns
       tracking. VREFC only feeds the compensating capacitors.
     - ``crosstalk``: convert8's inputs with column 0 and the bank dark, then at full scale; codes
       agree within 0.25 LSB
     - The crosstalk deck is built (``make crosstalk``, too long for CI) and was not completed in this work. VREF still moves 2 to 3 mV at each staircase step with the bank tracking.
   * - 4
     - Parasitics at H and X make k smaller than the capacitor ratio, so the fine span falls 3 %
       short (about 2 LSB at every boundary), and the MIM corner moves k.
     - serious
     - The C·V·f ratio is set for k as measured on the core; the fine span at H must stay within
       0.4 % of dVc at every corner.
     - ``core_k`` block bench (k and the fine span at H); the ``convert16`` boundary pairs
     - ``benches/blocks/core_k.sp``: k = 0.558 and the fine span at H 0.04 % short at tt (schematic). Not run at the other corners, nor on an extracted core, which is not drawn yet.
   * - 5
     - A late coarse decision needs a fast preamp, whose noise then fails the noise row.
     - serious
     - The preamps run wide in the coarse phase and narrow on HOLD; noise is estimated in the
       fine-phase state.
     - ``noise`` at 85 C; a transient showing that an input 6 mV below a level trips at that level
     - The comparator narrows on HOLD. ``noise`` gives 457 uV at tt, 476 at ss_cold and 484 at ff_hot (limit 400), so the row is open. At ss_cold an input 3 mV (at X) above a level trips at that level in the column bench.
   * - 6
     - The reset conversion's C trip sat near count 64 with the window closing at 72, so a missed
       reset C code leaves blind-zone signals without their reference.
     - serious
     - The auto-zero tap sits three quarters of a coarse step above level 0, so the reset's F
       trip lands near 16 and its C trip near 48.
     - ``convert8`` prints the reset's Y_F and Y_C (``reset_yf_min``, ``reset_yc_max``)
     - The reset lands with its F trip at count 19 and its C trip at 51 in the column bench at every corner run, and at 26 and 57 in the channel at tt. convert8 prints ``reset_yf_min`` and ``reset_yc_max``, but it is a make target that was not completed here, so range B is not shown yet.
   * - 7
     - The CPU budget was spent by four benches before the others were counted.
     - minor
     - Ripple rows run inside convert8, step uses two columns, and the whole run is held to
       180 CPU-minutes and 30 minutes on 8 cores.
     - CPU of each bench, listed in the README
     - One channel row costs about 15 CPU-minutes with KLU, three times the plan. convert8 (about 55 CPU-minutes a range A corner) and crosstalk therefore run as make targets, outside CI. Each bench's CPU is in the README.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
     - Result
   * - R1
     - Per-path CDS subtracts whole counts, so a fractional difference between the paths' reset
       levels leaves up to 1 LSB of step at a boundary (0.2 or 0.8 LSB with random reset phase,
       about 0.4 LSB sigma). The step bench reads analog trip times and cannot see it.
     - serious
     - Resolve both paths' trips below a count (the interpolating TDC), subtract, then round once;
       measure the step from one column's code edges after CDS.
     - none yet
     - Still open and listed in signoff/pending (``case_r1_quantized_cds``). The TDC is later work.
   * - R2
     - A comparator decision that resolves late opens S_h while the staircase is moving to the
       next level, so H keeps a voltage between levels and the code is off by up to 64 LSB.
     - serious
     - Resample COMP_F on the next rising edge before it drives HOLD, and start RAMP_F one coarse
       step lower; or show that the latch resolves well inside the 5 ns before the staircase moves.
     - none yet
     - Still open and listed (``case_r2_late_decision``). In the channel, S_h opens 2.2 to 3.6 ns after the deciding edge, and the next level reaches RAMP_C about 6.5 ns after it, but the latch's resolution time has not been measured.
   * - R3
     - Bright columns move their plates onto RAMP_F while darker columns are taking fine
       decisions, so the darker column's trip can slip by up to two cycles.
     - serious
     - Move every plate to RAMP_F together after the last hold, with fine trips from a fixed
       cycle.
     - ``crosstalk`` run; an input set with another column's trip just after a bright column's
       hold
     - Still open and listed (``case_r3_plate_crosstalk``). The plates still move at each column's own hold.
   * - R4
     - A pixel beyond full scale never trips F in the coarse phase, so no code exists and a
       cleared register reads black.
     - serious
     - If F has not tripped by the last coarse level the logic outputs 1023 with the overrange
       flag.
     - ``tests/test_logic.py`` (over-range cases of the column logic)
     - Fixed in the logic: over range outputs 1023 with the overrange flag (``tests/test_logic.py``). No transistor run on range B with an over-range input yet.
   * - R5
     - The ripple rows try one starting phase per frequency, and the code shift depends on it.
     - moderate
     - Run each frequency at two starting phases 90 degrees apart and take the worst of the pair
       and their root sum of squares.
     - ``convert8`` ripple rows
     - Still open and listed (``case_r5_ripple_phase``): each frequency runs at one starting phase, because a second phase adds a channel row per frequency and corner.

Findings of the second review
-----------------------------

The second review read the changed plan after the first schematic had been simulated. Its findings
are about timing, the shared lines' budgets and CPU.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
     - Result
   * - 8
     - S_h opens 2 to 4 ns after a deciding edge and the staircase steps 4 ns later, so a slow
       corner or a late-resolving latch opens S_h while RAMP_C moves, and H keeps a voltage between
       levels.
     - serious
     - S_h off at least 1 ns before RAMP_C starts to move, at every corner and for a late
       decision.
     - ``hold_margin`` and ``latch_resolution`` (comparator bench); ``ramp_c_start`` (ramp bench)
     - @R8@
   * - 9
     - An input 1 mV past the threshold at X crosses it only about 4 ns after the step, which leaves
       the preamp 2 ns before the deciding edge.
     - serious
     - The coarse decision is budgeted with RAMP_C's arrival at X, and the preamps may run more
       current in the coarse cycles.
     - ``coarse_overdrive`` (comparator bench, X arriving from 12.5 and 50 mV below)
     - @R9@
   * - 10
     - On range B a late decision 1 mV past the threshold trips after a 72-cycle window.
     - serious
     - A 76-cycle window with the code ready by cycle 79.
     - ``convert8`` on range B at every corner; ``conversion_max_us``
     - @R10@
   * - 11
     - The channel benches cost more CPU than the 60 minutes of CI allow.
     - serious
     - ``set xtrtol=7`` once the codes agree, a shorter warm-up, every locked row inside
       ``signoff run``.
     - CI's wall time and each bench's CPU in the README
     - @R11@
   * - 12
     - VREF's kick moves F's threshold through Cq at the deciding edge, and a bank that follows
       column 0 is the worst case only when column 0 is the brightest.
     - moderate
     - VREF within 0.2 mV at every deciding edge; convert8's bank follows its brightest column.
     - ``vref_decision_error`` (ramp bench); ``tests/test_generated.py`` for the bank's column
     - @R12@
   * - 13
     - A full-scale fall of the column line barely fits between the transfer and the end of the
       signal sample.
     - moderate
     - None in the ADC. The benches take each input as the column's voltage at the sampling
       instant, so the bench pixel's settling enters no figure.
     - convert16 and convert8 print their inputs from the sampled column voltage
     - In place: ``measure/convert.py`` reads each input from the column's voltage when S_col
       opens (``reset_rN_cM`` and ``signal_rN_cM`` measures of the channel decks).
