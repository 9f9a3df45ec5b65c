Fine settle: F's threshold at X against the fine trip's distance from HOLD, one column

.param range_b = 0
.param dvc = 'range_b ? 0.025 : 0.05'
.param tap = '0.5 + 0.75*dvc'
.param k_core = 0.558
.param fine_step = 'dvc/k_core/64'

* run settings, set by the control script
* The column input drops from the reset level by col_drop after auto-zero. RAMP_C climbs a
* coarse step a cycle to level_post at the falling edge of 200 ns, so HOLD is set at the
* deciding edge of 206 ns, and no earlier level passes level_cap. RAMP_F falls one fine step
* a cycle and stands level_count steps below VREF at that edge, as after a coarse phase that
* held level_count.
.param col_drop = 0
.param level_count = 1
.param level_cap = 'tap - 0.02'
.param level_post = 'tap - 0.02'
.param ramp_span = 0
.param t_stop = 500n

* The default reltol moved X's threshold by 0.5 mV and reordered the distances.
.options reltol=1e-4

.include ../../cells/column_load.spice
.include ../../cells/sampling_network.spice
.include ../../cells/hold_stage.spice
.include ../../cells/comparator.spice
.include ../../cells/hold_control.spice
.include ../../cells/column.spice

* supplies, bias and references
vsupply vdda_s 0 {vdd}
rsupply vdda_s vdda 1
ibias vdda vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbn vbn 0 60p
vvx vx_s 0 '0.5*vdd'
rvx vx_s vx 100
vvref vref_s 0 0.6
rvref vref_s vref 10
vvrefc vrefc_s 0 pwl(0 0.6 100n 0.6 100.1n '0.6 - dvc/2')
rvrefc vrefc_s vrefc 10

* pixel line
vcol col_s 0 pwl(0 1.5 101n 1.5 102n '1.5 - col_drop')
rcol col_s col 500
ccol col 0 2p

* clock, deciding edges 6 ns after each falling edge
vclk clk_s 0 pulse({vdd} 0 0 100p 100p 5.9n 10n)
rclk clk_s clk 50

* sequencer controls
vaz az_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
raz az_s az 50
* P settles with about 10 ns through S_col after the column drop, so the sample ends at 140 ns.
vsample sample_s 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
rsample sample_s sample 50
vrelease release_s 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
rrelease release_s release 50
vcoarse coarse_s 0 pwl(0 0 150n 0 150.1n {vdd})
rcoarse coarse_s coarse 50

* staircase
.param level_pre = 'min(level_cap, level_post - 4*dvc)'
.param level_1 = 'min(level_cap, level_post - 3*dvc)'
.param level_2 = 'min(level_cap, level_post - 2*dvc)'
.param level_3 = 'min(level_cap, level_post - dvc)'
vstair stair_s slope_s pwl(0 {tap} 121n {tap} 121.1n {level_pre} 171n {level_pre}
+ 171.1n {level_1} 181n {level_1} 181.1n {level_2} 191n {level_2} 191.1n {level_3} 201n {level_3}
+ 201.1n {level_post})
vslope slope_s 0 pwl(0 0 151n 0 1151n {ramp_span})
rstair stair_s ramp_c 100
cstair ramp_c 0 10p

* fine ramp
.param t_ramp = '206n - 10n*level_count'
vramp_f ramp_f_s 0 pwl(0 0.6 {t_ramp} 0.6 't_ramp + 1u' '0.6 - 100*fine_step')
rramp_f ramp_f_s ramp_f 10

xcol col clk az sample coarse release comp_f comp_c hold ramp_c ramp_f vref vrefc vx vbn vdda 0 column

vdvc_probe dvc_probe 0 {dvc}

.save v(clk) v(comp_f) v(hold) v(ramp_c) v(ramp_f) v(xcol.sum) v(xcol.narrow) v(dvc_probe)
+ v(xcol.xfine.stage1) v(xcol.xfine.stage2) v(xcol.xfine.first1) v(xcol.xfine.first2)

.control
* HOLD is set at the edge of 206 ns, and distance d is the edge 206 ns + d T.
* For each distance a bisection on RAMP_C's last level finds where F's trip moves from edge d
* to edge d + 1. The threshold is X at edge d, averaged over the last runs on either side.
set distances = ( 5 7 9 12 17 25 40 60 )
set bisections = 6
set levels = ( 1 14 )
set failures = 0

foreach level $levels
  let drop = ($level - 1)*0.05
  alterparam col_drop = $&drop
  alterparam level_count = $level

