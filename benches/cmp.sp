cmp: delay on a 12.5 mV/ns ramp through each tap, return low after the reference steps, offset

vdd vdd 0 {vdd}
* the flip-flop has its own supply
vddl vddl 0 {vdd}
vr vr0 0 0.4
rr vr0 vref 20

* the comparator inside the core: inp is the core's out, inn its ref; the ota's output
* (drive) stays apart, rst1 and rst3 hold pd and cr on vref, rst2 keeps the ota input ainn off out
vh hi 0 {vdd}
x1 vdd 0 vref pd ainn cr hi 0 hi drive inp inn outp core
cpd pd 0 0.5p
cint pd cr 0.2p
cdr drive 0 1p
* the ota as a follower of vref, so that its high-gain point does not stall the operating point
rfb drive ainn 1k

* inp: the ota output (low impedance). 0..170 ns: 0.4 V, then 12.5 mV/ns to 1.3 V, crossing the taps
* at 36, 52, 68, 84 ns. 170 ns on: per tap, 0.1 mV/ns from tap - 25 mV to tap + 25 mV.
vinp inp0 0 pwl(0n 0.4 20n 0.4 92n 1.3 180n 1.3 181n 0.575 220n 0.575 720n 0.625 780n 0.625
+ 781n 0.775 820n 0.775 1320n 0.825 1380n 0.825 1381n 0.975 1420n 0.975 1920n 1.025 1980n 1.025
+ 1981n 1.175 2020n 1.175 2520n 1.225)
rinp inp0 inp 100
* inn: the selected tap through the ladder's thevenin and the mux switch. The reference steps
* to the next tap 6 ns after each crossing, as the counter does after outp rises.
vinn inn0 0 pwl(0n 0.6 42n 0.6 42.5n 0.8 58n 0.8 58.5n 1 74n 1 74.5n 1.2 170n 1.2 171n 0.6
+ 770n 0.6 771n 0.8 1370n 0.8 1371n 1 1970n 1 1971n 1.2)
rinn0 inn0 inn 9k
* mux junctions and wire
cinn inn 0 20f

* load: one kit flip-flop's clock input plus wire
xff outp 0 vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1
cw outp 0 5f

* 50 ps steps over the fast ramp, its crossings and returns; the corners of this source are
* breakpoints, so the step grows on the slow ramps
vfine fine 0 pulse(0 1 19.8n 50p 50p 50p 200p 361)
rfine fine 0 1meg

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(vdd)
tran 50p 2520n 0 10n
let vthv = 0.5 * v(vdd)[0]
set vth = "$&vthv"

* delay: from inp crossing the tap to outp at vdd/2
meas tran tr1 when v(outp)=$vth rise=1 from=20n to=170n
meas tran tr2 when v(outp)=$vth rise=2 from=20n to=170n
meas tran tr3 when v(outp)=$vth rise=3 from=20n to=170n
meas tran tr4 when v(outp)=$vth rise=4 from=20n to=170n
meas tran tx1 when v(inp)=0.6 rise=1 from=20n to=170n
meas tran tx2 when v(inp)=0.8 rise=1 from=20n to=170n
meas tran tx3 when v(inp)=1.0 rise=1 from=20n to=170n
meas tran tx4 when v(inp)=1.2 rise=1 from=20n to=170n
let d1 = (tr1 - tx1) * 1e9
let d2 = (tr2 - tx2) * 1e9
let d3 = (tr3 - tx3) * 1e9
let d4 = (tr4 - tx4) * 1e9
echo "delay_t1_ns = $&d1"
echo "delay_t2_ns = $&d2"
echo "delay_t3_ns = $&d3"
echo "delay_t4_ns = $&d4"
let dmax = max(max(d1, d2), max(d3, d4))
echo "delay_ns = $&dmax"

* return low after the reference steps by 0.2 V (steps at 42, 58, 74 ns)
meas tran tf1 when v(outp)=$vth fall=1 from=20n to=170n
meas tran tf2 when v(outp)=$vth fall=2 from=20n to=170n
meas tran tf3 when v(outp)=$vth fall=3 from=20n to=170n
let f1 = (tf1 - 42n) * 1e9
let f2 = (tf2 - 58n) * 1e9
let f3 = (tf3 - 74n) * 1e9
let fmax = max(max(f1, f2), f3)
echo "return_low_ns = $&fmax"
* outp must be back under 10% of vdd before inp reaches the next tap
meas tran lo1 max v(outp) from=50n to=51n
meas tran lo2 max v(outp) from=66n to=67n
meas tran lo3 max v(outp) from=82n to=83n
let lomax = max(max(lo1, lo2), lo3) / v(vdd)[0]
echo "outp_before_next_tap_rel = $&lomax"
* exactly four rising edges in the fast ramp: no double firing
let above = v(outp) gt $vth
let ilen = length(above)
let now = above[1, ilen - 1]
let before = above[0, ilen - 2]
let tv = time[0, ilen - 2]
let rises = (now gt before) * (tv gt 20n) * (tv lt 170n)
let edges = floor(mean(rises) * (ilen - 1) + 0.5)
echo "rising_edges = $&edges"

* offset at each tap from a 0.1 mV/ns ramp
meas tran ts1 when v(outp)=$vth rise=1 from=220n to=770n
meas tran ts2 when v(outp)=$vth rise=1 from=820n to=1370n
meas tran ts3 when v(outp)=$vth rise=1 from=1420n to=1970n
meas tran ts4 when v(outp)=$vth rise=1 from=2020n to=2520n
meas tran pi1 find v(inp) at=ts1
meas tran pi2 find v(inp) at=ts2
meas tran pi3 find v(inp) at=ts3
meas tran pi4 find v(inp) at=ts4
meas tran ni1 find v(inn) at=ts1
meas tran ni2 find v(inn) at=ts2
meas tran ni3 find v(inn) at=ts3
meas tran ni4 find v(inn) at=ts4
let o1 = (pi1 - ni1) * 1000
let o2 = (pi2 - ni2) * 1000
let o3 = (pi3 - ni3) * 1000
let o4 = (pi4 - ni4) * 1000
echo "offset_t1_mv = $&o1"
echo "offset_t2_mv = $&o2"
echo "offset_t3_mv = $&o3"
echo "offset_t4_mv = $&o4"
let omax = max(max(abs(o1), abs(o2)), max(abs(o3), abs(o4)))
echo "offset_mv = $&omax"

rusage time
.endc
.end
