# Design failures

Each entry is a failure met while the channel was designed, with its cause and its fix. Runs are
schematic simulations at the corner named, unless the entry says otherwise.

## Logic

**`release` is a SystemVerilog keyword.** The hold_control input of that name cannot be a port.
The RTL calls it `hold_release`, and the decks and analog blocks keep the node name `release`.

**Icarus and constant selects in `always_comb`.** Icarus 13 warns that constant bit selects of a
variable written in the same block are not fully supported. The selects moved into continuous
assigns.

**`$isunknown` inside an `if` is always true in Icarus.** A testbench counting unknown outputs with
it flagged every check. Unknowns are counted with `(^x) === 1'bx`.

**d_cosim port width and bit order.** The Icarus shim keeps each port in one 32-bit word, so the
wrapper takes at most 10 columns. The first node of a d_cosim vector is the port's most significant
bit.

**Two Icarus releases on the machine.** /usr/bin/iverilog (12.0) writes images that ngspice's libvvp
(13.0) refuses. The Makefile relies on PATH, where /usr/local/bin comes first.

**A stale comp_f set the hold at the first coarse edge.** hold_control sets on any comp_f while
coarse is high, and comp_f still held a random decision from auto-zero, where X sits on the
threshold. The sequencer now keeps the staircase at level 0 outside sampling, so the decision before
each conversion is a clear "below".

**Column line still falling at the signal sample.** With the transfer after the reset conversion
and a 12-cycle sample, a 0.8 V step on the 2 pF line (5 uA load, 2.5 V/us) could not settle. The
bench pixel now transfers at count 62 of the reset conversion, after its trips, and the signal is
sampled for 34 cycles. The row grew from 191 to 213 cycles.

## Column

**First-stage gain lower than gm R_L.** With R_L returned to the mirror gate, half its current comes
back through the mirror, so the gain is gm R_L / 2 (about 3 instead of 10).

**Latch hysteresis of about 20 mV.** The NAND output latch hung on the StrongARM nodes and loaded the
two sides unequally, so the fine trip came 4 counts after the preamp crossed. Inverters now separate
the latch from a NOR output latch.

**Late coarse decision at 3 mV overdrive.** Long-channel second-stage loads gave a slow pole, and the
latch inputs kicked the second-stage outputs by 0.2 V every clock. The loads are short diodes with
most of the current from mirrored sources, and the latch inputs are minimum size.

**Charge from the column switch moved the reset trip by 6 counts.** S_col (NMOS 1 um, LVT PMOS 2 um)
left 4.4 mV on P, depending on the level. Both halves are now 0.5 um wide.

**C path 44 counts after F instead of 32, and lost at ff_hot.** The second stage compared the first
stage's output with R, so a step on R moved the threshold by (1 + 1/A1) times the step, and A1 moves
with the corner: at ff_hot the reset's C trip fell past count 72. The first stage is now symmetric and
the second stage compares its two outputs, so the VREFC step moves the threshold by the step itself.
The reset's C trip lands at count 50 to 52 at every corner run.

**Comparator noise 234 uV at X against about 60.** 140 uV of it was first-stage tail noise, turned
into output noise by R_L returned to the mirror node and the 45 mV imbalance it left at auto-zero.
The symmetric first stage (LVT pair 8/0.5 um, 8 uA tail, diode loads, a cross-coupled pair switched
in by narrow for the fine-phase gain) and a separate auto-zero amplifier brought it to 124 uV.
Two further attempts (10 uA and W = 12; then a larger band-limit capacitor) reached 108 and 85 uV
but moved the codes by 1.6 to 5.5 LSB, with causes not found, and were not kept. The noise row is
still open at 457 uV.

**S_h opened 1.3 ns after the deciding edge.** The long-channel buffers in hold_control set the
delay by gate speed (1.0 ns at ff_hot, 3.5 ns at ss_cold). They are minimum length now, and the
comparator's output latch waits on a pull-down fed by about 20 uA from vbn, a C V / I delay that
follows the reference rather than the process. S_h opens 2.2 to 3.6 ns after the edge at all three
corners.

**Coarse decision one level late at ss_cold.** At 0.85 V both halves of S_h are weak at 1.62 V and
-20 C, and X was still below the threshold at the deciding edge. S_h is 2.5 times wider, with small
dummies on H against the extra charge, Ch is 7.5 um to keep k at 0.558, and the first-stage diodes
are wider for a faster wide mode.

**Coarse decision needed 1.31 mV.** The first stage's L = 1 diode loads put a 0.9 ns pole ahead of the
second stage, which was still moving at the deciding edge. Loads of the same W/L at L = 0.5 and
smaller auto-zero inputs take the decision at 0.94 mV on range A and 0.25 mV on range B at tt.

**Column power 91 uW.** Six wide clock inverters drew 5.5 uA in each comparator, and the 4 uA second
stage ran at full current in every idle cycle. Two minimum inverters now delay the latch clock, and
hold_control keeps the preamps narrow at 2 uA outside auto-zero and the coarse cycles. The one-column
bench reads 73.4 uW at tt. The noise row lost about 12 uV to the 2 uA fine-phase tail.

**A 1 uA fine-phase tail tripped F at the hold.** When the band-limit capacitor connects it pulls the
second stage's output down, and at 1 uA the stage takes several counts to recover. The fine-phase tail
stays at 2 uA.

**The latch loses slow decisions at ss_cold (open).** The latch's input level of about 0.75 V leaves
its regular-Vt input pair barely on, so a 20 mV input takes 2.8 ns and the set pulse ends at the
falling edge before the output latch flips. The comparator bench stops at ss_cold with no figures.
Wider second-stage loads and a larger latch brought 1 mV to 1.1 ns there but broke the tt threshold
searches, and an LVT latch decided erratically in the column, so none of them was kept.

