v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 12 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vref dir=in}
L 4 -100 40 -80 40 {}
T {vref} -75 32 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pd dir=inout}
L 4 -100 60 -80 60 {}
T {pd} -75 52 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=inn dir=inout}
L 4 -100 80 -80 80 {}
T {inn} -75 72 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cr dir=inout}
L 4 -100 100 -80 100 {}
T {cr} -75 92 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=rst1 dir=in}
L 4 -100 120 -80 120 {}
T {rst1} -75 112 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=rst2 dir=in}
L 4 -100 140 -80 140 {}
T {rst2} -75 132 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=rst3 dir=in}
L 4 -100 160 -80 160 {}
T {rst3} -75 152 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=drive dir=out}
L 4 100 0 80 0 {}
T {drive} 75 -8 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=out dir=inout}
L 4 100 20 80 20 {}
T {out} 75 12 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ref dir=in}
L 4 100 40 80 40 {}
T {ref} 75 32 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=cmpo dir=out}
L 4 100 60 80 60 {}
T {cmpo} 75 52 0 1 0.2 0.2 {}
T {@symname} -40 -45 0 0 0.25 0.25 {}
T {@name} -40 205 0 0 0.2 0.2 {}
