ladder: taps, ladder current, mux on-resistance, precharge settling of the largest capacitor

vdd vdd 0 {vdd}
vrc vrc0 0 0.4
rrc vrc0 vrefc 20
vtp vtp0 0 1.4
rtp vtp0 vtop 20

* select lines as from logic on vdd, through 200 ohm
vs1 s1 0 {vdd}
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}
rs1 s1 sel1 200
rs2 s2 sel2 200
rs3 s3 sel3 200
rs4 s4 sel4 200
rb1 b1 sel1_b 200
rb2 b2 sel2_b 200
rb3 b3 sel3_b 200
rb4 b4 sel4_b 200

x1 vdd 0 vrefc vtop t1 t2 t3 t4 ref sel1 sel2 sel3 sel4 sel1_b sel2_b sel3_b sel4_b ladder

* test current into ref for the switch on-resistance
itest 0 ref dc 0
* comparator input
cref ref 0 10f

* precharge of the 10.8 pF capacitor: from a 0.4 V copy through a bench switch, then to t4
* through a representative lvt transmission gate (bank C4 size, r_on * c <= 5 ns)
vpc vpc0 0 0.4
vgp gp 0 pwl(0 0 1n 0 1.5n {vdd} 10n {vdd} 10.5n 0)
vgpb gpb 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 10n 0 10.5n {vdd})
vga ga 0 pwl(0 0 12n 0 12.5n {vdd})
vgab gab 0 pwl(0 {vdd} 12n {vdd} 12.5n 0)
rgp gp gp1 200
rgpb gpb gpb1 200
rga ga ga1 200
rgab gab gab1 200
xsp1 vpc0 gp1 cx 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xsp2 vpc0 gpb1 cx vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
xsa1 t4 ga1 cx 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6
xsa2 t4 gab1 cx vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.9 as=13.9 pd=96.6 ps=96.6
c4 cx 0 10.8p

.control
set num_threads=1
* taps and ladder current, t1 selected, switches and precharge path off
op
let vv = v(vdd)
set vvs = "$&vv"
let t1v = v(t1)
let t2v = v(t2)
let t3v = v(t3)
let t4v = v(t4)
let iua = -i(vtp) * 1e6
echo "t1_v = $&t1v"
echo "t2_v = $&t2v"
echo "t3_v = $&t3v"
echo "t4_v = $&t4v"
echo "ladder_ua = $&iua"
* thevenin at t2 and t3 (2 units against 3)
let rth = (v(vtop) - v(vrefc)) / (-i(vtp)) * 6 / 25 / 1000
echo "tap_rth_kohm = $&rth"
let step_mv = (t4v - t1v) / 3 * 1000
echo "tap_step_mv = $&step_mv"
* on-resistance of each tap's gate, at the tap's own pass voltage
set ronmax = 0
foreach k 1 2 3 4
  foreach j 1 2 3 4
    alter vs$j dc = 0
    alter vb$j dc = $vvs
  end
  alter vs$k dc = $vvs
  alter vb$k dc = 0
  alter itest dc = 0
  op
  let d = v(ref) - v(t$k)
  set d0 = "$&d"
  alter itest dc = 2e-6
  op
  let d = v(ref) - v(t$k)
  let ron = (d - $d0) / 2e-6
  echo "ron_t$k = $&ron"
  if ron > $ronmax
    set ronmax = "$&ron"
  end
end
echo "ron_mux_ohm = $ronmax"
alter itest dc = 0
* precharge: t4 selected, capacitor at 0.4 V joins t4 at 12 ns
tran 0.1n 1200n
meas tran v4fin find v(t4) at=11n
meas tran v4min min v(t4) from=12n to=200n
let lim = v4fin - 1e-3
meas tran tset when v(cx)=lim rise=last
let tset_ns = (tset - 12.25e-9) * 1e9
let dip_mv = (v4fin - v4min) * 1000
echo "t4_dip_mv = $&dip_mv"
echo "precharge_settle_ns = $&tset_ns"
let lim63 = 0.4 + 0.632 * (v4fin - 0.4)
meas tran t63 when v(cx)=lim63 rise=1
let tau_ns = (t63 - 12.25e-9) * 1e9
echo "precharge_tau_ns = $&tau_ns"
rusage time
.endc
.end
