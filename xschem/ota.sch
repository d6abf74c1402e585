v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -1160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -1120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -1080 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 -1040 0 1 {name=p5 lab=out}
C {devices/opin.sym} -300 -1000 0 1 {name=p6 lab=nbias}
T {bias core} 0 -1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1200 0 0 {name=MPD
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -1230 20 -1250 {lab=vdd}
C {devices/lab_pin.sym} 20 -1250 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -20 -1200 -40 -1200 {lab=pb}
C {devices/lab_pin.sym} -40 -1200 0 0 {name=l2 sig_type=std_logic lab=pb}
N 20 -1170 20 -1150 {lab=pb}
C {devices/lab_pin.sym} 20 -1150 0 0 {name=l3 sig_type=std_logic lab=pb}
N 20 -1200 40 -1200 {lab=vdd}
C {devices/lab_pin.sym} 40 -1200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -1200 0 0 {name=MPM
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -1230 280 -1250 {lab=vdd}
C {devices/lab_pin.sym} 280 -1250 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 240 -1200 220 -1200 {lab=pb}
C {devices/lab_pin.sym} 220 -1200 0 0 {name=l6 sig_type=std_logic lab=pb}
N 280 -1170 280 -1150 {lab=nbias}
C {devices/lab_pin.sym} 280 -1150 0 0 {name=l7 sig_type=std_logic lab=nbias}
N 280 -1200 300 -1200 {lab=vdd}
C {devices/lab_pin.sym} 300 -1200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice mpd} 300 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -1200 0 0 {name=MR
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 540 -1230 540 -1250 {lab=nbias}
C {devices/lab_pin.sym} 540 -1250 0 0 {name=l9 sig_type=std_logic lab=nbias}
N 500 -1200 480 -1200 {lab=nbias}
C {devices/lab_pin.sym} 480 -1200 0 0 {name=l10 sig_type=std_logic lab=nbias}
N 540 -1170 540 -1150 {lab=vss}
C {devices/lab_pin.sym} 540 -1150 0 0 {name=l11 sig_type=std_logic lab=vss}
N 540 -1200 560 -1200 {lab=vss}
C {devices/lab_pin.sym} 560 -1200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reference 10u, exported} 560 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -1200 0 0 {name=MK1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 800 -1230 800 -1250 {lab=pb}
C {devices/lab_pin.sym} 800 -1250 0 0 {name=l13 sig_type=std_logic lab=pb}
N 760 -1200 740 -1200 {lab=nbias}
C {devices/lab_pin.sym} 740 -1200 0 0 {name=l14 sig_type=std_logic lab=nbias}
N 800 -1170 800 -1150 {lab=ns}
C {devices/lab_pin.sym} 800 -1150 0 0 {name=l15 sig_type=std_logic lab=ns}
N 800 -1200 820 -1200 {lab=vss}
C {devices/lab_pin.sym} 820 -1200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {k = 8 with the 2:1 mirror} 820 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -1200 0 0 {name=MK2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1060 -1230 1060 -1250 {lab=pb}
C {devices/lab_pin.sym} 1060 -1250 0 0 {name=l17 sig_type=std_logic lab=pb}
N 1020 -1200 1000 -1200 {lab=nbias}
C {devices/lab_pin.sym} 1000 -1200 0 0 {name=l18 sig_type=std_logic lab=nbias}
N 1060 -1170 1060 -1150 {lab=ns}
C {devices/lab_pin.sym} 1060 -1150 0 0 {name=l19 sig_type=std_logic lab=ns}
N 1060 -1200 1080 -1200 {lab=vss}
C {devices/lab_pin.sym} 1080 -1200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1200 0 0 {name=MK3
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 -1230 1320 -1250 {lab=pb}
C {devices/lab_pin.sym} 1320 -1250 0 0 {name=l21 sig_type=std_logic lab=pb}
N 1280 -1200 1260 -1200 {lab=nbias}
C {devices/lab_pin.sym} 1260 -1200 0 0 {name=l22 sig_type=std_logic lab=nbias}
N 1320 -1170 1320 -1150 {lab=ns}
C {devices/lab_pin.sym} 1320 -1150 0 0 {name=l23 sig_type=std_logic lab=ns}
N 1320 -1200 1340 -1200 {lab=vss}
C {devices/lab_pin.sym} 1340 -1200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -1200 0 0 {name=MK4
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1580 -1230 1580 -1250 {lab=pb}
C {devices/lab_pin.sym} 1580 -1250 0 0 {name=l25 sig_type=std_logic lab=pb}
N 1540 -1200 1520 -1200 {lab=nbias}
C {devices/lab_pin.sym} 1520 -1200 0 0 {name=l26 sig_type=std_logic lab=nbias}
N 1580 -1170 1580 -1150 {lab=ns}
C {devices/lab_pin.sym} 1580 -1150 0 0 {name=l27 sig_type=std_logic lab=ns}
N 1580 -1200 1600 -1200 {lab=vss}
C {devices/lab_pin.sym} 1600 -1200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 -1200 0 0 {name=RS W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
N 1820 -1230 1820 -1250 {lab=ns}
C {devices/lab_pin.sym} 1820 -1250 0 0 {name=l29 sig_type=std_logic lab=ns}
N 1820 -1170 1820 -1150 {lab=vss}
C {devices/lab_pin.sym} 1820 -1150 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1800 -1200 1780 -1200 {lab=vss}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {sets the core gm} 1860 -1160 0 0 0.2 0.2 {}
T {start-up} 0 -1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -940 0 0 {name=MU1
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -970 20 -990 {lab=pb}
C {devices/lab_pin.sym} 20 -990 0 0 {name=l32 sig_type=std_logic lab=pb}
N -20 -940 -40 -940 {lab=su}
C {devices/lab_pin.sym} -40 -940 0 0 {name=l33 sig_type=std_logic lab=su}
N 20 -910 20 -890 {lab=nbias}
C {devices/lab_pin.sym} 20 -890 0 0 {name=l34 sig_type=std_logic lab=nbias}
N 20 -940 40 -940 {lab=vss}
C {devices/lab_pin.sym} 40 -940 0 1 {name=l35 sig_type=std_logic lab=vss}
T {pulls pb down while su is high} 40 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -940 0 0 {name=MU2
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -970 280 -990 {lab=vdd}
C {devices/lab_pin.sym} 280 -990 0 0 {name=l36 sig_type=std_logic lab=vdd}
N 240 -940 220 -940 {lab=nbias}
C {devices/lab_pin.sym} 220 -940 0 0 {name=l37 sig_type=std_logic lab=nbias}
N 280 -910 280 -890 {lab=su}
C {devices/lab_pin.sym} 280 -890 0 0 {name=l38 sig_type=std_logic lab=su}
N 280 -940 300 -940 {lab=vdd}
C {devices/lab_pin.sym} 300 -940 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {off once nbias is up} 300 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -940 0 0 {name=MU3
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 540 -970 540 -990 {lab=su}
C {devices/lab_pin.sym} 540 -990 0 0 {name=l40 sig_type=std_logic lab=su}
N 500 -940 480 -940 {lab=nbias}
C {devices/lab_pin.sym} 480 -940 0 0 {name=l41 sig_type=std_logic lab=nbias}
N 540 -910 540 -890 {lab=vss}
C {devices/lab_pin.sym} 540 -890 0 0 {name=l42 sig_type=std_logic lab=vss}
N 540 -940 560 -940 {lab=vss}
C {devices/lab_pin.sym} 560 -940 0 1 {name=l43 sig_type=std_logic lab=vss}
T {input stage} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -680 0 0 {name=MT
L=1
W=52.0
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -710 20 -730 {lab=vdd}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l44 sig_type=std_logic lab=vdd}
N -20 -680 -40 -680 {lab=pb}
C {devices/lab_pin.sym} -40 -680 0 0 {name=l45 sig_type=std_logic lab=pb}
N 20 -650 20 -630 {lab=tail}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l46 sig_type=std_logic lab=tail}
N 20 -680 40 -680 {lab=vdd}
C {devices/lab_pin.sym} 40 -680 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {short vsd} 40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -680 0 0 {name=M1
L=1
W=100
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -710 280 -730 {lab=tail}
C {devices/lab_pin.sym} 280 -730 0 0 {name=l48 sig_type=std_logic lab=tail}
N 240 -680 220 -680 {lab=inp}
C {devices/lab_pin.sym} 220 -680 0 0 {name=l49 sig_type=std_logic lab=inp}
N 280 -650 280 -630 {lab=f2}
C {devices/lab_pin.sym} 280 -630 0 0 {name=l50 sig_type=std_logic lab=f2}
N 280 -680 300 -680 {lab=tail}
C {devices/lab_pin.sym} 300 -680 0 1 {name=l51 sig_type=std_logic lab=tail}
T {well on tail} 300 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -680 0 0 {name=M2
L=1
W=100
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 540 -710 540 -730 {lab=tail}
C {devices/lab_pin.sym} 540 -730 0 0 {name=l52 sig_type=std_logic lab=tail}
N 500 -680 480 -680 {lab=inn}
C {devices/lab_pin.sym} 480 -680 0 0 {name=l53 sig_type=std_logic lab=inn}
N 540 -650 540 -630 {lab=f1}
C {devices/lab_pin.sym} 540 -630 0 0 {name=l54 sig_type=std_logic lab=f1}
N 540 -680 560 -680 {lab=tail}
C {devices/lab_pin.sym} 560 -680 0 1 {name=l55 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 780 -680 0 0 {name=MS1
L=2
W=22.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 800 -710 800 -730 {lab=f1}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l56 sig_type=std_logic lab=f1}
N 760 -680 740 -680 {lab=sg}
C {devices/lab_pin.sym} 740 -680 0 0 {name=l57 sig_type=std_logic lab=sg}
N 800 -650 800 -630 {lab=s1}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l58 sig_type=std_logic lab=s1}
N 800 -680 820 -680 {lab=vss}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l59 sig_type=std_logic lab=vss}
T {sinks 16u} 820 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -680 0 0 {name=MS2
L=2
W=22.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1060 -710 1060 -730 {lab=f2}
C {devices/lab_pin.sym} 1060 -730 0 0 {name=l60 sig_type=std_logic lab=f2}
N 1020 -680 1000 -680 {lab=sg}
C {devices/lab_pin.sym} 1000 -680 0 0 {name=l61 sig_type=std_logic lab=sg}
N 1060 -650 1060 -630 {lab=s2}
C {devices/lab_pin.sym} 1060 -630 0 0 {name=l62 sig_type=std_logic lab=s2}
N 1060 -680 1080 -680 {lab=vss}
C {devices/lab_pin.sym} 1080 -680 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -680 0 0 {name=RD1 W=0.69 L=17 model=res_high_po spiceprefix=X mult=1}
N 1300 -710 1300 -730 {lab=s1}
C {devices/lab_pin.sym} 1300 -730 0 0 {name=l64 sig_type=std_logic lab=s1}
N 1300 -650 1300 -630 {lab=vss}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l65 sig_type=std_logic lab=vss}
N 1280 -680 1260 -680 {lab=vss}
C {devices/lab_pin.sym} 1260 -680 0 0 {name=l66 sig_type=std_logic lab=vss}
T {degeneration, sink noise} 1340 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 -680 0 0 {name=RD2 W=0.69 L=17 model=res_high_po spiceprefix=X mult=1}
N 1560 -710 1560 -730 {lab=s2}
C {devices/lab_pin.sym} 1560 -730 0 0 {name=l67 sig_type=std_logic lab=s2}
N 1560 -650 1560 -630 {lab=vss}
C {devices/lab_pin.sym} 1560 -630 0 0 {name=l68 sig_type=std_logic lab=vss}
N 1540 -680 1520 -680 {lab=vss}
C {devices/lab_pin.sym} 1520 -680 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -680 0 0 {name=MBF
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1840 -710 1840 -730 {lab=vdd}
C {devices/lab_pin.sym} 1840 -730 0 0 {name=l70 sig_type=std_logic lab=vdd}
N 1800 -680 1780 -680 {lab=pb}
C {devices/lab_pin.sym} 1780 -680 0 0 {name=l71 sig_type=std_logic lab=pb}
N 1840 -650 1840 -630 {lab=sg}
C {devices/lab_pin.sym} 1840 -630 0 0 {name=l72 sig_type=std_logic lab=sg}
N 1840 -680 1860 -680 {lab=vdd}
C {devices/lab_pin.sym} 1860 -680 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -680 0 0 {name=MSR
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2100 -710 2100 -730 {lab=sg}
C {devices/lab_pin.sym} 2100 -730 0 0 {name=l74 sig_type=std_logic lab=sg}
N 2060 -680 2040 -680 {lab=sg}
C {devices/lab_pin.sym} 2040 -680 0 0 {name=l75 sig_type=std_logic lab=sg}
N 2100 -650 2100 -630 {lab=sr}
C {devices/lab_pin.sym} 2100 -630 0 0 {name=l76 sig_type=std_logic lab=sr}
N 2100 -680 2120 -680 {lab=vss}
C {devices/lab_pin.sym} 2120 -680 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2340 -680 0 0 {name=RDR W=0.69 L=93.5 model=res_high_po spiceprefix=X mult=1}
N 2340 -710 2340 -730 {lab=sr}
C {devices/lab_pin.sym} 2340 -730 0 0 {name=l78 sig_type=std_logic lab=sr}
N 2340 -650 2340 -630 {lab=vss}
C {devices/lab_pin.sym} 2340 -630 0 0 {name=l79 sig_type=std_logic lab=vss}
N 2320 -680 2300 -680 {lab=vss}
C {devices/lab_pin.sym} 2300 -680 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -680 0 0 {name=MC1
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2620 -710 2620 -730 {lab=m}
C {devices/lab_pin.sym} 2620 -730 0 0 {name=l81 sig_type=std_logic lab=m}
N 2580 -680 2560 -680 {lab=vcn}
C {devices/lab_pin.sym} 2560 -680 0 0 {name=l82 sig_type=std_logic lab=vcn}
N 2620 -650 2620 -630 {lab=f1}
C {devices/lab_pin.sym} 2620 -630 0 0 {name=l83 sig_type=std_logic lab=f1}
N 2620 -680 2640 -680 {lab=vss}
C {devices/lab_pin.sym} 2640 -680 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 -680 0 0 {name=MC2
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2880 -710 2880 -730 {lab=n}
C {devices/lab_pin.sym} 2880 -730 0 0 {name=l85 sig_type=std_logic lab=n}
N 2840 -680 2820 -680 {lab=vcn}
C {devices/lab_pin.sym} 2820 -680 0 0 {name=l86 sig_type=std_logic lab=vcn}
N 2880 -650 2880 -630 {lab=f2}
C {devices/lab_pin.sym} 2880 -630 0 0 {name=l87 sig_type=std_logic lab=f2}
N 2880 -680 2900 -680 {lab=vss}
C {devices/lab_pin.sym} 2900 -680 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -680 0 0 {name=MP3
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3140 -710 3140 -730 {lab=vdd}
C {devices/lab_pin.sym} 3140 -730 0 0 {name=l89 sig_type=std_logic lab=vdd}
N 3100 -680 3080 -680 {lab=m}
C {devices/lab_pin.sym} 3080 -680 0 0 {name=l90 sig_type=std_logic lab=m}
N 3140 -650 3140 -630 {lab=m}
C {devices/lab_pin.sym} 3140 -630 0 0 {name=l91 sig_type=std_logic lab=m}
N 3140 -680 3160 -680 {lab=vdd}
C {devices/lab_pin.sym} 3160 -680 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {long, low noise} 3160 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 -680 0 0 {name=MP4
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3400 -710 3400 -730 {lab=vdd}
C {devices/lab_pin.sym} 3400 -730 0 0 {name=l93 sig_type=std_logic lab=vdd}
N 3360 -680 3340 -680 {lab=m}
C {devices/lab_pin.sym} 3340 -680 0 0 {name=l94 sig_type=std_logic lab=m}
N 3400 -650 3400 -630 {lab=p}
C {devices/lab_pin.sym} 3400 -630 0 0 {name=l95 sig_type=std_logic lab=p}
N 3400 -680 3420 -680 {lab=vdd}
C {devices/lab_pin.sym} 3420 -680 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 -680 0 0 {name=MBC
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3660 -710 3660 -730 {lab=vdd}
C {devices/lab_pin.sym} 3660 -730 0 0 {name=l97 sig_type=std_logic lab=vdd}
N 3620 -680 3600 -680 {lab=pb}
C {devices/lab_pin.sym} 3600 -680 0 0 {name=l98 sig_type=std_logic lab=pb}
N 3660 -650 3660 -630 {lab=vcn}
C {devices/lab_pin.sym} 3660 -630 0 0 {name=l99 sig_type=std_logic lab=vcn}
N 3660 -680 3680 -680 {lab=vdd}
C {devices/lab_pin.sym} 3680 -680 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -680 0 0 {name=MCB
L=2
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
spiceprefix=X
}
N 3920 -710 3920 -730 {lab=vcn}
C {devices/lab_pin.sym} 3920 -730 0 0 {name=l101 sig_type=std_logic lab=vcn}
N 3880 -680 3860 -680 {lab=vcn}
C {devices/lab_pin.sym} 3860 -680 0 0 {name=l102 sig_type=std_logic lab=vcn}
N 3920 -650 3920 -630 {lab=vss}
C {devices/lab_pin.sym} 3920 -630 0 0 {name=l103 sig_type=std_logic lab=vss}
N 3920 -680 3940 -680 {lab=vss}
C {devices/lab_pin.sym} 3940 -680 0 1 {name=l104 sig_type=std_logic lab=vss}
T {folding nodes 0.3..0.45 V} 3940 -640 0 0 0.2 0.2 {}
T {class-ab control} 0 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -420 0 0 {name=MNC
L=0.5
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
spiceprefix=X
}
N 20 -450 20 -470 {lab=p}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l105 sig_type=std_logic lab=p}
N -20 -420 -40 -420 {lab=vbn}
C {devices/lab_pin.sym} -40 -420 0 0 {name=l106 sig_type=std_logic lab=vbn}
N 20 -390 20 -370 {lab=n}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l107 sig_type=std_logic lab=n}
N 20 -420 40 -420 {lab=vss}
C {devices/lab_pin.sym} 40 -420 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -420 0 0 {name=MPC
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -450 280 -470 {lab=p}
C {devices/lab_pin.sym} 280 -470 0 0 {name=l109 sig_type=std_logic lab=p}
N 240 -420 220 -420 {lab=vbp}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l110 sig_type=std_logic lab=vbp}
N 280 -390 280 -370 {lab=n}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l111 sig_type=std_logic lab=n}
N 280 -420 300 -420 {lab=p}
C {devices/lab_pin.sym} 300 -420 0 1 {name=l112 sig_type=std_logic lab=p}
T {floating class-ab control} 300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -420 0 0 {name=MBS
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 540 -450 540 -470 {lab=vdd}
C {devices/lab_pin.sym} 540 -470 0 0 {name=l113 sig_type=std_logic lab=vdd}
N 500 -420 480 -420 {lab=pb}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l114 sig_type=std_logic lab=pb}
N 540 -390 540 -370 {lab=vbn}
C {devices/lab_pin.sym} 540 -370 0 0 {name=l115 sig_type=std_logic lab=vbn}
N 540 -420 560 -420 {lab=vdd}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -420 0 0 {name=MNB2
L=0.5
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
spiceprefix=X
}
N 800 -450 800 -470 {lab=vbn}
C {devices/lab_pin.sym} 800 -470 0 0 {name=l117 sig_type=std_logic lab=vbn}
N 760 -420 740 -420 {lab=vbn}
C {devices/lab_pin.sym} 740 -420 0 0 {name=l118 sig_type=std_logic lab=vbn}
N 800 -390 800 -370 {lab=vm}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l119 sig_type=std_logic lab=vm}
N 800 -420 820 -420 {lab=vss}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l120 sig_type=std_logic lab=vss}
T {as mnc} 820 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -420 0 0 {name=MNB1
L=1
W=1.4285714285714286
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1060 -450 1060 -470 {lab=vm}
C {devices/lab_pin.sym} 1060 -470 0 0 {name=l121 sig_type=std_logic lab=vm}
N 1020 -420 1000 -420 {lab=vm}
C {devices/lab_pin.sym} 1000 -420 0 0 {name=l122 sig_type=std_logic lab=vm}
N 1060 -390 1060 -370 {lab=vss}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l123 sig_type=std_logic lab=vss}
N 1060 -420 1080 -420 {lab=vss}
C {devices/lab_pin.sym} 1080 -420 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as mn6} 1080 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -420 0 0 {name=MPB1
L=1
W=5.714285714285714
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1320 -450 1320 -470 {lab=vdd}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l125 sig_type=std_logic lab=vdd}
N 1280 -420 1260 -420 {lab=vq}
C {devices/lab_pin.sym} 1260 -420 0 0 {name=l126 sig_type=std_logic lab=vq}
N 1320 -390 1320 -370 {lab=vq}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l127 sig_type=std_logic lab=vq}
N 1320 -420 1340 -420 {lab=vdd}
C {devices/lab_pin.sym} 1340 -420 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {as mp6} 1340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -420 0 0 {name=MPB2
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1580 -450 1580 -470 {lab=vq}
C {devices/lab_pin.sym} 1580 -470 0 0 {name=l129 sig_type=std_logic lab=vq}
N 1540 -420 1520 -420 {lab=vbp}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l130 sig_type=std_logic lab=vbp}
N 1580 -390 1580 -370 {lab=vbp}
C {devices/lab_pin.sym} 1580 -370 0 0 {name=l131 sig_type=std_logic lab=vbp}
N 1580 -420 1600 -420 {lab=vq}
C {devices/lab_pin.sym} 1600 -420 0 1 {name=l132 sig_type=std_logic lab=vq}
T {as mpc} 1600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -420 0 0 {name=MBK
L=1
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
spiceprefix=X
}
N 1840 -450 1840 -470 {lab=vbp}
C {devices/lab_pin.sym} 1840 -470 0 0 {name=l133 sig_type=std_logic lab=vbp}
N 1800 -420 1780 -420 {lab=nbias}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l134 sig_type=std_logic lab=nbias}
N 1840 -390 1840 -370 {lab=vss}
C {devices/lab_pin.sym} 1840 -370 0 0 {name=l135 sig_type=std_logic lab=vss}
N 1840 -420 1860 -420 {lab=vss}
C {devices/lab_pin.sym} 1860 -420 0 1 {name=l136 sig_type=std_logic lab=vss}
T {output stage} 0 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=MP6
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -190 20 -210 {lab=vdd}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l137 sig_type=std_logic lab=vdd}
N -20 -160 -40 -160 {lab=p}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l138 sig_type=std_logic lab=p}
N 20 -130 20 -110 {lab=out}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l139 sig_type=std_logic lab=out}
N 20 -160 40 -160 {lab=vdd}
C {devices/lab_pin.sym} 40 -160 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -160 0 0 {name=MN6
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 -190 280 -210 {lab=out}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l141 sig_type=std_logic lab=out}
N 240 -160 220 -160 {lab=n}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l142 sig_type=std_logic lab=n}
N 280 -130 280 -110 {lab=vss}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l143 sig_type=std_logic lab=vss}
N 280 -160 300 -160 {lab=vss}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l144 sig_type=std_logic lab=vss}
T {about 25u idle at tt} 300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -160 0 0 {name=CC1 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
N 520 -190 520 -210 {lab=out}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l145 sig_type=std_logic lab=out}
N 520 -130 520 -110 {lab=zn}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l146 sig_type=std_logic lab=zn}
C {sky130_fd_pr/res_high_po.sym} 780 -160 0 0 {name=RZ1 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
N 780 -190 780 -210 {lab=zn}
C {devices/lab_pin.sym} 780 -210 0 0 {name=l147 sig_type=std_logic lab=zn}
N 780 -130 780 -110 {lab=n}
C {devices/lab_pin.sym} 780 -110 0 0 {name=l148 sig_type=std_logic lab=n}
N 760 -160 740 -160 {lab=vss}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l149 sig_type=std_logic lab=vss}
T {n gate: direct fold path, larger miller share} 560 -120 0 0 0.2 0.2 {}
T {nulling} 820 -120 0 0 0.2 0.2 {}
T {p gate: behind the mirror pole} 1080 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -160 0 0 {name=CC2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1040 -190 1040 -210 {lab=out}
C {devices/lab_pin.sym} 1040 -210 0 0 {name=l150 sig_type=std_logic lab=out}
N 1040 -130 1040 -110 {lab=zp}
C {devices/lab_pin.sym} 1040 -110 0 0 {name=l151 sig_type=std_logic lab=zp}
C {sky130_fd_pr/res_high_po.sym} 1300 -160 0 0 {name=RZ2 W=0.69 L=32 model=res_high_po spiceprefix=X mult=1}
N 1300 -190 1300 -210 {lab=zp}
C {devices/lab_pin.sym} 1300 -210 0 0 {name=l152 sig_type=std_logic lab=zp}
N 1300 -130 1300 -110 {lab=p}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l153 sig_type=std_logic lab=p}
N 1280 -160 1260 -160 {lab=vss}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l154 sig_type=std_logic lab=vss}
