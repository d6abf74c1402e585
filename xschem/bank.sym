v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 330 100 330 {}
L 4 -100 -10 -100 330 {}
L 4 100 -10 100 330 {}
T {@symname} 0 340 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.3 0.3 {hcenter=true}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {pd} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {cr} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {out} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {vrefc} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
T {t1} -95 124 0 0 0.2 0.2 {}
L 4 -120 150 -100 150 {}
T {t2} -95 144 0 0 0.2 0.2 {}
L 4 -120 170 -100 170 {}
T {t3} -95 164 0 0 0.2 0.2 {}
L 4 -120 190 -100 190 {}
T {t4} -95 184 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
T {pre1} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {pre2} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
T {pre3} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
T {pre4} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
T {pre1_b} 95 84 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
T {pre2_b} 95 104 0 1 0.2 0.2 {}
L 4 100 130 120 130 {}
T {pre3_b} 95 124 0 1 0.2 0.2 {}
L 4 100 150 120 150 {}
T {pre4_b} 95 144 0 1 0.2 0.2 {}
L 4 100 170 120 170 {}
T {act1} 95 164 0 1 0.2 0.2 {}
L 4 100 190 120 190 {}
T {act2} 95 184 0 1 0.2 0.2 {}
L 4 100 210 120 210 {}
T {act3} 95 204 0 1 0.2 0.2 {}
L 4 100 230 120 230 {}
T {act4} 95 224 0 1 0.2 0.2 {}
L 4 100 250 120 250 {}
T {act1_b} 95 244 0 1 0.2 0.2 {}
L 4 100 270 120 270 {}
T {act2_b} 95 264 0 1 0.2 0.2 {}
L 4 100 290 120 290 {}
T {act3_b} 95 284 0 1 0.2 0.2 {}
L 4 100 310 120 310 {}
T {act4_b} 95 304 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=pd dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=cr dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=out dir=inout}
B 5 -122.5 107.5 -117.5 112.5 {name=vrefc dir=inout}
B 5 -122.5 127.5 -117.5 132.5 {name=t1 dir=in}
B 5 -122.5 147.5 -117.5 152.5 {name=t2 dir=in}
B 5 -122.5 167.5 -117.5 172.5 {name=t3 dir=in}
B 5 -122.5 187.5 -117.5 192.5 {name=t4 dir=in}
B 5 117.5 7.5 122.5 12.5 {name=pre1 dir=in}
B 5 117.5 27.5 122.5 32.5 {name=pre2 dir=in}
B 5 117.5 47.5 122.5 52.5 {name=pre3 dir=in}
B 5 117.5 67.5 122.5 72.5 {name=pre4 dir=in}
B 5 117.5 87.5 122.5 92.5 {name=pre1_b dir=in}
B 5 117.5 107.5 122.5 112.5 {name=pre2_b dir=in}
B 5 117.5 127.5 122.5 132.5 {name=pre3_b dir=in}
B 5 117.5 147.5 122.5 152.5 {name=pre4_b dir=in}
B 5 117.5 167.5 122.5 172.5 {name=act1 dir=in}
B 5 117.5 187.5 122.5 192.5 {name=act2 dir=in}
B 5 117.5 207.5 122.5 212.5 {name=act3 dir=in}
B 5 117.5 227.5 122.5 232.5 {name=act4 dir=in}
B 5 117.5 247.5 122.5 252.5 {name=act1_b dir=in}
B 5 117.5 267.5 122.5 272.5 {name=act2_b dir=in}
B 5 117.5 287.5 122.5 292.5 {name=act3_b dir=in}
B 5 117.5 307.5 122.5 312.5 {name=act4_b dir=in}
