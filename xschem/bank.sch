v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=cr}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vrefc}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=t2}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=t3}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=t4}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=pre1}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=pre2}
C {devices/ipin.sym} -400 80 0 0 {name=p13 lab=pre3}
C {devices/ipin.sym} -400 120 0 0 {name=p14 lab=pre4}
C {devices/ipin.sym} -400 160 0 0 {name=p15 lab=pre1_b}
C {devices/ipin.sym} -400 200 0 0 {name=p16 lab=pre2_b}
C {devices/ipin.sym} -400 240 0 0 {name=p17 lab=pre3_b}
C {devices/ipin.sym} -400 280 0 0 {name=p18 lab=pre4_b}
C {devices/ipin.sym} -400 320 0 0 {name=p19 lab=act1}
C {devices/ipin.sym} -400 360 0 0 {name=p20 lab=act2}
C {devices/ipin.sym} -400 400 0 0 {name=p21 lab=act3}
C {devices/ipin.sym} -400 440 0 0 {name=p22 lab=act4}
C {devices/ipin.sym} -400 480 0 0 {name=p23 lab=act1_b}
C {devices/ipin.sym} -400 520 0 0 {name=p24 lab=act2_b}
C {devices/ipin.sym} -400 560 0 0 {name=p25 lab=act3_b}
C {devices/ipin.sym} -400 600 0 0 {name=p26 lab=act4_b}
T {cint: one unit, top plate on pd} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -480 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l1 lab=pd}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l2 lab=cr}
T {c1: 2 units, tg fingers scale with c1} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=top1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=pd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=act1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l6 lab=vss}
T {pd and vrefc sides pass 0.4 V: the nmos conducts} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=top1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l8 lab=pd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l9 lab=act1_b}
C {devices/lab_pin.sym} 20 160 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=top1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l12 lab=vrefc}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=pre1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 160 0 0 {name=M4
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=top1}
C {devices/lab_pin.sym} 320 190 0 1 {name=l16 lab=vrefc}
C {devices/lab_pin.sym} 280 160 0 0 {name=l17 lab=pre1_b}
C {devices/lab_pin.sym} 320 160 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M5
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 lab=bot1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l20 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=act1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l22 lab=vss}
T {ron c < 5 ns at 0.6..1.45 V, ss -40 C} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 160 0 0 {name=M6
L=0.35
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l23 lab=bot1}
C {devices/lab_pin.sym} 620 190 0 1 {name=l24 lab=out}
C {devices/lab_pin.sym} 580 160 0 0 {name=l25 lab=act1_b}
C {devices/lab_pin.sym} 620 160 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M7
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 lab=bot1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l28 lab=t1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l29 lab=pre1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 160 0 0 {name=M8
L=0.35
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l31 lab=bot1}
C {devices/lab_pin.sym} 920 190 0 1 {name=l32 lab=t1}
C {devices/lab_pin.sym} 880 160 0 0 {name=l33 lab=pre1_b}
C {devices/lab_pin.sym} 920 160 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l35 lab=top1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l36 lab=bot1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=C3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l37 lab=top1}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l38 lab=bot1}
T {c2: 6 units, tg fingers scale with c2} 0 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M9
L=0.15
W=1.26
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 lab=top2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l40 lab=pd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 lab=act2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 760 0 0 {name=M10
L=0.35
W=1.26
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l43 lab=top2}
C {devices/lab_pin.sym} 20 790 0 1 {name=l44 lab=pd}
C {devices/lab_pin.sym} -20 760 0 0 {name=l45 lab=act2_b}
C {devices/lab_pin.sym} 20 760 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M11
L=0.15
W=1.26
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l47 lab=top2}
C {devices/lab_pin.sym} 320 630 0 1 {name=l48 lab=vrefc}
C {devices/lab_pin.sym} 280 600 0 0 {name=l49 lab=pre2}
C {devices/lab_pin.sym} 320 600 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 760 0 0 {name=M12
L=0.35
W=1.26
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 1 {name=l51 lab=top2}
C {devices/lab_pin.sym} 320 790 0 1 {name=l52 lab=vrefc}
C {devices/lab_pin.sym} 280 760 0 0 {name=l53 lab=pre2_b}
C {devices/lab_pin.sym} 320 760 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=M13
L=0.15
W=3.0
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l55 lab=bot2}
C {devices/lab_pin.sym} 620 630 0 1 {name=l56 lab=out}
C {devices/lab_pin.sym} 580 600 0 0 {name=l57 lab=act2}
C {devices/lab_pin.sym} 620 600 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 760 0 0 {name=M14
L=0.35
W=15.0
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l59 lab=bot2}
C {devices/lab_pin.sym} 620 790 0 1 {name=l60 lab=out}
C {devices/lab_pin.sym} 580 760 0 0 {name=l61 lab=act2_b}
C {devices/lab_pin.sym} 620 760 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=M15
L=0.15
W=3.0
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l63 lab=bot2}
C {devices/lab_pin.sym} 920 630 0 1 {name=l64 lab=t2}
C {devices/lab_pin.sym} 880 600 0 0 {name=l65 lab=pre2}
C {devices/lab_pin.sym} 920 600 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 760 0 0 {name=M16
L=0.35
W=15.0
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l67 lab=bot2}
C {devices/lab_pin.sym} 920 790 0 1 {name=l68 lab=t2}
C {devices/lab_pin.sym} 880 760 0 0 {name=l69 lab=pre2_b}
C {devices/lab_pin.sym} 920 760 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l71 lab=top2}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l72 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 600 0 0 {name=C5 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l73 lab=top2}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l74 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 600 0 0 {name=C6 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l75 lab=top2}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l76 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 600 0 0 {name=C7 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 570 0 1 {name=l77 lab=top2}
C {devices/lab_pin.sym} 1540 630 0 1 {name=l78 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 600 0 0 {name=C8 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l79 lab=top2}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l80 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=C9 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l81 lab=top2}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l82 lab=bot2}
T {c3: 18 units, tg fingers scale with c3} 0 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M17
L=0.15
W=3.78
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l83 lab=top3}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l84 lab=pd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l85 lab=act3}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1360 0 0 {name=M18
L=0.35
W=3.78
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l87 lab=top3}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l88 lab=pd}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l89 lab=act3_b}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=M19
L=0.15
W=3.78
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l91 lab=top3}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l92 lab=vrefc}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l93 lab=pre3}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1360 0 0 {name=M20
L=0.35
W=3.78
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l95 lab=top3}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l96 lab=vrefc}
C {devices/lab_pin.sym} 280 1360 0 0 {name=l97 lab=pre3_b}
C {devices/lab_pin.sym} 320 1360 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M21
L=0.15
W=9.0
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l99 lab=bot3}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l100 lab=out}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l101 lab=act3}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1360 0 0 {name=M22
L=0.35
W=45.0
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l103 lab=bot3}
C {devices/lab_pin.sym} 620 1390 0 1 {name=l104 lab=out}
C {devices/lab_pin.sym} 580 1360 0 0 {name=l105 lab=act3_b}
C {devices/lab_pin.sym} 620 1360 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=M23
L=0.15
W=9.0
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l107 lab=bot3}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l108 lab=t3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l109 lab=pre3}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1360 0 0 {name=M24
L=0.35
W=45.0
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l111 lab=bot3}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l112 lab=t3}
C {devices/lab_pin.sym} 880 1360 0 0 {name=l113 lab=pre3_b}
C {devices/lab_pin.sym} 920 1360 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1200 0 0 {name=C10 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l115 lab=top3}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l116 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1200 0 0 {name=C11 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l117 lab=top3}
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l118 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1200 0 0 {name=C12 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l119 lab=top3}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l120 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1200 0 0 {name=C13 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1170 0 1 {name=l121 lab=top3}
C {devices/lab_pin.sym} 1540 1230 0 1 {name=l122 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 1200 0 0 {name=C14 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l123 lab=top3}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l124 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1200 0 0 {name=C15 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l125 lab=top3}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l126 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1200 0 0 {name=C16 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l127 lab=top3}
C {devices/lab_pin.sym} 1780 1230 0 1 {name=l128 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 1200 0 0 {name=C17 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1170 0 1 {name=l129 lab=top3}
C {devices/lab_pin.sym} 1860 1230 0 1 {name=l130 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 1200 0 0 {name=C18 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l131 lab=top3}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l132 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1200 0 0 {name=C19 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l133 lab=top3}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l134 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=C20 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l135 lab=top3}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l136 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1200 0 0 {name=C21 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1170 0 1 {name=l137 lab=top3}
C {devices/lab_pin.sym} 2180 1230 0 1 {name=l138 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 1200 0 0 {name=C22 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l139 lab=top3}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l140 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1200 0 0 {name=C23 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1170 0 1 {name=l141 lab=top3}
C {devices/lab_pin.sym} 2340 1230 0 1 {name=l142 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 1200 0 0 {name=C24 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l143 lab=top3}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l144 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=C25 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1170 0 1 {name=l145 lab=top3}
C {devices/lab_pin.sym} 2500 1230 0 1 {name=l146 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1200 0 0 {name=C26 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1170 0 1 {name=l147 lab=top3}
C {devices/lab_pin.sym} 2580 1230 0 1 {name=l148 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 1200 0 0 {name=C27 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1170 0 1 {name=l149 lab=top3}
C {devices/lab_pin.sym} 2660 1230 0 1 {name=l150 lab=bot3}
T {c4: 54 units, tg fingers scale with c4} 0 1720 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M25
L=0.15
W=11.34
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l151 lab=top4}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l152 lab=pd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l153 lab=act4}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1960 0 0 {name=M26
L=0.35
W=11.34
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l155 lab=top4}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l156 lab=pd}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l157 lab=act4_b}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1800 0 0 {name=M27
L=0.15
W=11.34
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l159 lab=top4}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l160 lab=vrefc}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l161 lab=pre4}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1960 0 0 {name=M28
L=0.35
W=11.34
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l163 lab=top4}
C {devices/lab_pin.sym} 320 1990 0 1 {name=l164 lab=vrefc}
C {devices/lab_pin.sym} 280 1960 0 0 {name=l165 lab=pre4_b}
C {devices/lab_pin.sym} 320 1960 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=M29
L=0.15
W=27.0
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l167 lab=bot4}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l168 lab=out}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l169 lab=act4}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1960 0 0 {name=M30
L=0.35
W=135.0
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l171 lab=bot4}
C {devices/lab_pin.sym} 620 1990 0 1 {name=l172 lab=out}
C {devices/lab_pin.sym} 580 1960 0 0 {name=l173 lab=act4_b}
C {devices/lab_pin.sym} 620 1960 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1800 0 0 {name=M31
L=0.15
W=27.0
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=l175 lab=bot4}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l176 lab=t4}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l177 lab=pre4}
C {devices/lab_pin.sym} 920 1800 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1960 0 0 {name=M32
L=0.35
W=135.0
nf=27
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l179 lab=bot4}
C {devices/lab_pin.sym} 920 1990 0 1 {name=l180 lab=t4}
C {devices/lab_pin.sym} 880 1960 0 0 {name=l181 lab=pre4_b}
C {devices/lab_pin.sym} 920 1960 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1800 0 0 {name=C28 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l183 lab=top4}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l184 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1800 0 0 {name=C29 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1770 0 1 {name=l185 lab=top4}
C {devices/lab_pin.sym} 1380 1830 0 1 {name=l186 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1800 0 0 {name=C30 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1770 0 1 {name=l187 lab=top4}
C {devices/lab_pin.sym} 1460 1830 0 1 {name=l188 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1800 0 0 {name=C31 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1770 0 1 {name=l189 lab=top4}
C {devices/lab_pin.sym} 1540 1830 0 1 {name=l190 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 1800 0 0 {name=C32 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l191 lab=top4}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l192 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1800 0 0 {name=C33 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l193 lab=top4}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l194 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1800 0 0 {name=C34 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1770 0 1 {name=l195 lab=top4}
C {devices/lab_pin.sym} 1780 1830 0 1 {name=l196 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 1800 0 0 {name=C35 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1770 0 1 {name=l197 lab=top4}
C {devices/lab_pin.sym} 1860 1830 0 1 {name=l198 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 1800 0 0 {name=C36 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l199 lab=top4}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l200 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1800 0 0 {name=C37 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l201 lab=top4}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l202 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1800 0 0 {name=C38 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l203 lab=top4}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l204 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1800 0 0 {name=C39 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1770 0 1 {name=l205 lab=top4}
C {devices/lab_pin.sym} 2180 1830 0 1 {name=l206 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 1800 0 0 {name=C40 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1770 0 1 {name=l207 lab=top4}
C {devices/lab_pin.sym} 2260 1830 0 1 {name=l208 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1800 0 0 {name=C41 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1770 0 1 {name=l209 lab=top4}
C {devices/lab_pin.sym} 2340 1830 0 1 {name=l210 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 1800 0 0 {name=C42 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l211 lab=top4}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l212 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1800 0 0 {name=C43 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1770 0 1 {name=l213 lab=top4}
C {devices/lab_pin.sym} 2500 1830 0 1 {name=l214 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1800 0 0 {name=C44 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1770 0 1 {name=l215 lab=top4}
C {devices/lab_pin.sym} 2580 1830 0 1 {name=l216 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 1800 0 0 {name=C45 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1770 0 1 {name=l217 lab=top4}
C {devices/lab_pin.sym} 2660 1830 0 1 {name=l218 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1920 0 0 {name=C46 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1890 0 1 {name=l219 lab=top4}
C {devices/lab_pin.sym} 1300 1950 0 1 {name=l220 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1920 0 0 {name=C47 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1890 0 1 {name=l221 lab=top4}
C {devices/lab_pin.sym} 1380 1950 0 1 {name=l222 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1920 0 0 {name=C48 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1890 0 1 {name=l223 lab=top4}
C {devices/lab_pin.sym} 1460 1950 0 1 {name=l224 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1920 0 0 {name=C49 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1890 0 1 {name=l225 lab=top4}
C {devices/lab_pin.sym} 1540 1950 0 1 {name=l226 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 1920 0 0 {name=C50 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1890 0 1 {name=l227 lab=top4}
C {devices/lab_pin.sym} 1620 1950 0 1 {name=l228 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1920 0 0 {name=C51 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l229 lab=top4}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l230 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1920 0 0 {name=C52 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1890 0 1 {name=l231 lab=top4}
C {devices/lab_pin.sym} 1780 1950 0 1 {name=l232 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 1920 0 0 {name=C53 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1890 0 1 {name=l233 lab=top4}
C {devices/lab_pin.sym} 1860 1950 0 1 {name=l234 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 1920 0 0 {name=C54 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1890 0 1 {name=l235 lab=top4}
C {devices/lab_pin.sym} 1940 1950 0 1 {name=l236 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1920 0 0 {name=C55 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1890 0 1 {name=l237 lab=top4}
C {devices/lab_pin.sym} 2020 1950 0 1 {name=l238 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1920 0 0 {name=C56 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1890 0 1 {name=l239 lab=top4}
C {devices/lab_pin.sym} 2100 1950 0 1 {name=l240 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1920 0 0 {name=C57 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1890 0 1 {name=l241 lab=top4}
C {devices/lab_pin.sym} 2180 1950 0 1 {name=l242 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 1920 0 0 {name=C58 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1890 0 1 {name=l243 lab=top4}
C {devices/lab_pin.sym} 2260 1950 0 1 {name=l244 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1920 0 0 {name=C59 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1890 0 1 {name=l245 lab=top4}
C {devices/lab_pin.sym} 2340 1950 0 1 {name=l246 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 1920 0 0 {name=C60 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1890 0 1 {name=l247 lab=top4}
C {devices/lab_pin.sym} 2420 1950 0 1 {name=l248 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1920 0 0 {name=C61 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1890 0 1 {name=l249 lab=top4}
C {devices/lab_pin.sym} 2500 1950 0 1 {name=l250 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1920 0 0 {name=C62 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1890 0 1 {name=l251 lab=top4}
C {devices/lab_pin.sym} 2580 1950 0 1 {name=l252 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 1920 0 0 {name=C63 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1890 0 1 {name=l253 lab=top4}
C {devices/lab_pin.sym} 2660 1950 0 1 {name=l254 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2040 0 0 {name=C64 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2010 0 1 {name=l255 lab=top4}
C {devices/lab_pin.sym} 1300 2070 0 1 {name=l256 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 2040 0 0 {name=C65 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2010 0 1 {name=l257 lab=top4}
C {devices/lab_pin.sym} 1380 2070 0 1 {name=l258 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 2040 0 0 {name=C66 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2010 0 1 {name=l259 lab=top4}
C {devices/lab_pin.sym} 1460 2070 0 1 {name=l260 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 2040 0 0 {name=C67 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 2010 0 1 {name=l261 lab=top4}
C {devices/lab_pin.sym} 1540 2070 0 1 {name=l262 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 2040 0 0 {name=C68 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2010 0 1 {name=l263 lab=top4}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l264 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2040 0 0 {name=C69 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2010 0 1 {name=l265 lab=top4}
C {devices/lab_pin.sym} 1700 2070 0 1 {name=l266 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 2040 0 0 {name=C70 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2010 0 1 {name=l267 lab=top4}
C {devices/lab_pin.sym} 1780 2070 0 1 {name=l268 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 2040 0 0 {name=C71 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2010 0 1 {name=l269 lab=top4}
C {devices/lab_pin.sym} 1860 2070 0 1 {name=l270 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 2040 0 0 {name=C72 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 2010 0 1 {name=l271 lab=top4}
C {devices/lab_pin.sym} 1940 2070 0 1 {name=l272 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 2040 0 0 {name=C73 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2010 0 1 {name=l273 lab=top4}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l274 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2040 0 0 {name=C74 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2010 0 1 {name=l275 lab=top4}
C {devices/lab_pin.sym} 2100 2070 0 1 {name=l276 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 2040 0 0 {name=C75 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 2010 0 1 {name=l277 lab=top4}
C {devices/lab_pin.sym} 2180 2070 0 1 {name=l278 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 2040 0 0 {name=C76 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2010 0 1 {name=l279 lab=top4}
C {devices/lab_pin.sym} 2260 2070 0 1 {name=l280 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 2040 0 0 {name=C77 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 2010 0 1 {name=l281 lab=top4}
C {devices/lab_pin.sym} 2340 2070 0 1 {name=l282 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 2040 0 0 {name=C78 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2010 0 1 {name=l283 lab=top4}
C {devices/lab_pin.sym} 2420 2070 0 1 {name=l284 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2040 0 0 {name=C79 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 2010 0 1 {name=l285 lab=top4}
C {devices/lab_pin.sym} 2500 2070 0 1 {name=l286 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 2040 0 0 {name=C80 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 2010 0 1 {name=l287 lab=top4}
C {devices/lab_pin.sym} 2580 2070 0 1 {name=l288 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 2040 0 0 {name=C81 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2660 2010 0 1 {name=l289 lab=top4}
C {devices/lab_pin.sym} 2660 2070 0 1 {name=l290 lab=bot4}
