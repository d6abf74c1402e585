v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=pbm}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {two nbias units in series: ~5 uA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB2
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 sig_type=std_logic lab=pbm}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPB1
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 2 0 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {pbias diode, 2.5 uA a unit} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPB2
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 2 0 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTN
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {n pair tail 10 uA} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=MTN2
W=0.5
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -380 2 0 {name=l100 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l101 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -320 2 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -350 2 0 {name=l103 sig_type=std_logic lab=vss}
T {quarter unit: tail 12.5 uA} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MN1
W=8
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l21 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l23 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {lvt, 8/0.5: on from ~0.6 V common mode at ss_cold} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MN2
W=8
L=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 2 0 {name=l25 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 280 2 0 {name=l27 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 20 250 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MLA
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 280 2 0 {name=l29 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 320 220 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 250 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {lvt loads: short vsg leaves the pair its vds at 1.25 V} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MLB
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 280 2 0 {name=l33 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 620 220 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 250 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MCA
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 280 2 0 {name=l37 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 920 220 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 250 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {copies carry the n pair into the summing mirror} 960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MCB
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 280 2 0 {name=l41 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1220 220 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=MTP1
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 280 2 0 {name=l45 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 220 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 250 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {p pair tail 4 x 2.5 uA} 1560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MTP2
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 530 2 0 {name=l49 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 470 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MTP3
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 530 2 0 {name=l53 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 470 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 500 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MTP4
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 530 2 0 {name=l57 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 470 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 500 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=MP1
W=4
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 530 2 0 {name=l61 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 880 500 0 0 {name=l62 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 920 470 2 0 {name=l63 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 920 500 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {lvt: on up to ~1.0 V at ss_cold; long, not wide: small drain on r} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MP2
W=4
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 530 2 0 {name=l65 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l66 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 470 2 0 {name=l67 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1220 500 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=MML
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 470 2 0 {name=l69 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l70 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 1520 530 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 500 2 0 {name=l72 sig_type=std_logic lab=vss}
T {both pairs sum here, so either alone keeps it biased} 1560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MMR
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 720 2 0 {name=l73 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 sig_type=std_logic lab=l}
C {devices/lab_pin.sym} 20 780 2 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 750 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 750 0 0 {name=MS
W=1
L=0.25
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 720 2 0 {name=l77 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 320 780 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 750 2 0 {name=l80 sig_type=std_logic lab=vss}
T {w/l 4: trips near v(l) with a small gate on r} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 750 0 0 {name=MSL
W=2
L=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 780 2 0 {name=l81 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 580 750 0 0 {name=l82 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 720 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 750 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {2.5 uA: sets only the return-low slew} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MIN
W=0.5
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 720 2 0 {name=l85 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 750 0 0 {name=l86 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 920 780 2 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 750 2 0 {name=l88 sig_type=std_logic lab=vss}
T {inverter drives one flip-flop clock} 960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MIP
W=1
L=0.15
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 780 2 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l90 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1220 720 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 750 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {continuous-time comparator: complementary lvt pairs summed in one nmos mirror, cs stage, inverter} -400 -100 0 0 0.25 0.25 {}
T {outp high when inp > inn; nbias: each nfet_01v8 2/1 sinks 10 uA} -400 -130 0 0 0.25 0.25 {}
