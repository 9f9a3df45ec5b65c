Larquant hold levels: the hold pedestal at X and k = Ch / C_H against the level that H holds

* One column's sampling network and hold stage, with 20 fF on X for the two comparators' inputs.
* At each level 0 to 17 RAMP_C stands still, S_h opens at 200 ns with 100 ps edges on hold, and
* B stays on VREF through the plate switches' change-over (RAMP_F rests on VREF), so X's step is
* the hold pedestal alone. From 300 to 400 ns RAMP_F then falls one fine span, as in a fine phase:
* X's move over it is 64 counts at X, which sets the count, and H's move against B's sets k.
* Figures: the largest pedestal change from one level to the next and the pedestal's spread, in
* counts at X (one count is one LSB of the range), and k's spread over the levels in percent.

.param range_b = 0
.param dvc = 'range_b ? 0.025 : 0.05'
* the k that the integrator's trim is set for; the fine span is dVc / k
.param k_core = 0.549
.param span = 'dvc/k_core'
.param level = 0
.param vlevel = '0.5 + level*dvc'
.param vref_dc = 0.597

.include cells/sampling_network.spice
.include cells/hold_stage.spice

vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vvx vx_s 0 '0.5*vdd'
rvx vx_s vx 100
vcol col_s 0 1.5
rcol col_s col 500
vaz az_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
raz az_s az 50
vsample sample_s 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
rsample sample_s sample 50
vhold hold 0 pwl(0 0 200n 0 200.1n {vdd})
vhold_n hold_n 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vramp_c ramp_c_s 0 {vlevel}
rramp_c ramp_c_s ramp_c 10
vvref vref_s 0 {vref_dc}
rvref vref_s vref 10
vramp_f ramp_f_s 0 pwl(0 {vref_dc} 300n {vref_dc} 400n 'vref_dc - span')
rramp_f ramp_f_s ramp_f 10
cx sum 0 20f

xsample col sample az sum vx vdda 0 sampling_network
xhold sum ramp_c ramp_f vref hold hold_n vdda 0 hold_stage

* The pedestal is a few tenths of a count per level; the default reltol blurs it.
.options reltol=1e-5
.save v(xhold.h) v(xhold.b) v(sum)
.control
set failures = 0
let pedestal = vector(18)
let kh = vector(18)
let n = 0
while n < 18
  alterparam level = $&n
  reset
  tran 0.1n 450n
  let x0 = -1
  let x1 = -1
  let x2 = -1
  let h1 = -1
  let h2 = -1
  let b1 = -1
  let b2 = -1
  meas tran x0 find v(sum) at=199n
  meas tran x1 find v(sum) at=295n
  meas tran x2 find v(sum) at=445n
  meas tran h1 find v(xhold.h) at=295n
  meas tran h2 find v(xhold.h) at=445n
  meas tran b1 find v(xhold.b) at=295n
  meas tran b2 find v(xhold.b) at=445n
  if x0 lt 0 or x1 lt 0 or x2 lt 0 or h1 lt 0 or h2 lt 0 or b1 lt 0 or b2 lt 0
    echo "error: a measure found no value at level $&n"
    set failures = 1
  end
  let count = (x2 - x1)/64
  if abs(count) lt 1e-5
    echo "error: X did not follow the fine ramp at level $&n"
    set failures = 1
    let count = 1
  end
  let pedestal[n] = (x1 - x0)/count
  let kh[n] = (h2 - h1)/(b2 - b1)
  let ped_n = pedestal[n]
  let k_n = kh[n]
  echo "level $&n: pedestal $&ped_n counts, k $&k_n"
  destroy all
  let n = n + 1
end
let steps = pedestal[1,17] - pedestal[0,16]
let hold_pedestal_step_max_lsb = maximum(abs(steps))
let hold_pedestal_spread_lsb = maximum(pedestal) - minimum(pedestal)
let hold_k_spread_pct = 100*(maximum(kh) - minimum(kh))/mean(kh)
let hold_k_level1 = kh[1]
let hold_k_level17 = kh[17]
if $failures = 0
  echo "hold_pedestal_step_max_lsb = $&hold_pedestal_step_max_lsb"
  echo "hold_pedestal_spread_lsb = $&hold_pedestal_spread_lsb"
  echo "hold_k_spread_pct = $&hold_k_spread_pct"
  echo "hold_k_level1 = $&hold_k_level1"
  echo "hold_k_level17 = $&hold_k_level17"
end
.endc
.end
