Larquant comparator: coarse decision at the first edge, hold timing and latch resolution in the column

.param range_b = 0
.param dvc = 'range_b ? 0.025 : 0.05'
.param tap = '0.5 + 0.75*dvc'
.param k_core = 0.558
.param fine_step = 'dvc/k_core/64'

* run settings, set by the control script before each run
* RAMP_C sits at level_pre from 121 ns, then takes the levels level_1 to level_4 at the falling
* edges from 170 ns to 200 ns and one coarse step more at t_next. A slope of ramp_span a
* microsecond from 151 ns serves the threshold search. RAMP_F leaves VREF at t_fine at fine_rate
* times the real rate. The latch probe's input turns from -1 mV to probe_input at 23 ns.
.param level_pre = 'tap - 0.02'
.param level_1 = 'tap - 0.02'
.param level_2 = 'tap - 0.02'
.param level_3 = 'tap - 0.02'
.param level_4 = 'tap - 0.02'
.param t_next = 2000n
.param ramp_span = 0.04
.param t_fine = 2000n
.param fine_rate = 1
.param probe_input = 0

.include cells/column_load.spice
.include cells/sampling_network.spice
.include cells/hold_stage.spice
.include cells/comparator.spice
.include cells/hold_control.spice
.include cells/column.spice

* supplies, bias and references
vsupply vdda_s 0 {vdd}
rsupply vdda_s vdda 1
ibias vdda vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the other columns' gates on vbn
cvbn vbn 0 60p
vvx vx_s 0 '0.5*vdd'
rvx vx_s vx 100
vvref vref_s 0 0.6
rvref vref_s vref 10
vvrefc vrefc_s 0 pwl(0 0.6 100n 0.6 100.1n '0.6 - dvc/2')
rvrefc vrefc_s vrefc 10

* pixel line: source follower impedance and the 2 pF line
vcol col_s 0 1.5
rcol col_s col 5k
ccol col 0 2p

* clock: falling edges on multiples of 10 ns, deciding edges 6 ns later
vclk clk_s 0 pulse({vdd} 0 0 100p 100p 5.9n 10n)
rclk clk_s clk 50

* sequencer controls
vaz az_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
raz az_s az 50
vsample sample_s 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
rsample sample_s sample 50
vrelease release_s 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
rrelease release_s release 50
vcoarse coarse_s 0 pwl(0 0 150n 0 150.1n {vdd})
rcoarse coarse_s coarse 50

* staircase as the channel brings it
* Each move starts 1 ns after its falling edge and settles as an RC of 1 ns into the bank
* capacitance, with no dip against the step.
vstair stair_s slope_s pwl(0 {tap} 121n {tap} 121.1n {level_pre} 171n {level_pre}
+ 171.1n {level_1} 181n {level_1} 181.1n {level_2} 191n {level_2} 191.1n {level_3} 201n {level_3}
+ 201.1n {level_4} {t_next} {level_4} 't_next + 0.1n' 'level_4 + dvc')
vslope slope_s 0 pwl(0 0 151n 0 1151n {ramp_span})
rstair stair_s ramp_c 100
cstair ramp_c 0 10p

* fine ramp
vramp_f ramp_f_s 0 pwl(0 0.6 {t_fine} 0.6 't_fine + 1u' '0.6 - 100*fine_step*fine_rate')
rramp_f ramp_f_s ramp_f 10

xcol col clk az sample coarse release comp_f comp_c hold ramp_c ramp_f vref vrefc vx vbn vdda 0 column