**Early fine trips read high.** In a one-column bench with bench ramps at tt
(benches/blocks/fine_settle.sp, reltol 1e-4), F's threshold at X was 0.75 LSB higher for a trip 5
cycles after HOLD than for one 17 cycles after it, 0.40 LSB at 7 cycles, 0.24 at 9 and 0.10 at 12,
and about the same at a high level. The band-limit capacitor leaves its short at zero while the held
X holds the second-stage outputs tens of mV apart, and at 2 uA it settles with about 22 ns. Keeping the 4
uA tail on for the first 35 ns of the fine phase (a vbn unit discharging a small MIM capacitor)
gave 0.67 LSB at 5 cycles, 0.27 at 7, 0.10 at 9 and -0.03 at 12 in the same bench. Below 9 cycles
it does not help, because at 4 uA the outputs sit further apart and dropping to 2 uA restarts the
same settling. In convert16 at tt it read 1.08 LSB and 77.8 uW, against 0.85 LSB and 77.2 uW
without it on the same circuit otherwise, with most codes one count lower, so it was not adopted.
Open: a longer guard would keep F's trips clear of the settling; the guard is still 4 cycles.

**Threshold shifts hidden by the default reltol.** In the same bench at reltol 1e-3 the threshold at X
moved by 0.5 mV and the distances came out of order. The bench sets reltol 1e-4, where two runs
with different starting points agreed within 15 uV.

**A larger band-limit capacitor alone does not meet the noise row.** Sides of 10 and 14 um in place of
7 um gave input_noise 431.6 and 407.6 uV at tt (475 before). Only about a quarter of the comparator
term goes at four times the area, and the settling after HOLD would be slower. Not adopted.

## Ramp generator

**Staircase settling limited by the string.** The RAMP_C follower alone settles a 50 mV step into
50 pF to 45 uV in 7 ns. Fed through the tap multiplexer it settles only to about 1.6 mV, because
each level change kicks every tap of the current-fed string. Open.

**Slow tail from the string current mirror.** The multiplexer's kicks coupled through the mirror's
gate-drain capacitance onto the 10 uA mirror gate. A cascode on the string source cut the 10 ns tail
from 1.0 mV to 0.16 mV.

**VREF kicked through the string.** VREF taken straight from its tap showed every staircase kick.
It now passes a 110 ns low-pass inside staircase_dac.

**Fine span 6.8 % long.** The switched capacitor's top-plate parasitics add to Cs. A trim factor on
Cint, beside k, absorbs it at typical.

**Integrator start offset of 1.29 mV.** A systematic offset of the integrator's amplifier (output
device and mirror at different Vds). The output device was made 10 % wider.

**Range B fine span 3.8 % long against range A.** The C·V·f amplifier's output moves 0.43 V between
ranges, which left 3 mV and 7 mV of offset. Longer devices and cascodes brought it to 18 uV; the span
ratio is now within 0.6 %, still outside the 0.4 % budget.

**Ramp power 68 mW against 60.** The follower and buffer bias currents were trimmed (RAMP_C
output stage 7.2 mA, VREF 26 uA of bias, VREFC 2.5 uA, vx buffer 0.5 mA): 58.8 mW at tt, still
68.7 mW at ff_hot.

**Start-up held up by filters.** The VREF tap filter (first 200 ns) and later the C·V·f amplifier's
ripple on the Va tap kept references from settling within 2 us. The VREF filter is 110 ns and Va has
its own 90 ns filter inside cvf_reference. Start-up is 1.45 us.

**Current-fed string top sagged.** The buses and the follower input keep the charge that every
step takes from the taps. On a current-fed string that charge shows as an average current times up
to 675 ohm, and the 2 pF tap capacitors stretched it into a tail of tens of ns, so the tap in use
was still about 1.2 mV low 10 ns after its step. The string top is now driven by a native NMOS
follower whose gate is a replica on a 200 uA reference string, with a slow trim loop that holds the
top on the reference. The tap capacitors are gone, and VREF and VREFC take their taps from the
reference string. RAMP_C's hold error fell from 957 to 741 uV at tt; the rest is not traced yet.

**RAMP_C appeared to start early.** ramp_c_start read 0.65 ns because the previous step's tail was
still creeping past 78 uV, not because the next step moved early. It read 1.07 ns once the string
top was fixed.

**The native follower disturbed its replica.** The return step coupled through the pass device's
gate into the replica diode and the reference string, which were 1.3 mV off 28 ns later. A 20 pF
capacitor now holds that gate.

**VREF shared the RAMP_C follower.** The bank's Ch charge kicks VREF by 3 to 5 mV at every step,
and the shared follower left it 1.2 to 1.7 mV off at the deciding edge with 58.7 degrees of phase
margin. VREF now has its own 16 mA follower (miller_follower_vref) with 5 pF and 170 ohm, which
gives 0.70 mV at the deciding edge and 62.5 degrees at tt, at 23 mW more. The row (200 uV) was met
only with the load-following cancellation described below.

**Select kick on downward steps.** At low levels the PMOS half of the newly selected bus
switch is off, so the NMOS half's turn-on kicks the DAC output up about 5 mV and RAMP_C moves 0.75
to 0.9 mV against the step. Wider switches settled no faster and raised the excursion to 2.1 mV.
Break before make on the downward steps fixed it (below).

**RAMP_F followed VREF.** The integrator used the live VREF line as its reference, so the staircase's
1 to 2 mV kicks and VREF's slow recovery showed in the fine ramp as 0.584 LSB of linearity error and
0.145 LSB of plate error at tt. The integrator now samples VREF at the run edge onto 2 pF with a
half-size dummy switch, which gives 0.006 and 0.001 LSB. The dip had also shortened the span by
1.2 %, so the trim was retuned from 1.0565 to 1.068.

