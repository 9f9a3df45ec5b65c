* Stand-in cells for benches/hold_levels.sp, made for tests/test_hold_levels.py: as
* hold_levels_ideal_cells.spice, but B never leaves VREF, so X does not follow the fine ramp and
* the bench must print no figure.

.model ideal_switch sw vt=0.9 vh=0.05 ron=100 roff=1e13

.subckt sampling_network col sample az sum vx vdda vssa
s1 col p sample vssa ideal_switch
s2 sum vx az vssa ideal_switch
cs p vssa 450f
cx p sum 196f
.ends sampling_network

.subckt hold_stage sum ramp_c ramp_f vref hold hold_n vdda vssa
s1 ramp_c h hold_n vssa ideal_switch
rb vref b 100
cc h sum 169f
ch h b 100f
.ends hold_stage
