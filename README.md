# Larquant

Larquant is a 10-bit column-parallel ADC channel for a CMOS image sensor on SKY130. Each column
samples its pixel's reset and signal levels, converts each one with a coarse-fine parallel two-step
single slope, and subtracts the two codes in the logic (digital CDS). A 4-bit coarse staircase and a
6-bit fine ramp start together, so a conversion takes the fine ramp's 64 counts plus redundancy
(a 76-cycle window of a 100 MHz clock, with the code ready by cycle 79) instead of 16 + 64. A second comparator, whose reference a
compensating capacitor lowers by half a coarse step, covers the inputs that the fine ramp passed
before the coarse decision. A range pin selects 0.8 V or 0.4 V full scale.

The technique follows Guo et al., "Column-level ADC design method of CMOS image sensor based on
coarse and fine quantization parallel and TDC hybrid" (in Chinese), sections 3 and 5. The
interpolating TDC of that paper is later work.

```
 pixel SF (bench, 2.8 V) -- col -- column_load
                             |
 sampling_network:  col --S_col-- P --Cx-- X --S_x-- VX        Cs from P to VSSA
                                           |
 hold_stage:     RAMP_C --S_h-- H --Cc-----+          H --Ch-- B;  B = VREF, then RAMP_F
                                           |
 comparator F:   X vs R_F    (R_F: C_R to VSSA, Cq to VREF)            --> COMP_F
 comparator C:   X vs R_C    (R_C: C_R to VSSA, Cq to VREFC)           --> COMP_C
 hold_control:   first COMP_F of the coarse phase --> HOLD (opens S_h, then moves B)
 column_logic (SystemVerilog): counts, path rule, per-path CDS --> 10-bit code and flags

 ramp_generator (VDDR 3.3 V, one for 256 columns)
   staircase_dac (res_high_po string, tap multiplexer) + miller_follower_ramp_c --> RAMP_C
   miller_follower_vref (tap held at auto-zero, RAMP_C's load current copied out of VREF) --> VREF
   miller_follower --> VREFC;  cvf_reference + fine_integrator --> RAMP_F (4.3 counts below VREF at count 0)
   bias --> VBN, VX
 sequencer (SystemVerilog): auto-zero and sampling, staircase level, coarse, release and run strobes
```

## Results

