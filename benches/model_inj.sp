model_inj: charge that each bank capacitor delivers to pd as it joins, the counter driving the bank
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supplies.spice

* the bank on the ladder and the references as in the channel: the taps and vrefc move when the
* precharge switches open (their gates kick the floating plates while the switches still conduct),
* and that charge stays on the capacitor. pd is held at vrefc's simulated level and out at the joining
* capacitor's simulated tap (both from the ladder's operating point), so that the charge the law
* already carries does not flow: the pd source's current, integrated, is the rest
vpd pd 0 @VREFC@
* out steps to the next tap between the joins, outside the integration windows
vo out 0 pwl(0 @T1@ 80n @T1@ 100n @T2@ 160n @T2@ 180n @T3@ 240n @T3@ 260n @T4@)
xbank vdd 0 pd out out vrefc t1 t2 t3 t4 pre1 pre2 pre3 pre4 pre_b1 pre_b2 pre_b3 pre_b4
+ act1 act2 act3 act4 act_b1 act_b2 act_b3 act_b4 bank
xlad vdd 0 vrefc vtop t1 t2 t3 t4 ref sel1 sel2 sel3 sel4 sel_b1 sel_b2 sel_b3 sel_b4 ladder
* the reference's wire (as in spice/channel.spice) and the comparator's input
cref ref 0 30f

* the counter: cleared by line from the operating point on (so the bank starts precharged), then
* four cmp edges at 45, 125, 205 and 285 ns
vline_s line_s 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
rline line_s line 200
vcmp_s cmp_s 0 pulse(0 {vdd} 45n 0.5n 0.5n 20n 80n)
rcmp cmp_s cmp 200
xcount act1 act2 act3 act4 act_b1 act_b2 act_b3 act_b4 cmp lo line
+ pre1 pre2 pre3 pre4 pre_b1 pre_b2 pre_b3 pre_b4 hi seg0 seg1 seg2
+ sel1 sel2 sel3 sel4 sel_b1 sel_b2 sel_b3 sel_b4 vdd 0 seg_counter

.control
set numdgt=10
save i(vpd) v(act1) v(act2) v(act3) v(act4)
* 100 ps steps resolve the 1 to 2 ns charge pulses (20 ps gave the same charges within 0.1 fC)
tran 100p 320n 0 100p
rusage time
* charge into pd, positive into pd: what the switches put on pd flows on into the source's
* positive node
let ipd = i(vpd)
meas tran q1 integ ipd from=40n to=75n
meas tran q2 integ ipd from=120n to=155n
meas tran q3 integ ipd from=200n to=235n
meas tran q4 integ ipd from=280n to=315n
* each capacitor must have joined: act_k high by the window's end
meas tran a1 find v(act1) at=75n
meas tran a2 find v(act2) at=155n
meas tran a3 find v(act3) at=235n
meas tran a4 find v(act4) at=315n
let q1_fc = q1 * 1e15
let q2_fc = q2 * 1e15
let q3_fc = q3 * 1e15
let q4_fc = q4 * 1e15
echo "q1_fc = $&q1_fc"
echo "q2_fc = $&q2_fc"
echo "q3_fc = $&q3_fc"
echo "q4_fc = $&q4_fc"
let joined = (a1 gt 0.9 * @vhi[dc]) + (a2 gt 0.9 * @vhi[dc]) + (a3 gt 0.9 * @vhi[dc]) + (a4 gt 0.9 * @vhi[dc])
echo "joined = $&joined"
.endc
.end
