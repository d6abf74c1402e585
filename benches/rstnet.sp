rstnet: switch resistance, break before make, charge injection, on the core
.param vr=0.4
vdd vdd 0 {vdd}
vref vref 0 {vr}
vt t 0 0.6

* the reset network inside the core; each copy's ota drives its own load (drive)
* and its comparator watches out against t1

* dc: rst1 and the spdt out side
vo out1 0 0.4
vr1 r1on 0 {vdd}
ipd1 pd1 0 10u
icr1 0 cr1 1u
x1 vdd 0 vref pd1 inn1 cr1 r1on 0 0 drv1 out1 t cmp1 core
cdr1 drv1 0 1p
rinn1 inn1 vref 1g

* dc: spdt vref side and rst2
vo2 out2 0 {vr}
ipd2 pd2 0 0
icr2 0 cr2 1u
iinn2 inn2 0 1u
x2 vdd 0 vref pd2 inn2 cr2 0 r1on r1on drv2 out2 t cmp2 core
cdr2 drv2 0 1p

* charge injection: rst2 opens at 100 ns, rst1 at 300 ns, rst3 at 302 ns
vdd3 vdd3 0 {vdd}
vref3 vref3a 0 {vr}
rref3 vref3a vref3 20
vo3 out3a 0 {vr}
ro3 out3a out3 100
cl3 out3 0 1p
cpd3 pd3 0 0.5p
cint3 pd3 cr3 0.2p
vg1 g1 0 pulse({vdd} 0 300n 0.5n 0.5n 1u 2u)
vg2 g2 0 pulse({vdd} 0 100n 0.5n 0.5n 1u 2u)
vg3 g3 0 pulse({vdd} 0 302n 0.5n 0.5n 1u 2u)
rg1 g1 rst1c 200
rg2 g2 rst2c 200
rg3 g3 rst3c 200
* known 1 fC into inn (200 ns) and into pd (400 ns)
iq1 0 inn3 pulse(0 1u 200n 0.1n 0.1n 0.9n 2u)
iq2 0 pd3 pulse(0 1u 400n 0.1n 0.1n 0.9n 2u)
x3 vdd3 0 vref3 pd3 inn3 cr3 rst1c rst2c rst3c drv3 out3 t cmp3 core
cdr3 drv3 0 1p

* break before make: cr held at 0.7 V, vref side 0.4 V, out side 1.0 V. cr is held by a source
* so that each side's on current (0.3 to 1 mA) dwarfs the displacement current that the wiring
* couples into the sources; through a 10k pull the fF couplings alone crossed a 3 uA threshold
vb4 cr4 0 0.7
vr4 vref4 0 {vr}
vo4 out4 0 1.0
vg4 g4 0 pulse({vdd} 0 100n 0.5n 0.5n 100n 1u)
rg4 g4 rst3d 200
x4 vdd 0 vref4 vref4 inn4 cr4 0 0 rst3d drv4 out4 t cmp4 core
cdr4 drv4 0 1p
rinn4 inn4 vref4 1g

* 20 ps steps while a gate moves, over each switch edge and the spdt's break-before-make; the
* corners of these sources are breakpoints, so the step grows between the edges
vfine_a fine_a 0 pulse(0 1 99.8n 20p 20p 20p 80p 80)
rfine_a fine_a 0 1meg
vfine_b fine_b 0 pulse(0 1 200.3n 20p 20p 20p 80p 80)
rfine_b fine_b 0 1meg
vfine_c fine_c 0 pulse(0 1 299.8n 20p 20p 20p 80p 80)
rfine_c fine_c 0 1meg

.control
set num_threads=1
save v(pd1) v(out1) v(cr1) v(cr2) v(inn2) v(out2) v(vref)
dc vo 0.4 1.45 0.01
let ron_sp = (v(cr1) - v(out1)) / 1u
meas dc ron_spdt_max max ron_sp
let rr1 = (v(vref) - v(pd1)) / 10u
let rsv = (v(cr2) - v(vref)) / 1u
let rr2 = (v(out2) - v(inn2)) / 1u
let ron_rst1 = rr1[0]
let ron_sv = rsv[0]
let ron_r2 = rr2[0]
echo "ron_rst1_ohm = $&ron_rst1"
echo "ron_spdt_ohm = $&ron_spdt_max"
echo "ron_spdt_vref_ohm = $&ron_sv"
echo "ron_rst2_ohm = $&ron_r2"

save v(inn3) v(pd3) i(vr4) i(vo4)
tran 20p 450n 0 5n
meas tran inn_a find v(inn3) at=99n
meas tran inn_b find v(inn3) at=150n
meas tran inn_c find v(inn3) at=199n
meas tran inn_d find v(inn3) at=250n
meas tran pd_a find v(pd3) at=299n
meas tran pd_b find v(pd3) at=350n
meas tran pd_c find v(pd3) at=399n
meas tran pd_d find v(pd3) at=450n
let cinn = 1f / (inn_d - inn_c)
let cpd = 1f / (pd_d - pd_c)
let q2 = (inn_b - inn_a) * cinn * 1e15
let q1 = (pd_b - pd_a) * cpd * 1e15
let cinn_ff = cinn * 1e15
let cpd_ff = cpd * 1e15
echo "qinj_rst2_fc = $&q2"
echo "qinj_rst1_fc = $&q1"
echo "cinn_ff = $&cinn_ff"
echo "cpd_ff = $&cpd_ff"

* a side counts as off below 10 % of its own on current
let ivr = abs(i(vr4))
let ivo = abs(i(vo4))
meas tran ivr_on find ivr at=99n
meas tran ivo_on find ivo at=199n
let ivr_off = 0.1 * ivr_on
let ivo_off = 0.1 * ivo_on
set vr_off = "$&ivr_off"
set vo_off = "$&ivo_off"
meas tran t_vr_off when ivr=$vr_off fall=1 from=90n
meas tran t_vo_on when ivo=$vo_off rise=1 from=90n
meas tran t_vo_off when ivo=$vo_off fall=1 from=190n
meas tran t_vr_on when ivr=$vr_off rise=1 from=190n
let gap_fall = (t_vo_on - t_vr_off) * 1e9
let gap_rise = (t_vr_on - t_vo_off) * 1e9
let bbm = min(gap_fall, gap_rise)
echo "bbm_fall_ns = $&gap_fall"
echo "bbm_rise_ns = $&gap_rise"
echo "bbm_ns = $&bbm"
rusage time
.endc
.end