**The C.V.f loop started from the wrong point.** With the clock still, the switched capacitor drew
nothing, so the loop's node floated 0.3 V high and the first conversions ran up to 60 % fast. A clock
detector now loads the node with a matching resistor while the clock is still, and the loop is
faster (L = 4 OTA with a 7.6 uA tail, 1.8 pF). From the channel decks' operating point the first
conversion is within 0.05 LSB, so the channel warm-up went from 1.5 us to 100 ns. The start-up bench
from power-up now reads 2.065 us at tt, against 2, because VREF is slow to charge from the new
200 uA reference string.

**The stability bench read the va filter as part of the C.V.f loop.** Injecting at va puts the
filter's pole inside the measured loop, and in one trial the bench read 82 degrees where the loop
had 22. The C.V.f margin was checked at the OTA input in a separate deck (69.2 degrees on range A,
62.4 on range B at tt). The bench now breaks the loop at the OTA input on both ranges, with
Middlebrook's double injection (a voltage run, then a current run), and reads 69.3 and 63.0 degrees
at tt. Injecting voltage alone there read 0.14 to 0.20 degrees more.

**RAMP_C rings into the 8 ns point.** Read from the ramp bench's waveforms at tt: after a
conversion step RAMP_C peaks about 2.3 mV high at 4.7 ns and dips 1.2 mV low at 7 ns, so at 8 ns the
low levels sit 0.4 to 0.75 mV low and are back by 10 ns. The follower with the 89 pF bank rings at
about 200 MHz, and its 400 um input pair returns charge into the DAC output, which sees about 1.1
kohm through the NMOS tap, row and select switches. A bench of the follower, the bank and the VREF
follower driven through 10 ohm in place of 1 kohm settled to 30 uV, so the switch resistance with
the follower's input capacitance is the limit. Smaller input pairs (100 and 160 um) with new
compensation brought the low levels within 130 uV, but the error then rose about 50 uV a level and
the 17-to-0 return step no longer arrived in its cycle. 8 um tap switches moved every level about
100 uV lower. The best candidate (Cc 43 x 43 um, zero resistor l = 8, 8 um tap switches) read 599
uV in the ramp bench at tt, but its return step missed the arrival window, so it was not adopted.
RAMP_C's own follower (below) fixed the low levels.

**String top higher during a conversion (partly open).** The top sits 90 to 180 uV above its held value
during a conversion, from the auto-zero release 60 ns before it and from the steps themselves, which
tilts the hold error from negative at the low levels to +130 to +210 uV at the top. The RAMP_C output
stage's bias line also takes a 3 mV kick from every step through the gate-drain capacitance and
builds up over the conversion; a stronger bias diode and a cascoded output device each made the
hold error worse. The 1 mA reference string and the cascoded bias sinks (below) cut the tilt to
about -87 to +85 uV at tt, which is what is left of the hold error.

**Start-up held by the reference string.** The replica's gate capacitor (20 pF) and the feed node
charge through the 6.75 kohm reference string, about 200 ns a time constant, and VREF needed about
nine of them to come within 78 uV (2.065 us at tt). Meanwhile vbias_s, pulled down by only 2.5 uA
through the output-stage gates of the VREFC follower and the trim loop, took 1.2 us to settle, with
VREFC at 0.1 V and the string top 45 to 60 mV low until then. The gate capacitor is 10 pF now and
vbias_s runs at 20 uA. Removing the gate capacitor (1.865 us) let the trim loop's late move kick the
reference string by 1.8 mV, and the faster vbias_s with 20 pF kept (2.17 us) was slower than before.

**The RAMP_C follower's own tail.** Driven through 10 ohm with a 0.5 ns edge, the old follower still
read -200 uV at the low levels 8 ns after a step, from a closed-loop pole left near the zero-nulling
resistor's zero, so the follower was too slow as well as its source. RAMP_C now has a follower of
its own (miller_follower_ramp_c: 2.7 mA tail, 600 um pair, 16.2 mA output stage, 4.2 pF with about
230 ohm) and vbias_c is held by 10 pF to vddr. Measured against its tap, RAMP_C then tracks within
about 90 uV at 8 ns, where the old follower was up to 740 uV off. Attempts that did not work:
- Retuned compensation at the old currents (Cc sides 22 to 45 um, zero resistor lengths 8 to 24,
  pairs of 200 to 600 um) read 571 to 701 uV in the ramp bench, with the top levels overshooting
  and the return arriving at 9.6 ns.
- Native NMOS source followers on both inputs of the pair: at 800 um their input capacitance is
  about the pair's and the error barely moved, and at 200 um their 0.3 V shift put the sinks in
  triode at level 0 and cut the loop gain from 49 to 41 dB.
- A single-stage follower with the bank as its compensation had only 14 to 37 dB of loop gain at
  the same current. Cascode compensation and a push-pull output stage did no better or worse.
- The 10 pF on vbias_c gains nothing on the old loop; it pays once the loop is fast.
- A 3.6 mA tail left 55 to 58.6 degrees in the stability bench and started RAMP_C at 0.95 ns.

**The fast RAMP_C follower lost its margin at ff_hot.** With 3.2 pF and a zero resistor of l = 9 the
new follower read 61.2 degrees at tt but 57.6 at ff_hot. A smaller zero resistor raised the margin
at both corners; 4.2 pF (46 um sides) with l = 7 gives 66.5 degrees at tt, 63.6 at ff_hot and 69.2 at
ss_cold, for about 70 uV more hold error at tt than the first cut.

**Select kick on downward steps.** Every step down lands on level 0 of the even bus. A NOR of the
even bus code (`down`) now marks those steps, and for them the odd select falls first and the even
one turns on only once a low-threshold inverter sees the odd select below about 1 V (break before
make). Up steps keep make before break. The select switches are NMOS only: at 1.35 V a PMOS half
measures about 35 kohm against 543 ohm for the NMOS, and its gate edge kicked the DAC output by 3 to
6 mV against the up steps above 1 V. The excursion fell from 917 to 41 uV at tt. Attempts that did
not work:
- Complementary select lines from r and r_n: the delay cell's latch makes r_n fall about 0.2 ns
  before r rises, and the kick on the tap-to-0 step grew from 5.5 to 14 mV. Matching the paths with
  a transmission gate left 70 ps of skew, and no single skew suits both step directions (2.52 mV
  excursion).
