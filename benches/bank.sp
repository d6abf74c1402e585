bank: unit and total capacitance, switch resistance, c1 arrival, control-line load
.param vr=0.4
vdd vdd 0 {vdd}
vrefc vrefc 0 {vr}
vhi hi 0 {vdd}
vtap1 tap1 0 0.6
vtap2 tap2 0 0.8
vtap3 tap3 0 1.0
vtap4 tap4 0 1.2

* unit: cint alone, cr driven, pd held
vpd1 pd1 0 {vr}
vcr1 cr1 0 dc 0.8 ac 1
x1 vdd 0 pd1 cr1 tap4 vrefc tap1 tap2 tap3 tap4 hi hi hi hi 0 0 0 0 0 0 0 0 hi hi hi hi bank

* total: every capacitor active, cr on out
vpd2 pd2 0 {vr}
vo2 out2 0 dc 0.8 ac 1
x2 vdd 0 pd2 out2 out2 vrefc tap1 tap2 tap3 tap4 0 0 0 0 hi hi hi hi hi hi hi hi 0 0 0 0 bank

* switch resistance: c_k with both phases on, 1 uA through each plate's pair
vt vt 0 0.8
io1 0 out_r1 1u
ip1 0 pd_r1 1u
x3 vdd 0 pd_r1 out_r1 out_r1 vrefc vt tap2 tap3 tap4 hi 0 0 0 0 hi hi hi hi 0 0 0 0 hi hi hi bank
io2 0 out_r2 1u
ip2 0 pd_r2 1u
x4 vdd 0 pd_r2 out_r2 out_r2 vrefc tap1 vt tap3 tap4 0 hi 0 0 hi 0 hi hi 0 hi 0 0 hi 0 hi hi bank
io3 0 out_r3 1u
ip3 0 pd_r3 1u
x5 vdd 0 pd_r3 out_r3 out_r3 vrefc tap1 tap2 vt tap4 0 0 hi 0 hi hi 0 hi 0 0 hi 0 hi hi 0 hi bank
io4 0 out_r4 1u
ip4 0 pd_r4 1u
x6 vdd 0 pd_r4 out_r4 out_r4 vrefc tap1 tap2 tap3 vt 0 0 0 hi hi hi hi 0 0 0 0 hi hi hi hi 0 bank

* c1 arrives at out = t1 (x7) and at out = t1 + 20 mV (x8); pd held at vref
vpd7 pd7 0 {vr}
vo7 out7a 0 0.6
ro7 out7a out7 100
vt7 t7a 0 0.6
rt7 t7a t7 6k
x7 vdd 0 pd7 out7 out7 vrefc t7 tap2 tap3 tap4 p1_7 hi hi hi p1b_7 0 0 0 a1_7 0 0 0 a1b_7 hi hi hi bank
vp1_7 gp1_7 0 pulse({vdd} 0 500n 0.5n 0.5n 1u 2u)
rp1_7 gp1_7 p1_7 200
vp1b_7 gp1b_7 0 pulse(0 {vdd} 500n 0.5n 0.5n 1u 2u)
rp1b_7 gp1b_7 p1b_7 200
va1_7 ga1_7 0 pulse(0 {vdd} 501n 0.5n 0.5n 1u 2u)
ra1_7 ga1_7 a1_7 200
va1b_7 ga1b_7 0 pulse({vdd} 0 501n 0.5n 0.5n 1u 2u)
ra1b_7 ga1b_7 a1b_7 200
vpd8 pd8 0 {vr}
vo8 out8a 0 0.62
ro8 out8a out8 100
vt8 t8a 0 0.6
rt8 t8a t8 6k
x8 vdd 0 pd8 out8 out8 vrefc t8 tap2 tap3 tap4 p1_8 hi hi hi p1b_8 0 0 0 a1_8 0 0 0 a1b_8 hi hi hi bank
vp1_8 gp1_8 0 pulse({vdd} 0 500n 0.5n 0.5n 1u 2u)
rp1_8 gp1_8 p1_8 200
vp1b_8 gp1b_8 0 pulse(0 {vdd} 500n 0.5n 0.5n 1u 2u)
rp1b_8 gp1b_8 p1b_8 200
va1_8 ga1_8 0 pulse(0 {vdd} 501n 0.5n 0.5n 1u 2u)
ra1_8 ga1_8 a1_8 200
va1b_8 ga1b_8 0 pulse({vdd} 0 501n 0.5n 0.5n 1u 2u)
ra1b_8 ga1b_8 a1b_8 200