* latch probe
* A second comparator's latch input is forced from -30 mV to probe_input 3 ns before the
* deciding edge at 26 ns; its own hold control and hold stage see a staircase that moves at 31 ns.
vprobe_sum probe_sum_s 0 '0.5*vdd'
rprobe_sum probe_sum_s probe_sum 10k
xprobe probe_sum vref clk 0 probe_narrow probe_out vbn vdda 0 comparator
* R rests on the probe's X level, so that its preamp sits balanced as in the column
rprobe_ref probe_sum xprobe.ref 100k
vprobe_input xprobe.stage2 xprobe.stage1 pwl(0 -30m 23n -30m 23.1n {probe_input})
vprobe_release probe_release_s 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
rprobe_release probe_release_s probe_release 50
vprobe_coarse probe_coarse_s 0 pwl(0 0 15n 0 15.1n {vdd})
rprobe_coarse probe_coarse_s probe_coarse 50
vprobe_stair probe_stair_s 0 pwl(0 0.55 31n 0.55 31.1n '0.55 + dvc')
rprobe_stair probe_stair_s probe_ramp_c 100
cprobe_stair probe_ramp_c 0 10p
xprobe_control probe_out probe_coarse probe_release 0 probe_hold probe_hold_n probe_narrow vdda 0 hold_control
xprobe_hold probe_sum probe_ramp_c vref vref probe_hold probe_hold_n vdda 0 hold_stage

* bench levels for the control script
vdvc_probe dvc_probe 0 {dvc}
vtap_probe tap_probe 0 {tap}

.save v(clk) v(comp_f) v(hold) v(ramp_c) v(ramp_f) v(xcol.sum)
+ v(xcol.xhold.track) v(xcol.xhold.track_n) v(xprobe.decide1) v(xprobe.decide2)
+ v(xprobe_hold.track) v(xprobe_hold.track_n) v(probe_out) v(probe_ramp_c) v(dvc_probe) v(tap_probe)

.control
set failures = 0
set probe_failures = 0

* wide-mode threshold
* RAMP_C rises 40 mV a microsecond from 20 mV below the auto-zero tap, about 0.2 mV at X a cycle.
* The first "above" sets HOLD, and the threshold at X is taken half a cycle's rise below X at
* that deciding edge.
tran 0.1n 1100n
let supply = v(clk)[0]
let half = supply/2
let dvc = v(dvc_probe)[0]
set supply = "$&supply"
set half = "$&half"
set dvc = "$&dvc"
let t_hold = -1
meas tran t_hold when v(hold)=$half rise=1 td=155n
if t_hold lt 0
  echo "error: no coarse decision in the threshold search"
  set failures = 1
  let t_hold = 600n
end
let t_edge = 10n*floor((t_hold - 6n)/10n) + 6.05n
meas tran x_edge find v(xcol.sum) at=$&t_edge
let t_before = t_edge - 10n
meas tran x_before find v(xcol.sum) at=$&t_before
let t_early = t_edge - 200n
meas tran x_early find v(xcol.sum) at=$&t_early
meas tran c_edge find v(ramp_c) at=$&t_edge
meas tran c_early find v(ramp_c) at=$&t_early
let x_wide = x_edge - (x_edge - x_before)/2
let gain_x = (x_edge - x_early)/(c_edge - c_early)
let c_threshold = c_edge - (x_edge - x_wide)/gain_x
set x_wide = "$&x_wide"
set gain_x = "$&gain_x"
set c_threshold = "$&c_threshold"
destroy all

* narrow-mode threshold
* X is brought 4 mV above the threshold, HOLD narrows the preamps, and RAMP_F brings X down at
* about 0.2 mV a cycle; the threshold is taken half a cycle's fall above X at the deciding edge.
* The same trip, read as the RAMP_F movement that X needed, gives the coarse boundary's shift
* against the fine trip with the hold's own steps included.
let pre = $c_threshold - 0.01/$gain_x
let post = $c_threshold + 0.004/$gain_x
let rate = 0.0002/($dvc/128)
alterparam level_pre = $&pre
alterparam level_1 = $&pre
alterparam level_2 = $&pre
alterparam level_3 = $&pre
alterparam level_4 = $&post
alterparam ramp_span = 0
alterparam t_fine = 201n
alterparam fine_rate = $&rate
reset
tran 0.1n 1100n
let t_fall = -1
meas tran t_fall when v(comp_f)=$half fall=1 td=250n
if t_fall lt 0
  echo "error: no fine decision in the narrow threshold search"
  set failures = 1
  let t_fall = 600n