- Half-size dummy switches on the output or on the buses made the up-step kicks 10 to 40 times
  worse, because the dummy's gate lags the switch's by an inverter.

**Tap switches at 8 um.** At the top level the 4 um tap and 8 um row switches made up 1.7 of the
2.3 kohm between the tap and the follower input. At twice the width the hold error of the short
deck fell from 695 to 544 uV and the high levels came close to zero.

**Reference string kicked at the auto-zero release.** VREFC's switch kicks the 200 uA reference
string at the auto-zero release, and the kick took about 70 ns to die. The reference string is now
five copies in parallel at 1 mA (same taps, the operating point within 1 uV), with a 400 um
replica diode, and the kick dies in about 15 ns. The string top's offset at level 0 fell from +230
to +70 uV. Without a filter on the string mirror's PMOS gate the 1 mA string followed iref, which
vbias_c's 61 mV drop at the return moved by 0.43 mV through the bias sinks' gate-drain
capacitance, and the top sat 1.7 mV low 20 ns after the return; the gate now sits behind about
100 ns of RC. An RC on the NMOS side (23 kohm, 5 pF) instead delayed start-up to 2.9 us.

**VREF drifted with its tap.** The reference string's tap moves by up to 200 uV during a conversion
and creeps back over about 1 us, which put +100 to +170 uV on the early levels' VREF hold error. The
VREF follower now takes its tap as sampled when az falls, on 2 pF with a half-size dummy switch.
With 5 pF start-up took 2.26 us. az comes once a row, so both conversions of a row see the same
held value.

**VREF cancellation sized for 256 tracking columns (not adopted).** A tenth of Ch on RAMP_C feeding
a 1:10 mirror that sinks each step's charge from VREF brought VREF to 59 uV at the S_h opening and
166 uV at the deciding edge with every column tracking. With every column held it alone moved VREF
by up to +232 uV at the deciding edge and +102 uV at the opening, so VREF's error would depend on how
many columns still track, which the budget does not allow. Other VREF attempts: a cancellation with
no lag pulled VREF 1.4 mV low first, because the bank's charge arrives about 0.6 ns after RAMP_C
moves; a thick-oxide mirror arrived about 2 ns late; taking the mirror's current from the follower's
output stage cut the loop's crossover from 409 to about 330 MHz; 1.5 times the follower (31 mW more)
read 276 uV at the deciding edge on ideal steps.

**The follower bias lines kicked iref.** Every RAMP_C and VREF step kicks vbias_c and vbias_r through
the output stages, and the sinks' gate-drain capacitance passed the kicks into iref, which the
string current and the string top then followed over the conversion. With the new follower, the
DAC and the tap hold, the hold error read -120 uV at the low levels rising to +197 uV at level 17.
NMOS cascodes on the three follower bias sinks (gate from a weak 10 uA diode at about 1.33 V, so
that the cascodes stay saturated at ss_cold) brought the largest hold error to 112 uV at tt. A
stacked-diode cascode bias at 2.19 V read the same at tt (111 uV) but left the cascodes only 0.12
V at ss_cold.

**VREF cancellation that follows the load.** The RAMP_C follower's output stage now carries a 1/15
copy of both output devices (xm8, xm9), whose drain current is 1/15 of RAMP_C's load current. A
cascode holds the copy's drain within about 55 mV of RAMP_C, and a 1:6.25 PMOS mirror returns the
copy into VREF, so VREF loses the plates' charge of exactly the columns that still track. The VREF
follower's pair is 1200 um with a 2.7 mA tail and 65 um, l = 2.5 compensation. In the ramp bench at
tt VREF reads 5.2 uV at the S_h openings and 33.8 uV at the deciding edges (18 and 32 uV with every
column held before the staircase, in a copy of the bench), RAMP_C's hold error 87.4 uV (level 3 at
-87, level 12 at +85) and the ramp power 172 mW against 127 before. Attempts on the way:
- The copy straight into an NMOS diode at about 0.6 V drifted about -30 uV a level, because xm8's
  drain stayed at the diode while xm6's followed RAMP_C.
- With the cascode's body on vssa the copy fell 150 mV behind RAMP_C at level 17. The cascode now
  has its body on its source, which needs a deep n-well.
- A standing current from unequal copies followed vbias_c's 13 mV creep over a conversion; it now
  comes from vbias_r with exact 1/15 copies.
- A 1/30 copy with a 1:10 mirror peaked about 0.7 ns after the plates' charge, and a 1:5 mirror
  returned only 1.18 of the 1.49 pC.

## Channel

**The first channel run lost every reset conversion.** Two causes. The C·V·f loop starts from zero
current at the operating point, where the clock is still, and its fine ramp ran up to 60 % fast
for the first 600 ns of the first conversion; a later ramp in the same block bench was straight to
0.3 %. The channel decks now hold the logic in reset for 1.5 us. The dac bridges also drove their
mid-rail undefined level before the logic's first event, so the operating point had every switch
half on; each bridge now drives the reset state (the tap, az, sample and release high).

**Reset conversions still decided one level late.** With the warm-up in place the reset's
coarse decision still came at level 2, so its fine trips fell past the window. The staircase
reaches RAMP_C through the level shifters, the decoder, the tap multiplexer and the follower:
RAMP_C starts to move about 2.5 ns after the falling edge and needs another 2.5 ns to rise, so X
was still rising at the rising edge 5 ns after the step and the F comparator's second stage crossed
zero right at the edge. Comparator C, a half step lower, did trip. The bench clock is now low for
6 ns and high for 4 ns, so the comparators decide 6 ns after each level change, and S_h (2.2 to
3.6 ns after the decision) still opens before the next change reaches RAMP_C.

