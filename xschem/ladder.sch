v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vrefc}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vtop}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=t1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=t2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=t3}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=t4}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=ref}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=sel1}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=sel2}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=sel3}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=sel4}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=sel1_b}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=sel2_b}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=sel3_b}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=sel4_b}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1
L=20.6
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vrefc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {4.99k: 230 ohm/sq x 20.6/1.41 + 2 ends; 1.41 wide for 0.7% matching} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=R2
L=20.6
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R3
L=20.6
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 0 0 0 {name=R4
L=20.6
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l10 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=R5
L=20.6
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MN1
W=4
L=0.15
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
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l16 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l17 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l18 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l19 sig_type=std_logic lab=vss}
T {lvt, 4/0.15: n side passes up to ~1.0 V at ss_cold} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MP1
W=8
L=0.35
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
C {devices/lab_pin.sym} 20 280 2 0 {name=l20 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l21 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 20 220 2 0 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 250 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {lvt, 8/0.35: r_on <= 3k at 0.8 V, ss_cold} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 250 0 0 {name=MN2
W=4
L=0.15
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
C {devices/lab_pin.sym} 320 220 2 0 {name=l24 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 280 250 0 0 {name=l25 sig_type=std_logic lab=sel2}
C {devices/lab_pin.sym} 320 280 2 0 {name=l26 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 250 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MP2
W=8
L=0.35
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
C {devices/lab_pin.sym} 620 280 2 0 {name=l28 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 580 250 0 0 {name=l29 sig_type=std_logic lab=sel2_b}
C {devices/lab_pin.sym} 620 220 2 0 {name=l30 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 620 250 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=MN3
W=4
L=0.15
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
C {devices/lab_pin.sym} 920 220 2 0 {name=l32 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 880 250 0 0 {name=l33 sig_type=std_logic lab=sel3}
C {devices/lab_pin.sym} 920 280 2 0 {name=l34 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 920 250 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MP3
W=8
L=0.35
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
C {devices/lab_pin.sym} 1220 280 2 0 {name=l36 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l37 sig_type=std_logic lab=sel3_b}
C {devices/lab_pin.sym} 1220 220 2 0 {name=l38 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=MN4
W=4
L=0.15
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
C {devices/lab_pin.sym} 1520 220 2 0 {name=l40 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l41 sig_type=std_logic lab=sel4}
C {devices/lab_pin.sym} 1520 280 2 0 {name=l42 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1520 250 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MP4
W=8
L=0.35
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
C {devices/lab_pin.sym} 20 530 2 0 {name=l44 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} -20 500 0 0 {name=l45 sig_type=std_logic lab=sel4_b}
C {devices/lab_pin.sym} 20 470 2 0 {name=l46 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 500 2 0 {name=l47 sig_type=std_logic lab=vdd}
T {five equal units from vrefc 0.4 V to vtop 1.4 V: taps 0.6 0.8 1.0 1.2 V, 40 uA} -400 -100 0 0 0.25 0.25 {}
T {4:1 transmission-gate mux, one-hot sel from sky130_fd_sc_hd logic on vdd} -400 -130 0 0 0.25 0.25 {}