* control-line load: pre falls at 100 ns, act rises at 102 ns, act falls at 298.5 ns, pre rises at 300.5 ns
vdd9 vdd9 0 {vdd}
vo9 out9 0 1.0
vpre1 gpre1 0 pulse({vdd} 0 100n 0.5n 0.5n 200n 2u)
rpre1 gpre1 pre1 200
vpre2 gpre2 0 pulse({vdd} 0 100n 0.5n 0.5n 200n 2u)
rpre2 gpre2 pre2 200
vpre3 gpre3 0 pulse({vdd} 0 100n 0.5n 0.5n 200n 2u)
rpre3 gpre3 pre3 200
vpre4 gpre4 0 pulse({vdd} 0 100n 0.5n 0.5n 200n 2u)
rpre4 gpre4 pre4 200
vpreb1 gpreb1 0 pulse(0 {vdd} 100n 0.5n 0.5n 200n 2u)
rpreb1 gpreb1 preb1 200
vpreb2 gpreb2 0 pulse(0 {vdd} 100n 0.5n 0.5n 200n 2u)
rpreb2 gpreb2 preb2 200
vpreb3 gpreb3 0 pulse(0 {vdd} 100n 0.5n 0.5n 200n 2u)
rpreb3 gpreb3 preb3 200
vpreb4 gpreb4 0 pulse(0 {vdd} 100n 0.5n 0.5n 200n 2u)
rpreb4 gpreb4 preb4 200
vact1 gact1 0 pulse(0 {vdd} 102n 0.5n 0.5n 196n 2u)
ract1 gact1 act1 200
vact2 gact2 0 pulse(0 {vdd} 102n 0.5n 0.5n 196n 2u)
ract2 gact2 act2 200
vact3 gact3 0 pulse(0 {vdd} 102n 0.5n 0.5n 196n 2u)
ract3 gact3 act3 200
vact4 gact4 0 pulse(0 {vdd} 102n 0.5n 0.5n 196n 2u)
ract4 gact4 act4 200
vactb1 gactb1 0 pulse({vdd} 0 102n 0.5n 0.5n 196n 2u)
ractb1 gactb1 actb1 200
vactb2 gactb2 0 pulse({vdd} 0 102n 0.5n 0.5n 196n 2u)
ractb2 gactb2 actb2 200
vactb3 gactb3 0 pulse({vdd} 0 102n 0.5n 0.5n 196n 2u)
ractb3 gactb3 actb3 200
vactb4 gactb4 0 pulse({vdd} 0 102n 0.5n 0.5n 196n 2u)
ractb4 gactb4 actb4 200
x9 vdd9 0 vrefc out9 out9 vrefc tap1 tap2 tap3 tap4 pre1 pre2 pre3 pre4 preb1 preb2 preb3 preb4 act1 act2 act3 act4 actb1 actb2 actb3 actb4 bank

* 20 ps steps while the gates move; the corners of these sources are breakpoints, so the step
* grows between the edges
vfine_a fine_a 0 pulse(0 1 99.8n 20p 20p 20p 80p 60)
rfine_a fine_a 0 1meg
vfine_b fine_b 0 pulse(0 1 298.3n 20p 20p 20p 80p 60)
rfine_b fine_b 0 1meg
vfine_c fine_c 0 pulse(0 1 499.8n 20p 20p 20p 80p 60)
rfine_c fine_c 0 1meg

