v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vtap dir=inout}
L 4 -100 -40 -80 -40 {}
T {vtap} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=nbias dir=inout}
L 4 -100 0 -80 0 {}
T {nbias} -75 -7 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=nflat dir=inout}
L 4 80 -40 100 -40 {}
T {nflat} 75 -47 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=pflat dir=inout}
L 4 80 0 100 0 {}
T {pflat} 75 -7 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=inout}
L 4 -100 40 -80 40 {}
T {en} -75 33 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} -10 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} -10 62 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
