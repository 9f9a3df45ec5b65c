# Larquant

Larquant is a 10-bit column-parallel ADC channel for a CMOS image sensor on SKY130. Each column
samples its pixel's reset and signal levels, converts each one with a coarse-fine parallel two-step
single slope, and subtracts the two codes in the logic (digital CDS). A 4-bit coarse staircase and a
6-bit fine ramp start together, so a conversion takes the fine ramp's 64 counts plus redundancy
(75 cycles of a 100 MHz clock) instead of 16 + 64. A second comparator, whose reference a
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
   staircase_dac (res_high_po string, tap multiplexer) + miller_follower --> RAMP_C
   miller_follower --> VREF, VREFC;  cvf_reference + fine_integrator --> RAMP_F;  bias --> VBN, VX
 sequencer (SystemVerilog): auto-zero and sampling, staircase level, coarse, release and run strobes
```

## Results

Every figure below is from the schematic (leaf cells with junction areas and estimated wire
loads; no layout is drawn yet). "CI" is `signoff run signoff/larquant.toml` on a clean clone, and
"sim" is `signoff sim signoff/larquant.toml BENCH` at the corners named.

| specification row | limit | result | run |
|---|---|---|---|
| typical_linearity (convert16.error_max_lsb) | 1 LSB | 794, unmet: one input gives no code, the rest read up to 10 LSB high | convert16 sim, tt |
| typical_order (convert16.order_errors) | 0 | 11, unmet | convert16 sim, tt |
| typical_conversion_time (convert16.conversion_max_us) | 0.8 us | 0.776, met | convert16 sim, tt |
| column_power (convert16.column_power_uw) | 80 uW | 91.1, unmet | convert16 sim, tt |
| codes of the sixteen inputs | | row 0: 208 527 975 5 445 712 0 1014; row 1: 209 528 975 100 334 640 800 983 | convert16 sim, tt |
| the inputs, in LSB of range A | | row 0: 207.5 527.5 975.5 6 444.4 712 902 1015; row 1: 208.5 528.5 976.5 100.3 333.3 640.7 800.2 983.7 | |
| ramp_c_hold_error, ramp_c_excursion (ramp) | 78 uV | 957 and 863, unmet | ramp sim, tt |
| ramp_c_start (ramp) | at least 1 ns | 0.646, unmet | ramp sim, tt |
| vref_hold_error, vref_decision_error (ramp) | 78, 200 uV | 632 and 1666, unmet | ramp sim, tt |
| ramp_f_linearity, ramp_f_plate_error (ramp) | 0.1 LSB | 0.584 and 0.145, unmet | ramp sim, tt |
| ramp power (ramp.ramp_power_mw, reported) | about 80 mW | 101.5 | ramp sim, tt |
| coarse_overdrive (comparator) | 1 mV | 1.31, unmet | comparator sim, tt, range A |
| hold_margin, latch_resolution (comparator) | at least 1 ns, at most 2 ns | 2.07 and 0.77, met | comparator sim, tt, range A |
| corner_linearity, corner_conversion_time, ripple rows, crosstalk | 1.5 LSB, 0.8 us, 1 LSB, 0.25 LSB | not read on this circuit | convert8 and crosstalk, inside CI |
| coarse_step_sigma (step.step_error_lsb) | 0.3 LSB sigma | 3.0 LSB sigma over 22 of 30 samples, previous comparator, unmet | step CI, tt, 30 samples |
| input_noise (noise.input_noise_uv) | 400 uV | 457 (tt), 476 (ss_cold), 484 (ff_hot), previous comparator, unmet | noise sim, 85 C |
| loop_stability (stability.pm_min_deg) | 60 deg | 64.3 (tt), 67.4 (ss_cold), 61.4 (ff_hot), previous followers | stability sim |
| ramp_startup (startup.settle_us) | 2 us | 1.65 (tt) with the C.V.f slope; other corners not run on this ramp | startup sim |
| model rows, logic bench, reset test and flow | | not built | |

Unmet rows and every part not yet built are listed with their reasons in `signoff/pending`, which CI
prints. The design review and its cases are in `doc/design_review.rst`, and the failures met on the
way in `doc/failures.md`.

## How the benches run the channel

The channel decks (`benches/make_decks.py` writes convert16, convert8 and crosstalk) put the eight
columns, the ramp generator and a lumped bank for the other 248 columns on shared ramps, with the
SystemVerilog logic in the loop through ngspice's d_cosim (Icarus). The bench pixel is a 5 V source
follower on 2.8 V with a 2 pF column line, the clock enters through 50 ohm with 100 ps edges, and
every supply has a source resistance. A few choices of the benches need to be known:

| choice | reason |
|---|---|
| the logic is held in reset for the first 1.5 us | the C·V·f loop starts from zero current at the operating point and needs about 1.2 us |
| the clock is low for 6 ns and high for 4 ns | the staircase needs about 5 ns through the DAC and its follower before the comparators decide |
| the pixel transfers at count 62 of the reset conversion | the column line can fall 0.8 V (5 uA into 2 pF) and settle before the signal sample ends |
| `.options klu reltol=3e-3` | 40 % less run time for the 1,900-device channel; a column run at both tolerances gave the same codes |

A row is 213 cycles: auto-zero and sampling (cycles 0 to 22), the reset conversion (26 to 100), the
signal sample (101 to 134) and the signal conversion (138 to 212).

## Commands

Everything is built from source by the Makefile. On a fresh machine of this kind:

```
make convert16     # the main job: sixteen inputs through the whole channel at typical, with their codes
make test          # the project's tests (pytest: measurements, logic in Icarus, generated files)
```

`make convert8` and `make crosstalk` run those channel benches alone, at every corner, as `signoff run` does.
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
| benches/ | ngspice decks (the channel decks are written by make_decks.py), block benches in blocks/ |
| measure/ | Python measurements: code assembly, straight-line fit, order, conversion time, power, ripple, noise |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests, cases/ (made here), faults/ (planted bugs) |
| doc/ | design review table, failures met |

## Bench CPU

CPU of one run of each bench, one thread, from the runs named above. Several runs share the
8 cores in CI, which slows each heavy run by up to about two times.

| bench | simulated | CPU |
|---|---|---|
| convert16 | 1.5 us warm-up and two rows of 219 cycles, 5.9 us | 45 CPU-minutes at tt (2712 s; 1690 s with xtrtol, not adopted) |
| step | 2.14 us, two columns and bench ramps, per sample | 1.8 min alone, about 2.7 min in CI (30 samples), previous circuit |
| noise | .ac and .noise | about 10 s a corner |
| stability | .ac | about 3 s a corner |
| startup | 3 us from power-up | 210 to 226 s a corner (CI), previous circuit |
| ramp | 3.1 us, one conversion into the 256-column bank, then each level held | 14.5 CPU-minutes at tt (869 s) |
| comparator | threshold searches and the latch probe, one column | not timed |
| convert8 | range A 7.9 us, range B 3.6 us | about 55 and 27 min a corner expected from the channel's rate; not timed on this circuit |
| crosstalk | 5.8 us | about 45 min expected; not timed |

The last whole CI run, before convert8 and crosstalk moved inside it, took about 54 minutes of wall
time on 8 cores. With them inside, the whole run is estimated at 77 to 112 minutes, beyond the 60
allowed; see cpu_budget in signoff/pending.