.control
set num_threads=1
save i(vpd1) i(vpd2)
ac lin 1 1meg 1meg
let cu = abs(imag(i(vpd1))) / (2 * pi * 1meg)
let ct = abs(imag(i(vpd2))) / (2 * pi * 1meg)
let cunit_ff = cu * 1e15
let ctot_pf = ct * 1e12
let cratio = ct / cu
echo "cunit_ff = $&cunit_ff"
echo "ctot_pf = $&ctot_pf"
echo "ctot_units = $&cratio"

* out and tap sides over 0.4..1.45 V; pd and vrefc sides pass vref
save v(vt) v(vrefc) v(out_r1) v(out_r2) v(out_r3) v(out_r4) v(pd_r1) v(pd_r2) v(pd_r3) v(pd_r4)
save v(x3.bot1) v(x3.top1) v(x4.bot2) v(x4.top2) v(x5.bot3) v(x5.top3) v(x6.bot4) v(x6.top4)
dc vt 0.4 1.45 0.01
let ro = (v(out_r1) - v(x3.bot1)) / 1u
let rt = (v(x3.bot1) - v(vt)) / 1u
let rp = (v(pd_r1) - v(x3.top1)) / 1u
let rv = (v(x3.top1) - v(vrefc)) / 1u
let ron_out1 = vecmax(ro)
let ron_tap1 = vecmax(rt)
let ron_pd1 = rp[0]
let ron_vrefc1 = rv[0]
let ron1 = max(max(ron_out1, ron_tap1), max(ron_pd1, ron_vrefc1))
let ronc1 = ron1 * 2 * ac1.cu * 1e9
echo "ron_out1_ohm = $&ron_out1"
echo "ron_tap1_ohm = $&ron_tap1"
echo "ron_pd1_ohm = $&ron_pd1"
echo "ron_vrefc1_ohm = $&ron_vrefc1"
echo "ron1_ohm = $&ron1"
echo "ron_c1_ns = $&ronc1"
let ro = (v(out_r2) - v(x4.bot2)) / 1u
let rt = (v(x4.bot2) - v(vt)) / 1u
let rp = (v(pd_r2) - v(x4.top2)) / 1u
let rv = (v(x4.top2) - v(vrefc)) / 1u
let ron_out2 = vecmax(ro)
let ron_tap2 = vecmax(rt)
let ron_pd2 = rp[0]
let ron_vrefc2 = rv[0]
let ron2 = max(max(ron_out2, ron_tap2), max(ron_pd2, ron_vrefc2))
let ronc2 = ron2 * 6 * ac1.cu * 1e9
echo "ron_out2_ohm = $&ron_out2"
echo "ron_tap2_ohm = $&ron_tap2"
echo "ron_pd2_ohm = $&ron_pd2"
echo "ron_vrefc2_ohm = $&ron_vrefc2"
echo "ron2_ohm = $&ron2"
echo "ron_c2_ns = $&ronc2"
let ro = (v(out_r3) - v(x5.bot3)) / 1u
let rt = (v(x5.bot3) - v(vt)) / 1u
let rp = (v(pd_r3) - v(x5.top3)) / 1u
let rv = (v(x5.top3) - v(vrefc)) / 1u
let ron_out3 = vecmax(ro)
let ron_tap3 = vecmax(rt)
let ron_pd3 = rp[0]
let ron_vrefc3 = rv[0]
let ron3 = max(max(ron_out3, ron_tap3), max(ron_pd3, ron_vrefc3))
let ronc3 = ron3 * 18 * ac1.cu * 1e9
echo "ron_out3_ohm = $&ron_out3"
echo "ron_tap3_ohm = $&ron_tap3"
echo "ron_pd3_ohm = $&ron_pd3"
echo "ron_vrefc3_ohm = $&ron_vrefc3"
echo "ron3_ohm = $&ron3"
echo "ron_c3_ns = $&ronc3"
let ro = (v(out_r4) - v(x6.bot4)) / 1u
let rt = (v(x6.bot4) - v(vt)) / 1u
let rp = (v(pd_r4) - v(x6.top4)) / 1u
let rv = (v(x6.top4) - v(vrefc)) / 1u
let ron_out4 = vecmax(ro)
let ron_tap4 = vecmax(rt)
let ron_pd4 = rp[0]
let ron_vrefc4 = rv[0]
let ron4 = max(max(ron_out4, ron_tap4), max(ron_pd4, ron_vrefc4))
let ronc4 = ron4 * 54 * ac1.cu * 1e9
echo "ron_out4_ohm = $&ron_out4"
echo "ron_tap4_ohm = $&ron_tap4"
echo "ron_pd4_ohm = $&ron_pd4"
echo "ron_vrefc4_ohm = $&ron_vrefc4"
echo "ron4_ohm = $&ron4"
echo "ron_c4_ns = $&ronc4"
let ron_ohm = max(max(ron1, ron2), max(ron3, ron4))
let ron_c_ns = max(max(ronc1, ronc2), max(ronc3, ronc4))
echo "ron_ohm = $&ron_ohm"
echo "ron_c_ns = $&ron_c_ns"

