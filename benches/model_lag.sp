model_lag: read lag of the output ramp in each segment, and the highest output the ota reaches
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.spice

* one channel_analog a segment, the counter's outputs held by sources: each is reset in a line's order
* (rst2, rst1, rst3 fall at 3, 5, 7 ns; the operating point is the settled reset state), its
* segment's capacitors join at 15 to 17 ns (pre falls, then act rises), and its photocurrent steps from
* 0 to I_n at 305 ns, once the output has slewed to its segment and the reset has settled (a 0.7 V step
* in segment 4 slews for ~190 ns). The ramp's time offset against the law's own D_n over the 300 ns
* after the step, less in segments 3 and 4 the drift of a copy without current (3z, 4z; at ss_cold they
* still move by 10 uV/ns 370 ns after the joining), is the lag tau_n. The last copy, in segment 0 with
* 2 uA from 15 ns, drives the ota to its top; its highest output is vmax. The segment-0 copy before its
* step gives the reset level of out and pd at zero current, 260 to 300 ns after the loop closed (the
* output still settles by 0.4 mV from 100 to 200 ns after). Its 0.5 ns steps are the line's; at the
* typical corner 20 ps steps gave the same level within 0.02 mV.

vdd vdd 0 {vdd}
vrst2_s rst2_s 0 pwl(0 {vdd} 3n {vdd} 3.5n 0)
vrst1_s rst1_s 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
vrst3_s rst3_s 0 pwl(0 {vdd} 7n {vdd} 7.5n 0)
vpf_s pf_s 0 pwl(0 {vdd} 15n {vdd} 15.5n 0)
vpfb_s pfb_s 0 pwl(0 0 15n 0 15.5n {vdd})
var_s ar_s 0 pwl(0 0 16.5n 0 17n {vdd})
varb_s arb_s 0 pwl(0 {vdd} 16.5n {vdd} 17n 0)
vhi_s hi_s 0 {vdd}
vlo_s lo_s 0 0

@INSTANCES@

.control
set numdgt=10
@SAVES@
* 1 ns steps at most: at tt every lag and the reset levels read within 0.03 mV of 0.5 ns steps
tran 0.5n 605n 0 1n
rusage time
@MEASURES@
.endc
.end