**Signal conversions one level late.** With the reset converting, the first convert16 row
at tt still took many signal coarse decisions one level late: an input 19.6 counts below level 8
held level 9. Each late decision moves the fine trip by 64 counts, to the window's end or past it,
so those inputs read 7 to 10 LSB high or give no code at all. The staircase's slow arrival
through the DAC and the follower leaves the comparator too little overdrive at the decision; the
8 spare fine cycles cover only inputs within 8 counts of a level. RAMP_C's own follower brought its
arrival forward, and a decision that is still late now trips inside the window (see the late band
below).

**A RAMP_F head start for the comparator's delay.** The first comparator took about 9 counts to show a
fine trip in its narrow state, which moved every fine trip towards the window's end. A head start of 8
cycles for RAMP_F was tried in the sequencer. The reworked comparator decides within a count, so the
head start was taken out again.

**The new ramp generator cost convert16 its linearity.** With RAMP_C's own follower, the
DAC's switches, the cascoded bias sinks, the VREF tap hold and the load-following cancellation,
convert16 at tt read 210 533 982 7 450 718 909 1021 / 212 533 982 102 336 646 807 990, against 210
530 980 6 448 716 906 1020 / 211 531 981 101 336 645 804 988 before, and error_max_lsb rose from
0.85 to 1.45. The pairs either side of the level-9 and level-16 boundaries read one code each, so
the coarse boundary step is about 1 LSB short, where the ramp bench puts the held levels within 87
uV of their settled values and VREF within 34 uV. The same run without the cancellation read 1.58,
and one without the cancellation and the cascodes read 1.57. The level-dependent hold pedestal
found with the late band (below) put up to 0.8 count of step at each boundary; with the pedestal
flat, Cx set for unity gain and the trim retuned, convert16 read 0.887 LSB at tt.

**The hold's k and pedestal depend on the level (open).** Sixteen inputs at levels 1 to 17 (boundary
pairs at levels 1, 4, 9 and 16, takeover inputs at levels 10 to 16) read 0.85 to 2.09 LSB from
their line at tt, range A, in channel runs made before the linearity16 bench (1.60 in the convert16
deck with its rows replaced, rows A then B), while convert16 read 0.889. benches/hold_levels.sp
(the sampling network and hold stage, 20 fF on X, RAMP_C held at each level) showed the cause on the 1.8 V transmission gate
with half-size LVT dummies: k = Ch / C_H fell from 0.5605 at level 1 to 0.5501 above level 10 as the
PMOS dummy's channel formed (1.9 %), and the pedestal rose by 1.5 counts from level 9 to 17. The
reset always holds level 1, so CDS removes neither. Attempts, in that bench at tt unless named:
1. A regular-Vt PMOS switch, 3/0.15 with a 1.5/0.15 dummy: pedestal within 0.35 counts, k still
   0.8 % apart; at ss_cold H was 24 mV short of a 50 mV step 4 ns after it at levels 7 to 11
   (7.4 mV with the LVT switch). A 1/0.15 switch brought k to 0.12 % and settled slower still.
2. A 5 V NMOS switch whose gate swings to VDDR through a level shifter, with a 5 V dummy that stays
   inverted at every level, and no PMOS: k flat within 0.27 % with a 4/0.5 switch, but the
   pedestal steps changed from 0.73 to 0.27 counts between level 0 and 17 at every dummy width
   tried (0.51 to 0.19 with a faster gate edge), because the share of the switch's channel charge
   that stays on H changes with the overdrive. A 2/0.5 switch with a 0.8/0.5 dummy gave steps of
   at most 0.06 counts and k within 0.12 % at tt, ss_cold and ff_hot on both ranges.
3. In the ramp bench that switch made RAMP_C jump 2.5 mV against the return step, when the 256
   gates rise together at the release (40 uV with the transmission gate). A 1/0.5 dummy on the
   RAMP_C side, switched like the H dummy, leaves 0.1 to 0.35 fC a column at either edge (4.6 fC
   without it) at tt, ss_cold and ff_hot.
4. In the channel at tt the first version of 2 read convert16 at 2.56 LSB and linearity16 at 1.59
   and 1.83 LSB: low inputs read 4 to 5 counts low. The dummy turned on only once the shifter's
   weak PMOS lifted its gate, so H dipped 20 mV for half a nanosecond at the hold, and the plate B
   left VREF during that dip; the charge left on Ch then depended on the hold edge's shape, which
   differs between a column's reset and signal holds.
5. With the dummy gate driven by an inverter from the switch gate and a longer slow path for the
   plate, the channel at tt read every input within a count except those held at level 1 and 5:
   3.76 LSB read -1 and 208.3 read 206 (convert16 and linearity16, bank on either column), while
   the resets at level 1 all read alike. The comparator bench's coarse_overdrive also rose from
   0.94 to 1.06 mV.
6. The level-1 error of 5 shows in benches/blocks/column_convert.sp (one column, ideal ramps, tt): a
   zero input read 5 counts. F decided 0.4 ns sooner in the signal conversion than in the reset, the
   hold edge's shape followed, and H ended 3.9 mV lower (X 1.9 mV lower). A 4/0.15 VREF plate
   switch, which holds B closer to VREF while S_h opens, made the zero input read 0. But the
   pedestal then sat at -4.1 counts at level 1, so every level-1 F trip came at count 2, inside the
   guard. A 1/0.5 H dummy in place of 0.8/0.5 brought it to +1.3 counts at level 1 and +0.1 at level
   17, and hold_levels met both hold rows at every corner on both ranges (steps at most 0.137 LSB, k
   spread at most 0.14 %). The column bench still read 1 mV as -3 and 2 mV as -2 (ideal 1.2 and
   2.5): with 1 mV F decided 0.5 ns later, with a steeper hold edge, and H ended 3.1 mV higher than
   in the reset. In the hold bench alone hold edges of 0.1 to 1 ns moved the pedestal by at most
   0.13 counts. The column bench at its default time-step control (trtol 7, the channel decks'
   xtrtol) steps over the 0.3 ns gate edge in one or two points; rerun with trtol 1, the same switch
   read inputs of 0, 1 and 2 mV (ideal codes -0.1, 1.2 and 2.6) as 0, 2 and 3, and the first 5 V
   version of 5 read them as 0, 1 and 2, all within a count. So most of the level-1 error in the
   column bench was the time steps across the fast gate edge, not the circuit. The transmission
   gate's pedestal also moves with trtol (F trips at count 17 with trtol 7 and 22 with trtol 1), but
   the same in the reset and the signal, so its codes agree.