save v(vdd) i(vpd7) i(vpd8) i(vdd9) i(vpre1) i(vpre2) i(vpre3) i(vpre4) i(vpreb1) i(vpreb2) i(vpreb3) i(vpreb4) i(vact1) i(vact2) i(vact3) i(vact4) i(vactb1) i(vactb2) i(vactb3) i(vactb4)
* 0.5 ns at most: the charges are integrated over the decays after each edge
tran 20p 560n 0 0.5n
meas tran vddv find v(vdd) at=50n
meas tran q7 integ i(vpd7) from=495n to=560n
meas tran q8 integ i(vpd8) from=495n to=560n
* out step of an ideal integrator: charge pushed onto pd over cint + c1
* (20 mV late gives -13.3 mV by the charge law)
let step_c1_mv = -q7 / (3 * ac1.cu) * 1e3
let step_c1_off20_mv = -q8 / (3 * ac1.cu) * 1e3
let qsw_c1_fc = q7 * 1e15
echo "qsw_c1_fc = $&qsw_c1_fc"
echo "step_c1_mv = $&step_c1_mv"
echo "step_c1_off20_mv = $&step_c1_off20_mv"
* charge over swing, the larger of the two edges
meas tran q_pre1 integ i(vpre1) from=99n to=101.9n
meas tran r_pre1 integ i(vpre1) from=299.9n to=320n
let c_pre1_ff = max(abs(q_pre1), abs(r_pre1)) / vddv * 1e15
meas tran q_pre2 integ i(vpre2) from=99n to=101.9n
meas tran r_pre2 integ i(vpre2) from=299.9n to=320n
let c_pre2_ff = max(abs(q_pre2), abs(r_pre2)) / vddv * 1e15
meas tran q_pre3 integ i(vpre3) from=99n to=101.9n
meas tran r_pre3 integ i(vpre3) from=299.9n to=320n
let c_pre3_ff = max(abs(q_pre3), abs(r_pre3)) / vddv * 1e15
meas tran q_pre4 integ i(vpre4) from=99n to=101.9n
meas tran r_pre4 integ i(vpre4) from=299.9n to=320n
let c_pre4_ff = max(abs(q_pre4), abs(r_pre4)) / vddv * 1e15
meas tran q_preb1 integ i(vpreb1) from=99n to=101.9n
meas tran r_preb1 integ i(vpreb1) from=299.9n to=320n
let c_preb1_ff = max(abs(q_preb1), abs(r_preb1)) / vddv * 1e15
meas tran q_preb2 integ i(vpreb2) from=99n to=101.9n
meas tran r_preb2 integ i(vpreb2) from=299.9n to=320n
let c_preb2_ff = max(abs(q_preb2), abs(r_preb2)) / vddv * 1e15
meas tran q_preb3 integ i(vpreb3) from=99n to=101.9n
meas tran r_preb3 integ i(vpreb3) from=299.9n to=320n
let c_preb3_ff = max(abs(q_preb3), abs(r_preb3)) / vddv * 1e15
meas tran q_preb4 integ i(vpreb4) from=99n to=101.9n
meas tran r_preb4 integ i(vpreb4) from=299.9n to=320n
let c_preb4_ff = max(abs(q_preb4), abs(r_preb4)) / vddv * 1e15
meas tran q_act1 integ i(vact1) from=101.9n to=120n
meas tran r_act1 integ i(vact1) from=297.9n to=299.9n
let c_act1_ff = max(abs(q_act1), abs(r_act1)) / vddv * 1e15
meas tran q_act2 integ i(vact2) from=101.9n to=120n
meas tran r_act2 integ i(vact2) from=297.9n to=299.9n
let c_act2_ff = max(abs(q_act2), abs(r_act2)) / vddv * 1e15
meas tran q_act3 integ i(vact3) from=101.9n to=120n
meas tran r_act3 integ i(vact3) from=297.9n to=299.9n
let c_act3_ff = max(abs(q_act3), abs(r_act3)) / vddv * 1e15
meas tran q_act4 integ i(vact4) from=101.9n to=120n
meas tran r_act4 integ i(vact4) from=297.9n to=299.9n
let c_act4_ff = max(abs(q_act4), abs(r_act4)) / vddv * 1e15
meas tran q_actb1 integ i(vactb1) from=101.9n to=120n
meas tran r_actb1 integ i(vactb1) from=297.9n to=299.9n
let c_actb1_ff = max(abs(q_actb1), abs(r_actb1)) / vddv * 1e15
meas tran q_actb2 integ i(vactb2) from=101.9n to=120n
meas tran r_actb2 integ i(vactb2) from=297.9n to=299.9n
let c_actb2_ff = max(abs(q_actb2), abs(r_actb2)) / vddv * 1e15
meas tran q_actb3 integ i(vactb3) from=101.9n to=120n
meas tran r_actb3 integ i(vactb3) from=297.9n to=299.9n
let c_actb3_ff = max(abs(q_actb3), abs(r_actb3)) / vddv * 1e15
meas tran q_actb4 integ i(vactb4) from=101.9n to=120n
meas tran r_actb4 integ i(vactb4) from=297.9n to=299.9n
let c_actb4_ff = max(abs(q_actb4), abs(r_actb4)) / vddv * 1e15
echo "cgate_pre1_ff = $&c_pre1_ff"
echo "cgate_pre2_ff = $&c_pre2_ff"
echo "cgate_pre3_ff = $&c_pre3_ff"
echo "cgate_pre4_ff = $&c_pre4_ff"
echo "cgate_preb1_ff = $&c_preb1_ff"
echo "cgate_preb2_ff = $&c_preb2_ff"
echo "cgate_preb3_ff = $&c_preb3_ff"
echo "cgate_preb4_ff = $&c_preb4_ff"
echo "cgate_act1_ff = $&c_act1_ff"
echo "cgate_act2_ff = $&c_act2_ff"
echo "cgate_act3_ff = $&c_act3_ff"
echo "cgate_act4_ff = $&c_act4_ff"
echo "cgate_actb1_ff = $&c_actb1_ff"
echo "cgate_actb2_ff = $&c_actb2_ff"
echo "cgate_actb3_ff = $&c_actb3_ff"
echo "cgate_actb4_ff = $&c_actb4_ff"
meas tran iq avg i(vdd9) from=50n to=95n
let iq_na = -iq * 1e9
echo "iq_na = $&iq_na"
rusage time
.endc
.end