end
let t_edge = 10n*floor((t_fall - 6n)/10n) + 6.05n
let t_before = t_edge - 10n
let t_early = t_edge - 100n
meas tran x_edge find v(xcol.sum) at=$&t_edge
meas tran x_before find v(xcol.sum) at=$&t_before
meas tran x_early find v(xcol.sum) at=$&t_early
meas tran f_edge find v(ramp_f) at=$&t_edge
meas tran f_before find v(ramp_f) at=$&t_before
meas tran f_early find v(ramp_f) at=$&t_early
let x_narrow = x_edge + (x_before - x_edge)/2
let x_per_b = (x_early - x_edge)/(f_early - f_edge)
let drop = 0.6 - (f_edge + f_before)/2
let shift = drop*x_per_b - 0.004
set x_narrow = "$&x_narrow"
set x_per_b = "$&x_per_b"
set boundary_shift = "$&shift"
destroy all

* fine-phase delay
* Four runs at the real rate, with X starting a quarter count apart, average away the clock's
* quantization: X at the deciding edge lies between d and d + 1 counts below the narrow
* threshold for a delay of d counts.
alterparam fine_rate = 1
let x_count = $dvc/128
set x_count = "$&x_count"
set lag_sum = 0
foreach quarter 0 0.25 0.5 0.75
  let post = $c_threshold + (0.004 + $quarter*$x_count)/$gain_x
  alterparam level_4 = $&post
  reset
  tran 0.1n 500n
  let t_fall = -1
  meas tran t_fall when v(comp_f)=$half fall=1 td=250n
  if t_fall lt 0
    echo "error: no fine decision at the real rate"
    set failures = 1
    let t_fall = 400n
  end
  let t_edge = 10n*floor((t_fall - 6n)/10n) + 6.05n
  meas tran x_edge find v(xcol.sum) at=$&t_edge
  let lag = $lag_sum + ($x_narrow - x_edge)/$x_count
  set lag_sum = "$&lag"
  destroy all
end
let fine_delay_counts = $lag_sum/4 - 0.5
set fine_delay_counts = "$&fine_delay_counts"

* smallest overdrive taken at the first rising edge
* X rests at the starting depth below the threshold for five cycles, then the staircase brings it
* up one coarse step a cycle (the first step shorter) to the overdrive at the edge of 200 ns. A
* check at 4 mV is followed by six bisection runs between 0 and 4 mV. The overdrive is the
* settled level of X past the wide threshold, from RAMP_C's last level.
alterparam t_fine = 2000n
alterparam t_next = 211n
set worst = 0
set first = 1
foreach depth 0.0125 0.05
  set low = 0
  set high = 0.004
  set high_x = 1
  set iteration = -1
  while $iteration lt 6
    if $iteration lt 0
      let od = $high
    else
      let od = ($low + $high)/2
    end
    let pre = $c_threshold - $depth/$gain_x
    let last = $c_threshold + od/$gain_x
    let level_1 = last - 3*$dvc
    let level_2 = last - 2*$dvc
    let level_3 = last - $dvc
    if level_1 lt pre
      let level_1 = pre
    end
    if level_2 lt pre
      let level_2 = pre
    end
    if level_3 lt pre
      let level_3 = pre
    end
    alterparam level_pre = $&pre
    alterparam level_1 = $&level_1
    alterparam level_2 = $&level_2
    alterparam level_3 = $&level_3
    alterparam level_4 = $&last
    reset
    tran 0.1n 225n
    meas tran before find v(comp_f) at=199n
    meas tran after find v(comp_f) at=214n
    if before gt $half
      echo "error: the comparator was above before the last step"
      set failures = 1
    end
    if $iteration lt 0
      if after lt $half
        echo "error: 4 mV from $depth V below is not taken at the first edge"
        set failures = 1
      end
      set high_x = "$&od"
    else
      if after gt $half
        set high = "$&od"
        set high_x = "$&od"
      else
        set low = "$&od"
      end
    end