7. The transmission gate with the PMOS dummy's n-well on H instead of VDDA, so that its channel is
   formed at every level: in hold_levels k spread 0.58 % (tt), 0.96 (ss_cold) and 0.18 (ff_hot) on
   range A, but the pedestal now rose about one count a level (steps 0.84 to 1.14 LSB on both
   ranges), as the dummy's channel charge follows H at every level. Not adopted.
8. The 5 V switch of 6 with a 1/0.5 gate pull-down, so the gate falls over about 0.6 ns, a 4/0.15
   VREF plate switch and the 0.8/0.5 H dummy: hold_levels met both rows at every corner on both
   ranges (steps at most 0.154 LSB, k spread at most 0.127 %), and the column bench at trtol 7 read
   0, 1 and 2 mV as -1, 1 and 3 (ideal -0.1, 1.2 and 2.5). In the comparator bench at tt
   coarse_overdrive read 1.0625 mV against 1 (0.9375 with the transmission gate), probably because H
   settles less through the higher-resistance switch before the deciding edge (not confirmed: the
   comparator run with a 3/0.5 switch was stopped). A 3/0.5 or 2.5/0.5 switch with scaled dummies
   made the pedestal steps 0.43 and 0.28 LSB in hold_levels. In the channel at tt (linearity16,
   signoff sim, stopped after row A for time) row A read 4 209 532 582 806 966 980 1015 for 3.0 to
   1010.6 LSB with the bank on the brightest column (981 and 1016 for the top two with it on column
   0), up to 1.7 LSB from the line through them against the nominal inputs (576.4 read 582), against
   0.53 for the transmission gate's row A. Not adopted.

The transmission gate stays. Both hold rows and level_linearity stay unmet with its figures.

**Inputs a few counts below a coarse level lost their code.** The late_band bench at tt, range A,
read 3 lost codes and 21 order errors: 958.5 and 960.0 LSB below level 16 (the bank tracking to
level 17 with the 957.0 column) and 704.0 LSB below level 12 (the bank held at level 1) were decided
one level late and tripped in no window. Range B read none, but only because its inputs missed its
own band. Row 0 was rerun with X, R and the F preamp saved. At the level-16 edge X of the 958.5 LSB
column was 1.06 mV past R_F and still rising, with the second stage still 10 mV on the "below"
side, so the column held level 17. A late decision trips at 64 + p + d, and d at level 17 was
about 10.5 counts: 3.5 of comparator delay in the narrow state and about 7 of hold pedestal. In
the column_convert block bench (ideal ramps, tt) the pedestal at X read -2.8 counts at level 1,
+1.0 at level 8, +4.3 at level 12 and +6.9 at level 16, because the dummies took back only part of
the PMOS half's channel charge, which grows with the level. The fixes:
- Half-size dummies on H flatten the pedestal to within 0.5 count over the levels in the same
  bench. They add about 2 % to C_H above 0.75 V (core_k bench), so the fine integrator's trim went
  from 1.068 to 1.052.
- The flat pedestal took away a gain error that the old one had offset: convert16 read its codes
  1.6 % high and the 1015 LSB input 1023. Cx is 9.7 um instead of 9.8.