* wide threshold from a RAMP_C slope of 8 mV a cycle
  let start = 0.5 + 0.0375 + ($level - 1)*0.05 - 0.06
  alterparam level_cap = $&start
  alterparam level_post = $&start
  alterparam ramp_span = 0.8
  alterparam t_stop = 340n
  reset
  tran 0.1n 340n
  let supply = v(clk)[0]
  let half = supply/2
  set half = "$&half"
  let t_hold = -1
  meas tran t_hold when v(hold)=$half rise=1 td=155n
  if t_hold lt 0
    echo "error: no coarse decision at level $level"
    set failures = 1
    let t_hold = 250n
  end
  let t_edge = 10n*floor((t_hold - 6n)/10n) + 5.9n
  let t_before = t_edge - 10n
  let t_early = t_edge - 50n
  meas tran x_edge find v(xcol.sum) at=$&t_edge
  meas tran x_before find v(xcol.sum) at=$&t_before
  meas tran x_early find v(xcol.sum) at=$&t_early
  meas tran c_edge find v(ramp_c) at=$&t_edge
  meas tran c_before find v(ramp_c) at=$&t_before
  meas tran c_early find v(ramp_c) at=$&t_early
  let gain_x = (x_edge - x_early)/(c_edge - c_early)
  let c_wide = (c_edge + c_before)/2
  set gain_x = "$&gain_x"
  set c_wide = "$&c_wide"
  destroy all
  alterparam ramp_span = 0

* reference run: trip about 20 cycles after HOLD, X per cycle and a first threshold
  let cap = $c_wide - 0.02
  let post = $c_wide + 0.001 + ($level + 20)*0.00045/$gain_x
  alterparam level_cap = $&cap
  alterparam level_post = $&post
  alterparam t_stop = 840n
  reset
  tran 0.1n 840n
  let t_hold = -1
  let t_trip = -1
  meas tran t_hold when v(hold)=$half rise=1 td=155n
  meas tran t_trip when v(comp_f)=$half fall=1 td=210n
  if t_hold lt 205n or t_hold gt 215n or t_trip lt 0
    echo "error: reference run at level $level, hold $&t_hold trip $&t_trip"
    set failures = 1
    let t_trip = 406n
  end
  let k_ref = floor((t_trip - 206n)/10n)
  let t_k = 206n - 0.1n + 10n*k_ref
  let t_k1 = t_k - 10n
  meas tran x_k find v(xcol.sum) at=$&t_k
  meas tran x_k1 find v(xcol.sum) at=$&t_k1
  meas tran x_d10 find v(xcol.sum) at=305.9n
  meas tran x_d60 find v(xcol.sum) at=805.9n
  let x_count = (x_d10 - x_d60)/50
  let x_guess = (x_k + x_k1)/2
  set x_count = "$&x_count"
  set x_guess = "$&x_guess"
  set post_ref = "$&post"
  set k_ref = "$&k_ref"
  set x_k = "$&x_k"
  destroy all
  echo "level $level: c_wide $c_wide gain_x $gain_x x_count $x_count first threshold $x_guess"

* bisection at each distance
  foreach d $distances
    let x_d_ref = $x_k - ($d - $k_ref)*$x_count
    set x_d_ref = "$&x_d_ref"
    let centre = $post_ref + ($x_guess - $x_d_ref)/$gain_x
    let low = centre - 3*$x_count/$gain_x
    let high = centre + 3*$x_count/$gain_x
    set low = "$&low"
    set high = "$&high"
    set x_low = 0
    set x_high = 0
    set found_low = 0
    set found_high = 0
    let stop = 206n + 10n*$d + 8n
    alterparam t_stop = $&stop
    set iteration = 0
    while $iteration lt $bisections
      let post = ($low + $high)/2
      alterparam level_post = $&post
      reset
      tran 0.1n $&stop
      let t_hold = -1
      let t_trip = 1
      meas tran t_hold when v(hold)=$half rise=1 td=155n
      meas tran t_trip when v(comp_f)=$half fall=1 td=210n
      if t_hold lt 205n or t_hold gt 215n
        echo "error: HOLD at $&t_hold at level $level, distance $d"
        set failures = 1
      end
      let t_d = 206n - 0.1n + 10n*$d
      meas tran x_d find v(xcol.sum) at=$&t_d
      let t_limit = 206n + 10n*$d + 3n
      if t_trip gt 0 and t_trip lt t_limit
        set low = "$&post"
        set x_low = "$&x_d"
        set found_low = 1
      else
        set high = "$&post"
        set x_high = "$&x_d"
        set found_high = 1
      end
      destroy all
      let next = $iteration + 1
      set iteration = "$&next"
    end
    if $found_low = 0 or $found_high = 0
      echo "error: level $level distance $d not bracketed"
      set failures = 1
    end
    let threshold = ($x_low + $x_high)/2
    let threshold_count = (threshold - $x_guess)/$x_count
    let threshold_mv = 1e3*threshold
    echo "level $level distance $d: x_threshold_mv = $&threshold_mv, $&threshold_count LSB from the reference estimate"
  end
end
echo "failures = $failures"
.endc
.end
