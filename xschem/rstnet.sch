v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=cr}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=rst1}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=rst2}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=rst3}
T {pd clamp} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -680 0 0 {name=M1
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l1 lab=pd}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l2 lab=vref}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l3 lab=rst1_g}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l4 lab=vss}
T {ron < 400 ohm at 0.4 V, ss -40..85 C} 70 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=M2
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l5 lab=pd}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l6 lab=pd}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l7 lab=rst1_gb}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l8 lab=vss}
T {half-size dummy: one finger of the clamp} 70 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l10 lab=rst1_b}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l11 lab=rst1}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -320 0 0 {name=M4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l13 lab=rst1_b}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -320 -320 0 0 {name=l15 lab=rst1}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l18 lab=rst1_g}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l19 lab=rst1_b}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l21 lab=rst1_g}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l23 lab=rst1_b}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l24 lab=vss}
T {sharp gate edge: the charge splits evenly, so the dummy cancels it} 70 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l26 lab=rst1_gb}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l27 lab=rst1_g}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M8
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l29 lab=rst1_gb}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l31 lab=rst1_g}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l32 lab=vss}
T {c0 0.6 pF: bottom plate on pd, which is always clamped or held} 400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -620 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -650 0 1 {name=l33 lab=inn}
C {devices/lab_pin.sym} 400 -590 0 1 {name=l34 lab=pd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -620 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l35 lab=inn}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l36 lab=pd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -620 0 0 {name=C3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l37 lab=inn}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l38 lab=pd}
T {offset store} 900 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -680 0 0 {name=M9
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 920 -710 0 1 {name=l39 lab=inn}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l40 lab=out}
C {devices/lab_pin.sym} 880 -680 0 0 {name=l41 lab=rst2}
C {devices/lab_pin.sym} 920 -680 0 1 {name=l42 lab=vss}
T {small: its charge on inn reaches out about x7} 970 -690 0 0 0.2 0.2 {}
T {no pfet: off at the 0.4 V of inn and out} 970 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -680 0 0 {name=M11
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
C {devices/lab_pin.sym} 1220 -710 0 1 {name=l47 lab=inn}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l48 lab=inn}
C {devices/lab_pin.sym} 1180 -680 0 0 {name=l49 lab=rst2_b}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l50 lab=vss}
T {half-size dummy on inn} 1270 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M13
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l56 lab=rst2_b}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l57 lab=rst2}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l59 lab=rst2_b}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l61 lab=rst2}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l62 lab=vss}
T {spdt: cr on vref while rst3, on out while not} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M15
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l64 lab=rst3_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l65 lab=rst3}
C {devices/lab_pin.sym} 20 0 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l67 lab=rst3_b}
C {devices/lab_pin.sym} 20 110 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} -20 80 0 0 {name=l69 lab=rst3}
C {devices/lab_pin.sym} 20 80 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M17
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l72 lab=nor_s1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l73 lab=rst3_b}
C {devices/lab_pin.sym} 320 0 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M18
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 50 0 1 {name=l75 lab=nor_s1}
C {devices/lab_pin.sym} 320 110 0 1 {name=l76 lab=a}
C {devices/lab_pin.sym} 280 80 0 0 {name=l77 lab=bd_dly}
C {devices/lab_pin.sym} 320 80 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M19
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l79 lab=a}
C {devices/lab_pin.sym} 320 190 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 280 160 0 0 {name=l81 lab=rst3_b}
C {devices/lab_pin.sym} 320 160 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=M20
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 1 {name=l83 lab=a}
C {devices/lab_pin.sym} 520 190 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 480 160 0 0 {name=l85 lab=bd_dly}
C {devices/lab_pin.sym} 520 160 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M21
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l88 lab=nor_s2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l89 lab=rst3}
C {devices/lab_pin.sym} 720 0 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=M22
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 1 {name=l91 lab=nor_s2}
C {devices/lab_pin.sym} 720 110 0 1 {name=l92 lab=b}
C {devices/lab_pin.sym} 680 80 0 0 {name=l93 lab=ad_dly}
C {devices/lab_pin.sym} 720 80 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M23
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l95 lab=b}
C {devices/lab_pin.sym} 720 190 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 680 160 0 0 {name=l97 lab=rst3}
C {devices/lab_pin.sym} 720 160 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M24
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l99 lab=b}
C {devices/lab_pin.sym} 920 190 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 880 160 0 0 {name=l101 lab=ad_dly}
C {devices/lab_pin.sym} 920 160 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M25
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l104 lab=ab}
C {devices/lab_pin.sym} -20 300 0 0 {name=l105 lab=a}
C {devices/lab_pin.sym} 20 300 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M26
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l107 lab=ab}
C {devices/lab_pin.sym} 20 410 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} -20 380 0 0 {name=l109 lab=a}
C {devices/lab_pin.sym} 20 380 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M27
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 320 330 0 1 {name=l112 lab=ad}
C {devices/lab_pin.sym} 280 300 0 0 {name=l113 lab=ab}
C {devices/lab_pin.sym} 320 300 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M28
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 350 0 1 {name=l115 lab=ad}
C {devices/lab_pin.sym} 320 410 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 280 380 0 0 {name=l117 lab=ab}
C {devices/lab_pin.sym} 320 380 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M29
L=1.0
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 1 {name=l120 lab=ad_1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l121 lab=ad}
C {devices/lab_pin.sym} 620 300 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=M30
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 350 0 1 {name=l123 lab=ad_1}
C {devices/lab_pin.sym} 620 410 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 580 380 0 0 {name=l125 lab=ad}
C {devices/lab_pin.sym} 620 380 0 1 {name=l126 lab=vss}
T {slow inverters set the break-before-make gap} 670 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M31
L=1.0
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 920 330 0 1 {name=l128 lab=ad_dly}
C {devices/lab_pin.sym} 880 300 0 0 {name=l129 lab=ad_1}
C {devices/lab_pin.sym} 920 300 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=M32
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l131 lab=ad_dly}
C {devices/lab_pin.sym} 920 410 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 880 380 0 0 {name=l133 lab=ad_1}
C {devices/lab_pin.sym} 920 380 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=M33
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 20 580 0 1 {name=l136 lab=bb}
C {devices/lab_pin.sym} -20 550 0 0 {name=l137 lab=b}
C {devices/lab_pin.sym} 20 550 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 630 0 0 {name=M34
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 600 0 1 {name=l139 lab=bb}
C {devices/lab_pin.sym} 20 660 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} -20 630 0 0 {name=l141 lab=b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=M35
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 520 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 320 580 0 1 {name=l144 lab=bd}
C {devices/lab_pin.sym} 280 550 0 0 {name=l145 lab=bb}
C {devices/lab_pin.sym} 320 550 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 630 0 0 {name=M36
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 600 0 1 {name=l147 lab=bd}
C {devices/lab_pin.sym} 320 660 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 280 630 0 0 {name=l149 lab=bb}
C {devices/lab_pin.sym} 320 630 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 550 0 0 {name=M37
L=1.0
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 620 580 0 1 {name=l152 lab=bd_1}
C {devices/lab_pin.sym} 580 550 0 0 {name=l153 lab=bd}
C {devices/lab_pin.sym} 620 550 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 630 0 0 {name=M38
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 600 0 1 {name=l155 lab=bd_1}
C {devices/lab_pin.sym} 620 660 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 580 630 0 0 {name=l157 lab=bd}
C {devices/lab_pin.sym} 620 630 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 550 0 0 {name=M39
L=1.0
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 920 580 0 1 {name=l160 lab=bd_dly}
C {devices/lab_pin.sym} 880 550 0 0 {name=l161 lab=bd_1}
C {devices/lab_pin.sym} 920 550 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 630 0 0 {name=M40
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 600 0 1 {name=l163 lab=bd_dly}
C {devices/lab_pin.sym} 920 660 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 880 630 0 0 {name=l165 lab=bd_1}
C {devices/lab_pin.sym} 920 630 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M41
L=0.15
W=2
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l167 lab=cr}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l168 lab=vref}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l169 lab=ad}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 160 0 0 {name=M42
L=0.35
W=2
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
C {devices/lab_pin.sym} 1320 130 0 1 {name=l171 lab=cr}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l172 lab=vref}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l173 lab=ab}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M43
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l175 lab=cr}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l176 lab=out}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l177 lab=bd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l178 lab=vss}
T {in the loop: sized for the 0.75..0.9 V gap at ss -40 C} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 160 0 0 {name=M44
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l179 lab=cr}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l180 lab=out}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l181 lab=bb}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l182 lab=vdd}
