model_cmpd: comparator delay from the tap crossing to outp at half supply, 12.5 mV/ns through each tap
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vr vr0 0 0.4
rr vr0 vref 20
vh hi 0 {vdd}
x1 vdd 0 vref pd ainn cr hi 0 hi drive inp inn outp core
cpd pd 0 0.5p
cint pd cr 0.2p
cdr drive 0 1p
rfb drive ainn 1k

* inp: 0.4 V from the operating point, then 12.5 mV/ns to 1.3 V, crossing the taps at 36, 52, 68 and
* 84 ns; the reference steps to the next tap 6 ns after each crossing, as the counter does after outp rises
vinp inp0 0 pwl(0n 0.4 20n 0.4 92n 1.3 170n 1.3)
rinp inp0 inp 100
vinn inn0 0 pwl(0n 0.6 42n 0.6 42.5n 0.8 58n 0.8 58.5n 1 74n 1 74.5n 1.2)
rinn0 inn0 inn 9k
cinn inn 0 20f
xff outp 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
cw outp 0 5f

.control
set numdgt=10
save v(inp) v(outp)
let half = @vh[dc] / 2
tran 0.05n 170n
rusage time
meas tran tr1 when v(outp)=half rise=1 from=20n to=170n
meas tran tr2 when v(outp)=half rise=2 from=20n to=170n
meas tran tr3 when v(outp)=half rise=3 from=20n to=170n
meas tran tr4 when v(outp)=half rise=4 from=20n to=170n
meas tran tx1 when v(inp)=0.6 rise=1 from=20n to=170n
meas tran tx2 when v(inp)=0.8 rise=1 from=20n to=170n
meas tran tx3 when v(inp)=1.0 rise=1 from=20n to=170n
meas tran tx4 when v(inp)=1.2 rise=1 from=20n to=170n
let td1_ns = (tr1 - tx1) * 1e9
let td2_ns = (tr2 - tx2) * 1e9
let td3_ns = (tr3 - tx3) * 1e9
let td4_ns = (tr4 - tx4) * 1e9
echo "td1_ns = $&td1_ns"
echo "td2_ns = $&td2_ns"
echo "td3_ns = $&td3_ns"
echo "td4_ns = $&td4_ns"
.endc
.end