- RAMP_F rests about 4.3 counts below VREF (the architecture's k0) and leaves that level at count 0,
  so every fine trip comes 4.3 counts earlier. The integrator holds VREF from the end of the
  sample (a new input of the ramp generator), and a 23 fF capacitor on that held reference then
  moves from Va to vssr, so the pedestal is a ratio of the reference on both ranges, settles while
  the integrator is still in reset, and is removed by CDS. The plate returns to Va through about
  500 kohm once run ends.
With these, late_band read no lost code at tt on either range, with three rows (signoff sim of
39bf40f); the latest fine trip of any signal came at count 69 on range A and 68 on range B, inside
the 76-count window. Range A read no order error; range B read 2 (still open, see below). Attempts
that did not stand:
- RAMP_F resting on a reference-string tap 6.25 mV below VREF. The first row after start-up saw
  VREF 11 mV below its later level (the VREF follower's held tap is sampled at the first auto-zero
  before it settles), so the pedestal there was -3.7 mV, the resets of that row tripped 7 (range A)
  and 12 (range B) counts later than the next row's, and range B lost 5 codes. The pedestal now
  rides on the sampled VREF.
- The pedestal applied at the run edge. The integrator settled the step with about 2 ns, and RAMP_F
  read 0.38 LSB off its line at count 0 (0.15 LSB with twice the amplifier's tail current), against
  0.1. The pedestal is applied while the integrator is still in reset.
- The plate recharged from Va as the next sample started. Through the switch alone, with the hold
  7.5 ns after the sample's edges, the draw fell on the tap's 8 ns settling point and left the tap
  1.46 mV low there; with no delay the tap step moved 267 uV against its direction and started
  0.88 ns after the edge; through 500 kohm the tap still read 154 uV low at 8 ns. The recharge now
  waits for the end of run.
- Deciding later in the cycle. With the clock high for 3 ns the block bench's late threshold at
  level 16 fell from about 2.7 to about 1 count on range A, but the C.V.f reference's switched
  capacitor would then settle in a shorter phase, which would tie the fine span to the duty cycle.
  A delay inside each comparator's latch clock costs 2 to 4 uW of clock power against the 2.8 uW
  left under the column power limit. Neither was adopted.

**Shared lines against the new budgets (open).** The staircase was rebuilt with an even and an
odd bus: the idle bus selects the next tap a cycle early, the select goes make-before-break through
an RC delay of about 1.2 ns, the idle bus's code waits 2.5 ns so a tap is never switched on the bus in
use, and each tap switch has its own decode so two switches of a row never short the string. The
first cut switched a tap on the bus in use and shorted string taps through two switches of a row;
both are fixed as described. The ramp bench (256 columns through real switches, tt) still reads
RAMP_C 957 uV from its settled level at the S_h opening against 78, an excursion against the step of
863 uV, VREF 632 uV off at the opening and 1.67 mV at the deciding edge. RAMP_C and VREF sag 0.3 to
2.2 mV over a conversion; the tap switches' channel charge on the current-fed string top is the
cause found so far, and it is not fixed.

**String mirror slowed start-up.** The string's current mirror shared its diode with the
followers' bias and pulled it down at power-up. The mirror has its own 200 uA diode now.

**C.V.f current slewed at start.** The C.V.f reference starts from zero current, and the first
conversions saw a fine ramp up to 60 % fast. A start-up clamp in the reference brings settle_us at tt
from 2.25 to 1.65 us with RAMP_F's slope over each conversion included in the start-up bench.

**Coarse decisions still need 1.31 mV (open).** The wide-mode second stage now has minimum-current
loads (0.25 uA each) in place of the mirrored ones, a 4 uA tail and a latch clock delayed about
0.3 ns. The comparator bench at tt takes a coarse decision at the first edge only from 1.31 mV past
the threshold, against 1 mV, and the column's power grew to 91 uW against 80. The coarse current is
not yet switched down for the fine phase.

**Input 902 lost its code.** Row 0 of convert16 was rerun on the previous circuit with column 6's
nodes saved (tt, trtol 1). At level 15, X reached 0.8998 V only about 1 ns before the deciding edge,
1.8 mV past F's threshold, and F did not take it while C did. F decided at level 16, and X then
needed about 76.5 counts to fall back through the threshold, past the 76-count window, so the
column gave no fine trip. The fixes are the faster coarse decision and the RAMP_C arrival above.

**The first row's reset read two codes low.** In convert16 at tt every reset of row 0 gave
yf = 20 and yc = 51, and every reset of row 1 gave 18 and 50, so row 0's codes sat 2 LSB above row
1's and the line fit took the difference as error. A warm-up of 1 us in place of 100 ns left it
unchanged. A rerun with the ramps saved showed RAMP_F resting at a different level before each
conversion: 0.78 mV above VREF at the operating point, 0.61 mV after the 390 ns gap before a signal
conversion, and 0.25 mV below VREF after the 280 ns gap before a reset. The integrator's reset
switch (2 um) discharged the 44 pF integrating capacitor with a 60 ns time constant, so each ramp
started where the gap left it and CDS kept the 0.9 mV difference between reset and signal. The
switch is 8 um now. In a bench of the C·V·f reference and the integrator alone at tt, every ramp
then starts within 5 uV of the others, and count 0 sits 50 to 65 uV below the line (0.04 LSB).
With that switch alone changed, convert16 at tt read 0.87 LSB and no order error (2.07
and 1 before); row 0's resets then read 44 and row 1's 45, so about one count of the row difference
is not explained yet.

**Early fine trips saw VREF loaded by the bank.** In the same run column 4 of row 0 (level 8) read
2 LSB high against the line. Its X crossed the threshold between counts 18 and 19, where VREF rose
by 0.73 mV: until the lumped bank held at level 17 (count 18), every RAMP_C step pushed the bank's
Ch charge into VREF, and VREF sat 0.6 to 1.0 mV low at the deciding edges. A fine trip taken before
the last column holds compares X with that lower VREF. The reset conversions do not see it, because
every column holds at level 1. The cure is the VREF follower's recovery (vref_decision_error,
200 uV), which the load-following cancellation (Ramp generator) brought to 34 uV in the ramp bench.

## Benches

**Step bench read clock kicks as trips.** The comparator outputs only change on clock edges, and
the first-stage output crosses R at each latch kick when the overdrive is small. The step bench now
reads X against a fixed level near each comparator's threshold, and a two-column run at 2130 ns is
measured by measure/step.py.

**Transient step limit.** `.tran 0.1n` also caps ngspice's largest step at 0.1 ns, which made the
channel decks ten times slower. The decks use `.tran 1n`; edges and latch decisions still get short
steps from the error control.

**set xtrtol=7 moved the codes.** convert16 ran at tt with trtol 1 and with `set xtrtol=7` on the
same files. The codes were 208 527 975 5 445 712 0 1014 / 209 528 975 100 334 640 800 983 at trtol 1
and 205 525 973 5 443 709 899 1023 / 207 525 973 98 332 0 797 980 with xtrtol; most inputs moved by
2 to 3 LSB and a different input lost its code. The run took 1690 s against 2712 s. The same
comparison on the first channel had moved ten of sixteen codes by 1 to 2 LSB. The option is not
adopted, so the whole CI run is estimated at 77 to 112 minutes on 8 cores.

**xtrtol=7 makes the fine trips chatter.** To find why the codes moved, row 0 of convert16 was rerun
to the end of its signal conversion (warm-up cut to 0.3 us, every column's COMP_F, COMP_C and HOLD
saved, tt) at trtol 1 and with `set xtrtol=7`. At trtol 1 every fine trip is a single clean edge
(all eight reset conversions trip F at 726.6 ns and C at 1026.6 ns). With xtrtol=7 every column's F
falls at 666.6 ns, rises again at 708.1 ns and falls at 746.6 ns, C toggles three times, two
columns hold one level earlier and column 7 loses its signal hold. The comparators' decisions near
the threshold depend on the integration error at trtol 7, so the option cannot stand in for trtol 1
at that reltol. The same stretch was run three more times (CPU for 2.49 us of simulated time, five
runs sharing the machine): trtol 1 with reltol 3e-3 took 1299 s, xtrtol 7 with reltol 3e-3 780 s,
xtrtol 3 with reltol 3e-3 847 s, xtrtol 2 with reltol 3e-3 954 s, and xtrtol 7 with reltol 1e-3
913 s. The last three hold every column at the same level as trtol 1, show no chatter, and move
single fine trips by one count either way, which is the quantization of a trip that falls close to
a clock edge. The channel decks therefore use ngspice's analog defaults (xtrtol 7, reltol 1e-3),
which cost 0.70 of the old setting.

**convert16 at both settings.** On the circuit with the new comparator and ramp generator, convert16
ran at tt with trtol 1 and reltol 3e-3, and with xtrtol 7 and reltol 1e-3, on the same files and at
the same time (3387 s and 2603 s of CPU, with the machine shared):

| setting | row 0 | row 1 | error_max_lsb | order_errors |
|---|---|---|---|---|
| trtol 1, reltol 3e-3 | 210 532 980 8 449 718 907 1021 | 210 532 980 101 336 645 805 988 | 1.57 | 0 |
| xtrtol 7, reltol 1e-3 | 209 531 980 7 449 716 907 1019 | 210 530 980 100 336 644 804 987 | 2.07 | 1 |

Every input holds the same level and converts at both settings. The codes differ by 0 to 2 LSB, all
in the same direction, which is within one count on each of the two trips that a CDS code subtracts.
The difference still changes a verdict: at the level-9 pair (527.5 and 528.5 LSB) the codes are 532
and 532 at trtol 1 but 531 and 530 with xtrtol, one order error. The codes therefore do not agree
exactly. The setting is kept because the whole CI run cannot finish within 60 minutes at trtol 1,
and both rows are unmet at both settings; the agreement is to be checked again once the
coarse-boundary step is fixed.

**A larger largest step moved two codes.** To cut the channel decks' CPU, convert16 ran at tt with
its largest step raised from 1 ns to 2 ns (`.tran 1n STOP 0 2n`), on commit 74cd256. The codes were
210 531 980 7 448 716 906 1020 / 211 531 981 101 336 645 804 988 against 210 530 980 6 448 716 906
1020 / 211 531 981 101 336 645 804 988 at 1 ns, so error_max_lsb rose from 0.85 to 1.09 and failed
its row. The run took 1891 s of analysis with five to seven other runs on the machine, against 1759
s for the 1 ns deck in CI, so no saving was seen either. The decks keep 1 ns.

**Range B inputs 1000 times too small.** The deck generator wrote the range B LSB as 0.4m/1024
instead of 0.4/1024, so every range B input sat near zero. Fixed in benches/make_decks.py.

**Lumped bank followed column 0.** The bank's hold came from column 0 in every deck, so convert8
never loaded the shared lines with its brightest column. Each deck now names the column it follows.

**Late range B decisions past the window.** With the 72-cycle window range B left 1.56 mV at X for
a late decision; the window is 76 cycles now and the code is ready at 0.776 us.

**The main job hid its codes.** `make convert16` stopped on signoff's exit status before printing the
codes. It now prints them and returns the status afterwards.

**A missing-log test tested Python.** tests/test_measure.py checked open() on a missing file; it now
calls the measurement's entry point on a run folder with no log.

**A lost reset trip was hidden.** A reset conversion that gave no trip was not counted anywhere in the report.
measure/convert.py now counts reset_misses and prints them.

**The first rows of a channel bench read higher than the later ones (open).** late_band on range B
read 2 order errors at tt with no lost code: the first row read about 3.75 LSB above its inputs and
the third about 2.25, so 963.0 and 966.0 LSB in the first row crossed 964.0 and 966.5 in the third.
Two one-row reruns (signoff sim deck, first row only) put the third row's inputs first (3.5 LSB
above) and gave the first row's bank the 985.0 LSB column (3.75 above), so the bank's level does
not move the codes and the row's place does. The same eight inputs in all three rows, with VREF,
its held tap and the string's tap saved, read their signal trips 2 counts later in the second row
than in the first and within one count of the second in the third. The bench starts from the
operating point, whose string tap sits 6.6 mV below its running level (range B), and VREF's tap is
held at each row's auto-zero, so VREF was 11 mV low through the first row and 0.5 mV low through
the second. A 2.1 us warm-up with the logic in reset changed nothing, because no auto-zero comes
before the first row. Not mended: the string's running level is the ramp_c_hold_error and
ramp_startup work, and a discarded first row would add a row's CPU to every channel run.