*   hold timing, once, on the first run (4 mV)
    if $first
      let t_clock = -1
      let t_move = -1
      let t_off = -1
      let t_off_n = -1
      meas tran t_clock when v(clk)=$half rise=1 td=203n
      meas tran c_settled find v(ramp_c) at=210.5n
      let c_moved = c_settled + 0.0002
      meas tran t_move when v(ramp_c)=$&c_moved rise=1 td=210.5n
      meas tran t_off when v(xcol.xhold.track)=$half fall=1 td=200n
      meas tran t_off_n when v(xcol.xhold.track_n)=$half rise=1 td=200n
      if t_clock lt 0 or t_move lt 0 or t_off lt 0 or t_off_n lt 0
        echo "error: a hold-timing event is missing"
        set failures = 1
      end
      let off = (t_off + t_off_n + abs(t_off - t_off_n))/2
      let hold_delay_ns = 1e9*(off - t_clock)
      let clear_margin_ns = 1e9*(t_move - off)
      set hold_delay_ns = "$&hold_delay_ns"
      set clear_margin_ns = "$&clear_margin_ns"
      set first = 0
    end
    destroy all
    let next = $iteration + 1
    set iteration = "$&next"
  end
  echo "from $depth V below: $high_x V at X"
  if $high_x gt $worst
    set worst = $high_x
  end
end

* latch probe
* Sixteen runs find the probe latch's balance between -20 mV and 20 mV to 0.6 uV, "above" taken
* as probe_out high 9.5 ns after the deciding edge. A last run at the smallest input found above
* times the resolution, from the deciding edge to the latch nodes half a supply apart, and the
* probe's S_h against its staircase.
set low = -0.02
set high = 0.02
set iteration = 0
alterparam t_next = 2000n
while $iteration lt 17
  if $iteration lt 16
    let input = ($low + $high)/2
  else
    let input = $high
  end
  alterparam probe_input = $&input
  reset
  tran 0.05n 40n
  meas tran out find v(probe_out) at=35.5n
  if $iteration lt 16
    if out gt $half
      set high = "$&input"
    else
      set low = "$&input"
    end
  else
    let t_clock = -1
    let t_resolve = -1
    let t_move = -1
    let t_off = -1
    let t_off_n = -1
    meas tran t_clock when v(clk)=$half rise=1 td=23n
    let split = v(xprobe.decide1) - v(xprobe.decide2)
    let split_abs = abs(split)
    meas tran t_resolve when split_abs=$half rise=1 td=$&t_clock
    meas tran c_settled find v(probe_ramp_c) at=30.5n
    let c_moved = c_settled + 0.0002
    meas tran t_move when v(probe_ramp_c)=$&c_moved rise=1 td=30.5n
    meas tran t_off when v(xprobe_hold.track)=$half fall=1 td=23n
    meas tran t_off_n when v(xprobe_hold.track_n)=$half rise=1 td=23n
    if t_clock lt 0 or t_resolve lt 0 or t_move lt 0 or t_off lt 0 or t_off_n lt 0
      echo "error: the probe's decision or hold is missing"
      set probe_failures = 1
    end
    let off = (t_off + t_off_n + abs(t_off - t_off_n))/2
    let latch_resolve_ns = 1e9*(t_resolve - t_clock)
    let late_margin_ns = 1e9*(t_move - off)
    set latch_resolve_ns = "$&latch_resolve_ns"
    set late_margin_ns = "$&late_margin_ns"
    let latch_balance_mv = 1e3*input
    set latch_balance_mv = "$&latch_balance_mv"
  end
  destroy all
  let next = $iteration + 1
  set iteration = "$&next"
end

* figures
let overdrive_min_mv = 1e3*$worst
let threshold_shift_mv = 1e3*($x_narrow - $x_wide)
let boundary_shift_mv = 1e3*$boundary_shift
if $failures = 0
  echo "overdrive_min_mv = $&overdrive_min_mv"
  echo "clear_margin_ns = $clear_margin_ns"
  echo "hold_delay_ns = $hold_delay_ns"
  echo "threshold_shift_mv = $&threshold_shift_mv"
  echo "boundary_shift_mv = $&boundary_shift_mv"
  echo "fine_delay_counts = $fine_delay_counts"
  echo "x_per_ramp_c = $gain_x"
  echo "x_per_b = $x_per_b"
  if $probe_failures = 0
    let hold_margin_ns = $clear_margin_ns
    if $late_margin_ns lt $clear_margin_ns
      let hold_margin_ns = $late_margin_ns
    end
    echo "hold_margin_ns = $&hold_margin_ns"
    echo "latch_resolve_ns = $latch_resolve_ns"
    echo "latch_balance_mv = $latch_balance_mv"
  end
end
.endc
.end
