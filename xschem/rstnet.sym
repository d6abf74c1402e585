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
L 4 -100 130 100 130 {}
L 4 -100 -10 -100 130 {}
L 4 100 -10 100 130 {}
T {@symname} 0 140 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -30 0 0 0.3 0.3 {hcenter=true}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
T {pd} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {inn} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
T {out} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
T {cr} 95 64 0 1 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {vref} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {rst1} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {rst2} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {rst3} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=pd dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=inn dir=inout}
B 5 117.5 47.5 122.5 52.5 {name=out dir=inout}
B 5 117.5 67.5 122.5 72.5 {name=cr dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=vref dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=rst1 dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=rst2 dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=rst3 dir=in}
