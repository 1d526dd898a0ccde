v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Keelgap error amplifier} -900 -520 0 0 0.6 0.6 {}
T {local enable inverters} -700 -200 0 0 0.2 0.2 {}
T {balances the inn tap,
ladder and tree lag
at code 16} -330 200 0 0 0.2 0.2 {}
T {LVT load, 28 fingers of 12 um at L = 8 um,
W/L of 42 keeps Vsg near M7's, so M3 and M4
see alike Vds, and L = 8 um keeps M4's gain
under kick at fs, 125 C and 1.62 V} 80 -285 0 0 0.2 0.2 {}
T {pair, 800 um2 each for flicker noise,
weak inversion} 400 -25 0 0 0.2 0.2 {}
T {tail, five two-finger units of the flat 5 uA unit, 50 uA,
10 um fingers keep 90 mV of headroom at ss_hot} 200 100 0 0 0.2 0.2 {}
T {start unit, one finger from the PTAT
nbias like M9, so the tail does not
wait for the flat bias} 730 215 0 0 0.2 0.2 {}
T {off: kick to vdd} 550 -265 0 0 0.2 0.2 {}
T {output, 52 fingers of 4.5 um, 120 mV over Vdsat
at 1.62 V and 125 C at code 31} 905 -320 0 0 0.2 0.2 {}
T {compensation, 66 um square, into the
cascode source c1, so that kick follows vdd} 990 -205 0 0 0.2 0.2 {}
T {replica, 2 of the output fingers,
PTAT nbias that starts the flat bias} 1350 -265 0 0 0.2 0.2 {}
T {nbias diode, one 10 um finger, 3 uA} 1350 275 0 0 0.2 0.2 {}
T {off: nbias to vss} 1570 275 0 0 0.2 0.2 {}
T {lvt cascodes, 20 um at L = 1,
hold both pair drains alike} 360 -175 0 0 0.2 0.2 {}
T {1 uA from pflat} -380 -340 0 0 0.2 0.2 {}
T {vcas diode on the tail, long and narrow,
gives the pair 0.17 V over Vdsat} -380 -160 0 0 0.2 0.2 {}
N -900 -400 1560 -400 {lab=vdd}
N -100 -400 -100 -330 {lab=vdd}
N -100 -270 -100 -230 {lab=vcas}
N -300 -300 -140 -300 {lab=pflat}
N -300 330 60 330 {lab=ntail}
N -900 400 1560 400 {lab=vss}
N -720 -400 -720 -110 {lab=vdd}
N -720 110 -720 400 {lab=vss}
N -520 -400 -520 -110 {lab=vdd}
N -520 110 -520 400 {lab=vss}
N -900 0 -760 0 {lab=en}
N -760 -80 -760 0 {lab=en}
N -760 0 -760 80 {lab=en}
N -720 -50 -720 0 {lab=en_n}
N -720 0 -720 50 {lab=en_n}
N -720 0 -560 0 {lab=en_n}
N -560 -80 -560 0 {lab=en_n}
N -560 0 -560 80 {lab=en_n}
N -520 -50 -520 0 {lab=en_p}
N -520 0 -520 50 {lab=en_p}
N -520 0 -480 0 {lab=en_p}
N -300 0 -20 0 {lab=inn}
N -300 100 -200 100 {lab=inp}
N -200 100 -200 130 {lab=inp}
N -200 190 -200 400 {lab=vss}
N 20 -400 20 -330 {lab=vdd}
N 300 -400 300 -330 {lab=vdd}
N 60 -300 260 -300 {lab=mirror}
N 60 -300 60 -240 {lab=mirror}
N 20 -240 60 -240 {lab=mirror}
N 20 -270 20 -240 {lab=mirror}
N 20 -240 20 -160 {lab=mirror}
N 20 -100 20 -30 {lab=c2}
N 20 30 20 80 {lab=tail}
N 300 30 300 80 {lab=tail}
N 20 80 160 80 {lab=tail}
N 160 80 300 80 {lab=tail}
N 160 80 160 150 {lab=tail}
N 100 150 160 150 {lab=tail}
N 160 150 220 150 {lab=tail}
N 220 150 340 150 {lab=tail}
N 340 150 460 150 {lab=tail}
N 460 150 580 150 {lab=tail}
N 580 150 700 150 {lab=tail}
N 700 150 700 210 {lab=tail}
N 700 270 700 400 {lab=vss}
N 100 150 100 210 {lab=tail}
N 220 150 220 210 {lab=tail}
N 340 150 340 210 {lab=tail}
N 460 150 460 210 {lab=tail}
N 580 150 580 210 {lab=tail}
N 100 270 100 400 {lab=vss}
N 220 270 220 400 {lab=vss}
N 340 270 340 400 {lab=vss}
N 460 270 460 400 {lab=vss}
N 580 270 580 400 {lab=vss}
N 60 240 60 330 {lab=ntail}
N 180 240 180 330 {lab=ntail}
N 300 240 300 330 {lab=ntail}
N 420 240 420 330 {lab=ntail}
N 540 240 540 330 {lab=ntail}
N 60 330 180 330 {lab=ntail}
N 180 330 300 330 {lab=ntail}
N 300 330 420 330 {lab=ntail}
N 420 330 540 330 {lab=ntail}
N 300 -270 300 -200 {lab=kick}
N 300 -200 300 -160 {lab=kick}
N 300 -200 400 -200 {lab=kick}
N 400 -200 400 -50 {lab=kick}
N 400 -50 540 -50 {lab=kick}
N 300 -100 300 -30 {lab=c1}
N 540 -50 740 -50 {lab=kick}
N 740 -50 900 -50 {lab=kick}
N 900 -50 1200 -50 {lab=kick}
N 1200 -50 1300 -50 {lab=kick}
N 1300 -300 1300 -50 {lab=kick}
N 1200 -50 1200 20 {lab=kick}
N 1200 20 1240 20 {lab=kick}
N 540 -400 540 -330 {lab=vdd}
N 540 -270 540 -50 {lab=kick}
N 780 -400 780 -330 {lab=vdd}
N 740 -300 740 -50 {lab=kick}
N 780 -270 780 -240 {lab=vbg}
N 780 -240 900 -240 {lab=vbg}
N 900 -240 1160 -240 {lab=vbg}
N 900 -240 900 -230 {lab=vbg}
N 1340 -400 1340 -330 {lab=vdd}
N 1340 -270 1340 60 {lab=nbias}
N 1340 60 1340 180 {lab=nbias}
N 1340 180 1340 210 {lab=nbias}
N 1340 270 1340 400 {lab=vss}
N 1300 180 1300 240 {lab=nbias}
N 1300 180 1340 180 {lab=nbias}
N 1340 60 1560 60 {lab=nbias}
N 1560 60 1640 60 {lab=nbias}
N 1560 60 1560 210 {lab=nbias}
N 1560 270 1560 400 {lab=vss}
C {devices/iopin.sym} -300 100 0 1 {name=p1 lab=inp}
C {devices/iopin.sym} -300 0 0 1 {name=p2 lab=inn}
C {devices/iopin.sym} 1160 -240 0 0 {name=p3 lab=vbg}
C {devices/iopin.sym} 1240 20 0 0 {name=p4 lab=kick}
C {devices/iopin.sym} 1640 60 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -900 0 0 1 {name=p6 lab=en}
C {devices/iopin.sym} -900 -400 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -900 400 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -740 -80 0 0 {name=MEP1
W=2
L=0.15
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -740 80 0 0 {name=MEN1
W=1
L=0.15
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} -540 -80 0 0 {name=MEP2
W=2
L=0.15
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -540 80 0 0 {name=MEN2
W=1
L=0.15
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -640 0 0 0 {name=l1 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -480 0 0 1 {name=l2 sig_type=std_logic lab=en_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 160 0 0 {name=CB model=cap_mim_m3_1 W=73 L=73 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 320 0 0 1 {name=M1
W=200
L=4
nf=40
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l3 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 0 0 0 {name=M2
W=200
L=4
nf=40
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 40 -300 0 1 {name=M3
W=336
L=8
nf=28
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 280 -300 0 0 {name=M4
W=336
L=8
nf=28
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 160 -300 0 0 {name=l4 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 100 80 0 0 {name=l6 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet3_01v8.sym} 80 240 0 0 {name=M5a
W=20
L=2
nf=2
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 200 240 0 0 {name=M5b
W=20
L=2
nf=2
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 320 240 0 0 {name=M5c
W=20
L=2
nf=2
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 440 240 0 0 {name=M5d
W=20
L=2
nf=2
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 560 240 0 0 {name=M5e
W=20
L=2
nf=2
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 680 240 0 0 {name=M5f
W=10
L=2
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 240 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 760 -300 0 0 {name=M7
W=234
L=2
nf=52
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1320 -300 0 0 {name=M8
W=9
L=2
nf=2
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 240 0 0 {name=M9
W=10
L=2
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CC model=cap_mim_m3_1 W=66 L=66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l8 sig_type=std_logic lab=c1}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -300 0 0 {name=M10
W=1
L=0.15
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l11 sig_type=std_logic lab=en_p}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 240 0 0 {name=M11
W=1
L=0.15
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l12 sig_type=std_logic lab=en_n}
C {devices/iopin.sym} -300 330 0 1 {name=p9 lab=ntail}
C {devices/iopin.sym} -300 -300 0 1 {name=p10 lab=pflat}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 -130 0 0 {name=MC2
W=20
L=1
nf=4
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 320 -130 0 1 {name=MC1
W=20
L=1
nf=4
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l13 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l14 sig_type=std_logic lab=vcas}
C {devices/lab_wire.sym} 20 -65 0 0 {name=l15 sig_type=std_logic lab=c2}
C {devices/lab_wire.sym} 300 -65 0 0 {name=l16 sig_type=std_logic lab=c1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -120 -300 0 0 {name=MR
W=32
L=4
nf=4
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -120 -200 0 0 {name=MCB
W=0.5
L=4
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l17 sig_type=std_logic lab=vcas}
C {devices/lab_wire.sym} -100 -250 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -100 -170 0 1 {name=l19 sig_type=std_logic lab=tail}