Every figure below is from the schematic (leaf cells with junction areas and estimated wire
loads; no layout is drawn yet), simulated with `set xtrtol=7`. "CI 56f9d8a" is `.ci/run`
(`signoff run signoff/larquant.toml`) on a clean clone of that commit, whose circuit is the one
described here. The CI run of f9170e9, with the same circuit, printed the same figures as that
run for convert16 (0.889 LSB, 77.2 uW), convert8, the ramp, comparator, noise, stability and
startup benches, and the hold_levels figures below (the step bench's samples were not compared);
it leaves out the late band, crosstalk and linearity16.

| specification row | limit | result | run |
|---|---|---|---|
| typical_linearity (convert16.error_max_lsb) | 1 LSB | 0.889 on convert16's inputs, so the row reads met; the typical linearity fails at tt on sixteen inputs at levels 1 to 17: 1.60 LSB with the bank on the brightest column and 1.27 with it on column 0 (level_linearity) | convert16, CI 56f9d8a, tt; linearity16, signoff sim at tt of commit dbdada7's schematic |
| level_linearity (linearity16.error_max_lsb, `make linearity16`) | 1 LSB | 1.596 (bank on the brightest column; codes 3 208 529 577 801 960 976 1011 and 16 17 209 530 586 703 901 977) and 1.274 (bank on column 0), unmet; 0 order errors, 0.776 us | linearity16, signoff sim at tt of commit dbdada7's schematic |
| hold_pedestal_step (hold_levels, own row) | 0.2 LSB | range A: 0.350 (tt), 0.436 (ss_cold), 0.328 (ff_hot), unmet; range B: at most 0.068, met | hold_levels, signoff sim of the schematic |
| hold_k_spread (hold_levels, own row) | 0.4 % | 2.05 (tt), 1.98 (ss_cold), 1.43 (ff_hot) on range A, 1.90 to 1.20 on range B, unmet | hold_levels, signoff sim of the schematic |
| typical_order (convert16.order_errors) | 0 | 0, met | convert16, CI 56f9d8a, tt |
| typical_conversion_time (convert16.conversion_max_us) | 0.8 us | 0.776, met | convert16, CI 56f9d8a, tt |
| column_power (convert16.column_power_uw) | 80 uW | 77.2, met | convert16, CI 56f9d8a, tt |
| codes of the sixteen inputs | | row 0: 208 528 976 6 445 713 902 1015; row 1: 209 530 977 101 334 641 801 984 | convert16, CI 56f9d8a, tt |
| the inputs, in LSB of range A | | row 0: 207.5 527.5 975.5 6 444.4 712 902 1015; row 1: 208.5 528.5 976.5 100.3 333.3 640.7 800.2 983.7 | |
| late_band_lost_codes (late_band.lost_codes, `make late_band`) | 0 | 0 on both ranges, met | late_band, CI 56f9d8a, tt |
| late_band_order (late_band.order_errors, `make late_band`) | 0 | 0 on range A, met; 2 on range B, unmet: the first row reads about 1.5 LSB higher than the third as the string leaves its operating point | late_band, CI 56f9d8a, tt |
| ramp_c_hold_error (ramp) | 78 uV | 87.3 (tt), 273.4 (ss_cold), 96.1 (ff_hot), unmet | ramp, CI 56f9d8a |
| ramp_c_excursion (ramp) | 78 uV | 40 at tt, met; 85 (ss_cold) and 153 (ff_hot), unmet | ramp, CI 56f9d8a |
| ramp_c_start (ramp) | at least 1 ns | 1.08 (tt) and 1.25 (ss_cold), met; 0.983 (ff_hot), unmet | ramp, CI 56f9d8a |
| vref_hold_error, vref_decision_error (ramp) | 78, 200 uV | 5.2 and 33.6 (tt), 40.7 and 104.3 (ss_cold), 21.8 and 147.6 (ff_hot), met | ramp, CI 56f9d8a |
| ramp_f_linearity, ramp_f_plate_error (ramp) | 0.1 LSB | at most 0.016 and 0.056 over the three corners, met | ramp, CI 56f9d8a |
| ramp power (ramp.ramp_power_mw, reported) | about 80 mW | 172.0 (tt), 147.0 (ss_cold), 197.1 (ff_hot) | ramp, CI 56f9d8a |
| coarse_overdrive (comparator) | 1 mV | 0.94 at tt (range A), met; no figure at ss_cold or ff_hot | comparator, CI 56f9d8a |
| hold_margin, latch_resolution (comparator) | at least 1 ns, at most 2 ns | 2.14 and 0.69 at tt, met; no figure at ss_cold or ff_hot | comparator, CI 56f9d8a |
| corner_linearity (convert8.error_max_lsb) | 1.5 LSB | 0.58 (range A) and 1.04 (range B) at tt, met; at ss_cold the reset conversions lose their trips; 57.4 on range A at ff_hot, where the top inputs read 1023, and no figure on range B, where every reset lost a trip | convert8, CI 56f9d8a |
| corner_conversion_time (convert8.conversion_max_us) | 0.8 us | 0.776 at every corner on both ranges, met | convert8, CI 56f9d8a |
| ripple_1mhz, ripple_10mhz (convert8, range A) | 1 LSB | 1 and 1 at tt and at ff_hot, met; 890 at ss_cold, where the quiet row does not convert | convert8, CI 56f9d8a |
| range_b_overrange (convert8, range B) | 1 | 1 at every corner, met | convert8, CI 56f9d8a |
| crosstalk (crosstalk.crosstalk_lsb, `make crosstalk`) | 0.25 LSB | 1, unmet (columns 2, 4 and 6; column 4 trips just after the plates switch) | crosstalk, CI 56f9d8a, tt |
| coarse_step_sigma (step.step_error_lsb) | 0.3 LSB sigma | no figure: sample 14 had no C trip in its high column's reset; 2.71 LSB sample sigma over the other 29, computed from the run folders; unmet | step, CI 56f9d8a, 30 samples at tt |
| input_noise (noise.input_noise_uv) | 400 uV | 466.9 (tt) to 599.6 (ss_cold), unmet | noise, CI 56f9d8a, 85 C |
| loop_stability (stability.pm_min_deg) | 60 deg | 62.98 (tt), 65.36 (ss_cold), 60.92 (ff_hot), met | stability, CI 56f9d8a |
| ramp_startup (startup.settle_us) | 2 us | 1.845 (tt), 1.537 (ff_hot), met; 2.966 (ss_cold), unmet | startup, CI 56f9d8a |
| model rows, logic bench, reset test and flow | | not built | |

Unmet rows and every part not yet built are listed with their reasons in `signoff/pending`, which CI
prints. The design review and its cases are in `doc/design_review.rst`, and the failures met on the
way in `doc/failures.md`.

## How the benches run the channel

The channel decks (`benches/make_decks.py` writes convert16, convert8, crosstalk, late_band and linearity16) put the eight
columns, the ramp generator and a lumped bank for the other 248 columns on shared ramps, with the
SystemVerilog logic in the loop through ngspice's d_cosim (Icarus). The bench pixel is a 5 V source
follower on 2.8 V with a 2 pF column line, the clock enters through 50 ohm with 100 ps edges, and
every supply has a source resistance. A few choices of the benches need to be known:

| choice | reason |
|---|---|
| the logic is held in reset for the first 100 ns | the operating point has the clock still, where the C·V·f reference's preset load holds its loop at the working point; the first conversion is then within 0.05 LSB of a settled fine ramp |
| the clock is low for 6 ns and high for 4 ns | the staircase needs about 5 ns through the DAC and its follower before the comparators decide |
| the pixel transfers at count 62 of the reset conversion | the column line can fall 0.8 V (5 uA into 2 pF) and settle before the signal sample ends |
| `.options klu` and `set xtrtol=7` (the configuration's [spice] init) | ngspice's analog tolerances; with XSPICE devices ngspice would force trtol to 1, which costs 1.4 times the CPU. At trtol 7 a reltol of 3e-3 made the fine trips chatter (doc/failures.md). At trtol 7 the time steps pass over a sub-nanosecond gate edge in one or two points: in benches/blocks/column_convert.sp the transmission gate's hold pedestal reads 5 counts apart at trtol 7 and 1, alike in the reset and the signal so that the codes agree, and a 5 V hold switch with a 0.3 ns gate edge read level-1 inputs up to 4 counts off at trtol 7 and within a count at trtol 1 |

The first row of each channel bench converts while the reference string is still leaving its
operating point: VREF's tap, held at each row's auto-zero, is 11 mV low through the first row and
0.5 mV low through the second (range B), and the same inputs read 1.25 LSB higher in the first
row than in the third (late_band and a one-row rerun of it at tt on range B, signoff sim of the
schematic; doc/failures.md). The benches keep that first row.

A row is 219 cycles: auto-zero and sampling (cycles 0 to 22), the reset conversion (from cycle 26,
code ready 79 cycles later), the pixel transfer and signal sample (104 to 138) and the signal
conversion (from cycle 141).

## Commands

Everything is built from source by the Makefile. On a fresh machine of this kind:

```
make convert16     # the main job: sixteen inputs through the whole channel at typical, with their codes
make test          # the project's tests (pytest: measurements, logic in Icarus, generated files)
```

`make convert8` runs the corner bench alone and `make hold_levels` the hold stage's sweep over the
levels, at the corners and ranges that `signoff run` gives them. `make crosstalk`, `make
linearity16` and `make late_band` (all three: `make long_runs`) run channel benches at tt that
`signoff run` leaves out for CI time: signoff starts the runs of the project's own rows after those
of the locked rows, so each of these would end more than half an hour after the locked rows, and
the configuration names them in no row. Their rows (crosstalk, level_linearity, late_band_lost_codes
and late_band_order) are judged from these targets' figures, recorded in the table above, and the
unmet ones stand in `signoff/pending` under keys of the project's own.
`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does
(`.ci/run`). `signoff` is a tool that the project needs and does not contain: it judges the
benches against the locked limits of the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason.

## Repository

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit a block (staircase_dac.spice is written by staircase_dac.py) |
| rtl/ | sequencer, column logic, top level, and the d_cosim wrapper for ngspice |
| benches/ | ngspice decks (the channel decks are written by make_decks.py; hold_levels.sp sweeps the hold stage over the levels), block benches in blocks/ (these take the kit's corner header from whoever runs them) |
| measure/ | Python measurements: code assembly, straight-line fit, order, conversion time, power, ripple, noise |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests, cases/ (made here), faults/ (planted bugs) |
| doc/ | design review table, failures met |

## Bench CPU

Wall time of each run in the CI runs of commits f9170e9 and 56f9d8a on 8 cores, one thread a run,
with `set xtrtol=7`, taken from the run folders' file times. Each run shared the machine with up to
seven others. The two commits have the same circuit; f9170e9 leaves the late band, crosstalk and
linearity16 out of `signoff run`. Every run that both made took about 1.5 times as long in
f9170e9 as in 56f9d8a with no more runs beside it, which points to a slower machine on that day
(not checked further).

| bench | simulated | f9170e9 | 56f9d8a |
|---|---|---|---|
| convert16 | 100 ns warm-up and two rows of 219 cycles, 4.7 us | 3326 s | 2112 s |
| convert8 | range A 6.9 us, range B 2.5 us | 1572 to 5021 s over the six runs; range A sets the top | 1035 to 3109 s |
| late_band | 100 ns warm-up and three rows, 6.7 us | not run (make late_band) | 3126 and 3148 s (ranges A and B) |
| crosstalk | 4.7 us | not run (make crosstalk) | 2145 s |
| linearity16 | 4.7 us, bank on the brightest column or on column 0 | not run (make linearity16) | not run |
| step | 2.2 us, two columns and bench ramps, per sample | 139 to 198 s (30 samples) | 67 to 97 s |
| ramp | 2.4 us, one conversion into the 256-column bank, then each level held | 1728 to 1790 s a corner | 749 to 828 s |
| comparator | threshold searches and the latch probe, one column | 613 to 776 s a corner | 328 to 397 s |
| startup | 3 us from power-up | 715 to 729 s a corner | 306 to 329 s |
| hold_levels | levels 0 to 17, 450 ns each | 29 to 36 s a corner and range | not run |
| noise, stability | .noise and .ac | 10 to 20 s a corner | 5 to 8 s |

The whole `.ci/run` of commit f9170e9 on a clean clone took 85 minutes on an otherwise idle
machine (signoff run 84 minutes, its spec group 5047 s), over the 60 allowed (cpu_budget in
signoff/pending). The range A runs of convert8, which the locked corner rows need and which start
first, set that time alone: 4676 to 5021 s. That of 56f9d8a took 81 minutes with the late band
inside, and that of 47d3b40, before the late band, 44 minutes.
