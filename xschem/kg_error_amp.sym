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
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=inout}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=inout}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -27 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbg dir=inout}
L 4 80 -40 100 -40 {}
T {vbg} 75 -47 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=kick dir=inout}
L 4 80 0 100 0 {}
T {kick} 75 -7 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=nbias dir=inout}
L 4 80 40 100 40 {}
T {nbias} 75 33 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ntail dir=inout}
L 4 80 60 100 60 {}
T {ntail} 75 53 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pflat dir=inout}
L 4 -100 20 -80 20 {}
T {pflat} -75 13 0 0 0.2 0.2 {}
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
