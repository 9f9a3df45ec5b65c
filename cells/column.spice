* Column: load, sampling network, hold stage, comparators F and C, hold control

.subckt column col clk az sample coarse release comp_f comp_c hold ramp_c ramp_f vref vrefc vx vbn vdda vssa
xload col vbn vssa column_load
xsample col sample az sum vx vdda vssa sampling_network
xhold sum ramp_c ramp_f vref hold hold_n vdda vssa hold_stage
* F compares against VREF, C against VREFC (half a coarse step lower after auto-zero)
xfine sum vref clk az narrow comp_f vbn vdda vssa comparator
xcomp sum vrefc clk az narrow comp_c vbn vdda vssa comparator
xcontrol comp_f coarse release az hold hold_n narrow vdda vssa hold_control
.ends column