**The late band pushed CI past its hour (open).** The CI run of 56f9d8a on a clean clone took 81
minutes against 60 (44 for 47d3b40). The two late_band runs (three rows, 6.7 us each) were started
24 and 29 minutes in, after the runs of the locked rows, and took 52 minutes with all eight cores
busy; they ended last. Rows can't be split over runs without losing the first-row shift that
late_band_order shows on range B. With linearity16's two runs added, the CI run of 376fb5d did not
end within two hours. A clean-clone run of b54d8e8 (late band out, linearity16 and crosstalk in)
started its first own-row channel run only 43 minutes in and was stopped at 50 minutes. Fix in
part: the late band, crosstalk and linearity16 run by make targets outside signoff run. The CI run
of f9170e9 then took 85 minutes, set by the range A runs of convert8 (4676 to 5021 s), which
every run of that day took about 1.5 times as long as in 56f9d8a.

**The step bench's input placement was left behind (open).** The step bench puts its two inputs 6
LSB either side of the level-16 boundary from the core's k (0.558) and the column's gain (0.991),
both measured before the half-size hold dummies and the 9.7 um Cx. They were not re-measured, and
in the CI run of 56f9d8a sample 14's high column lost its reset's C trip and the other 29 samples
read 2.71 LSB sigma (1.21 over 25 before); the two may be linked, which is not checked.
