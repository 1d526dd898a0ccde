v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbg dir=inout}
L 4 -100 -20 -80 -20 {}
T {vbg} -75 -27 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=kick dir=inout}
L 4 80 0 100 0 {}
T {kick} 75 -7 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=inout}
L 4 -100 20 -80 20 {}
T {en} -75 13 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -10 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} -10 42 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
