v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=cr}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=rst1}
C {devices/ipin.sym} -600 -320 0 0 {name=p8 lab=rst2}
C {devices/ipin.sym} -600 -280 0 0 {name=p9 lab=rst3}
C {devices/opin.sym} -600 -240 0 0 {name=p10 lab=drive}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=out}
C {devices/ipin.sym} -600 -160 0 0 {name=p12 lab=ref}
C {devices/opin.sym} -600 -120 0 0 {name=p13 lab=cmpo}
C {ota.sym} 0 0 0 0 {name=xota}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l3 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 80 40 0 1 {name=l6 sig_type=std_logic lab=nbias}
C {rstnet.sym} -500 0 0 0 {name=xrst}
C {devices/lab_pin.sym} -620 10 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -620 50 0 0 {name=l9 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -620 70 0 0 {name=l10 sig_type=std_logic lab=rst1}
C {devices/lab_pin.sym} -620 90 0 0 {name=l11 sig_type=std_logic lab=rst2}
C {devices/lab_pin.sym} -620 110 0 0 {name=l12 sig_type=std_logic lab=rst3}
C {devices/lab_pin.sym} -380 10 0 1 {name=l13 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -380 30 0 1 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -380 50 0 1 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -380 70 0 1 {name=l16 sig_type=std_logic lab=cr}
C {cmp.sym} 400 0 0 0 {name=xcmp}
C {devices/lab_pin.sym} 300 20 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 40 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 60 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 80 0 0 {name=l20 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 300 120 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 100 0 1 {name=l22 sig_type=std_logic lab=cmpo}
T {the ota drives `drive`; the channel joins it to out, and the loop benches break it there} -560 200 0 0 0.3 0.3 {}
