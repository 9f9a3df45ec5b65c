* Stand-in cells for benches/hold_levels.sp, made for tests/test_hold_levels.py: ideal switches
* and linear capacitors, so k is the same at every level. A 1 fF capacitor from H to a node that
* steps by (RAMP_C - 0.5) * 0.4 just after hold rises gives a pedestal that grows by 20 mV * 1 fF on H per
* level of range A: 64 * 1 fF * 20 mV / (Ch * span) = 0.1406 counts per level with Ch = 100 fF and
* the bench's span of 0.05 / 0.549 V.

.param bow=0
.model ideal_switch sw vt=0.9 vh=0.05 ron=100 roff=1e13

.subckt sampling_network col sample az sum vx vdda vssa
s1 col p sample vssa ideal_switch
s2 sum vx az vssa ideal_switch
cs p vssa 450f
cx p sum 196f
.ends sampling_network

.subckt hold_stage sum ramp_c ramp_f vref hold hold_n vdda vssa
s1 ramp_c h hold_n vssa ideal_switch
s2 vref b hold_n vssa ideal_switch
s3 ramp_f b hold vssa ideal_switch
cc h sum 169f
ch h b 100f
cq h q 1f
* the step follows hold through 10 ns, so that it comes once s1 is open
rd hold hd 10k
cd hd vssa 1p
* bow (a .param of the test) bends it: the step at level n is 20 mV * n * (1 + bow * n)
bq q vssa V='(v(ramp_c, vssa) - 0.5)*0.4*(1 + bow*(v(ramp_c, vssa) - 0.5)*20)*v(hd, vssa)/1.8'
.ends hold_stage
