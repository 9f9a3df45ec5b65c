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
     - Open. ``step`` runs 30 fixed-seed samples from analog trip times: 1.21 LSB sigma over the 25 samples that converted in the CI run of commit c6aa2ab, against 0.3, and 5 samples lost a trip or a hold. The comparators' coarse-phase offset left after auto-zero moves a column's boundary. In convert16 at tt, with the ramp generator of commit 5be614a, the level-9 pair reads 533 and 533 for 527.5 and 528.5 LSB and the level-16 pair 982 and 982, so the boundary step is about 1 LSB short (typical_linearity 1.45 LSB, signoff/pending).
   * - 2
     - Staircase steps kick the live column line through Cc and Cx; the kicks build up to 5 to
       13 mV, so coarse decisions at high N come early beyond the C path's cover.
     - serious
     - The pixel is sampled onto P (S_col and Cs, bottom-plate sampling) before each conversion.
       Guard G = 4 for both paths.
     - ``convert8`` and ``convert16`` inputs 3, 6 and 10 mV above levels 9 and 16
     - In the CI run of commit c6aa2ab the inputs above levels 9 and 16 convert at tt on both ranges (0.28 and 0.97 LSB), and convert16's sixteen inputs read 0.85 LSB with no order error. At ss_cold the reset conversions lost their trips and at ff_hot the inputs above level 16 read 1023, so the cover at those corners is not shown.
   * - 3
     - While H tracks, Ch couples RAMP_C to VREF across the bank, so a column's code moves with
       the number of columns still tracking (about 3.5 LSB).
     - serious
     - VREF is driven like RAMP_C, within 0.1 LSB 7 ns after a step with all 256 columns
       tracking. VREFC only feeds the compensating capacitors.
     - ``crosstalk``: convert8's inputs with column 0 and the bank dark, then at full scale; codes
       agree within 0.25 LSB
     - Open. crosstalk read 2 LSB at tt in the CI run of commit c6aa2ab and 1 LSB in that of 56f9d8a; it now runs by ``make crosstalk``, outside ``signoff run`` for CI time. Since commit 5be614a VREF's follower takes its tap as held at auto-zero and a copy of RAMP_C's load current takes the plates' charge out of VREF, and the ramp bench reads VREF 5.2 uV off at the S_h openings and 33.8 uV at the deciding edges at tt (40.8 and 104.3 at ss_cold, 21.7 and 147.6 at ff_hot). With every column held before the staircase, in a copy of the ramp bench, it read 18 and 32 uV at tt.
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
     - The comparator narrows on HOLD. ``noise`` gives 473 uV at tt, 606 at ss_cold and 479 at ff_hot in the CI run of commit c6aa2ab (limit 400), so the row is open. At ss_cold an input 3 mV (at X) above a level trips at that level in the column bench.
   * - 6
     - The reset conversion's C trip sat near count 64 with the window closing at 72, so a missed
       reset C code leaves blind-zone signals without their reference.
     - serious
     - The auto-zero tap sits three quarters of a coarse step above level 0, so the reset's F
       trip lands near 16 and its C trip near 48.
     - ``convert8`` prints the reset's Y_F and Y_C (``reset_yf_min``, ``reset_yc_max``)
     - The reset lands with its F trip at count 19 and its C trip at 51 in the column bench at every corner run, and at 26 and 57 in the channel at tt. In the CI run of commit c6aa2ab convert8 read them as 18 and 52 at tt on range A, 22 and 54 on range B, and 10 and 46 at ff_hot on range A; at ss_cold and on range B at ff_hot resets lost their trips.
   * - 7
     - The CPU budget was spent by four benches before the others were counted.
     - minor
     - Ripple rows run inside convert8, step uses two columns, and the whole run is held to
       180 CPU-minutes and 30 minutes on 8 cores.
     - CPU of each bench, listed in the README
     - convert8 runs inside ``signoff run``; crosstalk ran there from finding 11 until it moved to ``make crosstalk`` for CI time. A range A corner of convert8 takes about 55 minutes with the machine shared. Each bench's time is in the README.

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
     - ``latch_resolution`` and ``hold_margin`` (comparator bench, a 1 uV latch input)
     - The latch resolves 1 uV in 0.69 ns at tt and S_h is off 2.14 ns before RAMP_C moves. At
       ss_cold the latch loses slow decisions and the bench gives no figure, so both rows are open.
   * - R3
     - Bright columns move their plates onto RAMP_F while darker columns are taking fine
       decisions, so the darker column's trip can slip by up to two cycles.
     - serious
     - Move every plate to RAMP_F together after the last hold, with fine trips from a fixed
       cycle.
     - ``crosstalk`` run; an input set with another column's trip just after a bright column's
       hold
     - Still open and listed (``case_r3_plate_crosstalk``). The plates still move at each column's
       own hold. The crosstalk deck holds column 4 about 1.6 cycles after the bank's plates switch;
       in the CI run of commit c6aa2ab it read 62 with column 0 dark and full, and the row read 2 LSB across the
       other columns. RAMP_F's own plate error is 0.001 LSB at tt.
   * - R4
     - A pixel beyond full scale never trips F in the coarse phase, so no code exists and a
       cleared register reads black.
     - serious
     - If F has not tripped by the last coarse level the logic outputs 1023 with the overrange
       flag.
     - ``tests/test_logic.py`` (over-range cases of the column logic)
     - Fixed in the logic: over range outputs 1023 with the overrange flag (``tests/test_logic.py``).
       In transistors, convert8 on range B has column 4 at 1100 LSB, and ``range_b_overrange`` read
       1 (1023 with the flag) at tt, ss_cold and ff_hot in the CI run of commit c6aa2ab.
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
     - The column's own timing was kept: the decision opens S_h. The comparator bench reads
       hold_margin 2.14 ns and latch_resolve 0.69 ns at tt on range A, and the ramp bench reads
       ramp_c_start 1.08 ns at tt and 1.25 at ss_cold, but 0.983 at ff_hot with the faster RAMP_C
       follower of commit 5be614a. At ss_cold the latch (input level about 0.75 V on regular-Vt
       inputs) resolves 20 mV only in 2.8 ns and loses the decision at the falling edge, so the
       comparator bench gives no figure there and both rows stay open (signoff/pending).
   * - 9
     - An input 1 mV past the threshold at X crosses it only about 4 ns after the step, which leaves
       the preamp 2 ns before the deciding edge.
     - serious
     - The coarse decision is budgeted with RAMP_C's arrival at X, and the preamps may run more
       current in the coarse cycles.
     - ``coarse_overdrive`` (comparator bench, X arriving from 12.5 and 50 mV below)
     - The preamp's first-stage pole went from about 0.9 to 0.5 ns. ``coarse_overdrive`` reads
       0.94 mV on range A and 0.25 mV on range B at tt (met); ss_cold gives no figure (see 8). In
       the channel at tt every one of convert16's inputs now holds a level and converts.
   * - 10
     - On range B a late decision 1 mV past the threshold trips after a 72-cycle window.
     - serious
     - A 76-cycle window with the code ready by cycle 79.
     - ``convert8`` on range B at every corner; ``conversion_max_us``
     - The sequencer and column logic run the 76-cycle window (``tests/test_logic.py``), and
       convert16 reads conversion_max_us 0.776 at tt. In the CI run of commit c6aa2ab, convert8
       read 0.776 us at every corner on both ranges and 0.97 LSB on range B at tt. At ss_cold the
       reset conversions lost their trips (the latch of finding 8) and on range B at ff_hot every
       reset lost a trip, so range B is shown at tt alone.
   * - 11
     - The channel benches cost more CPU than the 60 minutes of CI allow.
     - serious
     - ``set xtrtol=7`` once the codes agree, a shorter warm-up, every locked row inside
       ``signoff run``.
     - CI's wall time and each bench's CPU in the README
     - The warm-up went from 1.5 us to 100 ns after a preset load was added to the C·V·f
       reference. ``set xtrtol=7`` is adopted with ngspice's default reltol, after a channel stretch
       showed that reltol 3e-3 at trtol 7 made the fine trips chatter and convert16's codes were
       compared at both settings (doc/failures.md). Every locked row runs inside ``signoff run``.
       The whole ``.ci/run`` of commit c6aa2ab took 50 minutes on a clean clone and an otherwise
       idle 8-core machine, within the 60-minute limit but above the 30 aimed at.
   * - 12
     - VREF's kick moves F's threshold through Cq at the deciding edge, and a bank that follows
       column 0 is the worst case only when column 0 is the brightest.
     - moderate
     - VREF within 0.2 mV at every deciding edge; convert8's bank follows its brightest column.
     - ``vref_decision_error`` (ramp bench); ``tests/test_generated.py`` for the bank's column
     - convert8's bank follows its brightest converting column (``tests/test_generated.py``).
       With the load-following cancellation of commit 5be614a ``vref_decision_error`` reads 33.8 uV
       at tt, 104.3 at ss_cold and 147.6 at ff_hot (met), against 694 uV before at tt. In convert16 at tt the case was seen as the review put it: VREF sat 0.6 to
       1.0 mV low while the bank tracked, and a fine trip taken before the bank held read 2 LSB high
       (doc/failures.md).
   * - 13
     - A full-scale fall of the column line barely fits between the transfer and the end of the
       signal sample.
     - moderate
     - None in the ADC. The benches take each input as the column's voltage at the sampling
       instant, so the bench pixel's settling enters no figure.
     - convert16 and convert8 print their inputs from the sampled column voltage
     - In place: ``measure/convert.py`` reads each input from the column's voltage when S_col
       opens (``reset_rN_cM`` and ``signal_rN_cM`` measures of the channel decks).

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 25 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test
     - Result
   * - 15
     - Inputs just below a level, decided late, trip past the window.
     - serious
     - Half-size hold dummies, unity gain, RAMP_F 4.3 counts low.
     - ``make late_band`` (outside ``signoff run``)
     - No lost code at tt; range B: 2 order errors, first-row start-up (open).
   * - 16
     - k and the hold pedestal depend on the held level; CDS can't remove it.
     - serious
     - Open: a 5 V switch to VDDR flattened both, but missed coarse_overdrive and linearity.
     - ``make linearity16``; ``hold_levels`` rows
     - Unmet: 1.60 LSB; k spread 2.05 %, pedestal step 0.44 LSB.
