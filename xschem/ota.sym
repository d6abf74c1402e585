v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 5 55 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 4 -80 -40 -60 -40 {}
T {inp} -48 -55 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
L 4 -80 0 -60 0 {}
T {inn} -48 -15 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 80 0 60 0 {}
T {out} 48 -15 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=nbias dir=out}
L 4 80 40 60 40 {}
T {nbias} 48 25 0 1 0.2 0.2 {}
T {@symname} -50 -70 0 0 0.25 0.25 {}
T {@name} -50 55 0 0 0.2 0.2 {}
