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

RESULTS_TABLE

## Commands

Everything is built from source by the Makefile. On a fresh machine of this kind:

```
make convert16     # the main job: sixteen inputs through the whole channel at typical, with their codes
make test          # the project's tests (pytest: measurements, logic in Icarus, generated files)
```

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

CPU_TABLE
