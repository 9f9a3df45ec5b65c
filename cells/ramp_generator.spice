* Ramp generator for 256 columns
.subckt ramp_generator level0 level1 level2 level3 level4 range az run clk iref ramp_c ramp_f vref vrefc vx vbn vddr vdda vssa
+ even1 even2 even3 even4 odd1 odd2 odd3 odd4

xbias iref vbn vx vbias_c vbias_r vbias_s istring vdda vddr vssa bias
* level0 selects the bus, and level1 to level4 are unused because each bus has its own code
xdac level0 even1 even2 even3 even4 odd1 odd2 odd3 odd4 range az tap_c tap_r tap_s va istring rtop top vddr vssa staircase_dac

* followers
xfc tap_c ramp_c vbias_c vddr vssa miller_follower
xfr tap_r vref vbias_r vddr vssa miller_follower_vref
xfs tap_s vrefc vbias_s vddr vssa miller_follower
* The string's native top follower moves with its load current, and the taps' charge
* shifted the top by 0.3 mV over a conversion. This slow loop holds the top on the
* reference string's top, while the native device still carries the 2 mA and the edges.
xft rtop top vbias_s vddr vssa miller_follower

* fine ramp
xcvf clk va iref_f vddr vssa cvf_reference
xint iref_f run ramp_f vref vddr vssa fine_integrator
.ends ramp_generator
