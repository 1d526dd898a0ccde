v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Keelgap output buffer} -2000 -520 0 0 0.6 0.6 {}
T {local inverters, L=0.5
for low leakage} -1830 -200 0 0 0.2 0.2 {}
T {range inverters,
same size} -1310 -200 0 0 0.2 0.2 {}
T {tap 8/9 for gain 1.125} -880 -150 0 0 0.2 0.2 {}
T {tap 6/9 for gain 1.5,
lvt passes 0.8 V} -440 -165 0 0 0.2 0.2 {}
T {estimated
wire load} -180 25 0 0 0.2 0.2 {}
T {lvt gate passes nbias
at ss_cold} -830 260 0 0 0.2 0.2 {}
T {holds the mirrors off
when disabled} -450 355 0 0 0.2 0.2 {}
T {2.1 pF, holds vin against
the pair gate coupling} -185 190 0 0 0.2 0.2 {}
T {lvt mirror load, 80 um2
for offset and low gm} 80 -305 0 0 0.2 0.2 {}
T {lvt pair, 200 um2,
headroom at 0.8 V} 400 -25 0 0 0.2 0.2 {}
T {tail, two 5 uA nbias units of 10 um} 240 100 0 0 0.2 0.2 {}
T {estimated wire load} 455 -140 0 0 0.2 0.2 {}
T {output device off
when disabled} 550 -285 0 0 0.2 0.2 {}
T {lvt output, 9x load W/L
for 25 uA} 790 -285 0 0 0.2 0.2 {}
T {nulling resistor, 11.9k} 655 -68 0 0 0.2 0.2 {}
T {Miller cap, 8.5 pF,
bottom plate on vout} 655 40 0 0 0.2 0.2 {}
T {sink, four 5 uA nbias units of 10 um} 790 100 0 0 0.2 0.2 {}
T {vout to vss when disabled} 1690 280 0 0 0.2 0.2 {}
T {string, nine 25.5k units,
5 uA at 1.2 V} 2110 -295 0 0 0.2 0.2 {}
N -2000 -420 800 -420 {lab=vdd}
N -2000 440 2000 440 {lab=vss}
N -1840 -420 -1840 -110 {lab=vdd}
N -1840 110 -1840 440 {lab=vss}
N -1640 -420 -1640 -110 {lab=vdd}
N -1640 110 -1640 440 {lab=vss}
N -1320 -420 -1320 -110 {lab=vdd}
N -1320 110 -1320 440 {lab=vss}
N -1120 -420 -1120 -110 {lab=vdd}
N -1120 110 -1120 440 {lab=vss}
N -2000 0 -1880 0 {lab=en}
N -1880 -80 -1880 0 {lab=en}
N -1880 0 -1880 80 {lab=en}
N -1840 -50 -1840 0 {lab=enb}
N -1840 0 -1840 50 {lab=enb}
N -1840 0 -1680 0 {lab=enb}
N -1680 -80 -1680 0 {lab=enb}
N -1680 0 -1680 80 {lab=enb}
N -1640 -50 -1640 0 {lab=eni}
N -1640 0 -1640 50 {lab=eni}
N -1640 0 -1600 0 {lab=eni}
N -1460 0 -1360 0 {lab=range}
N -1360 -80 -1360 0 {lab=range}
N -1360 0 -1360 80 {lab=range}
N -1320 -50 -1320 0 {lab=rangeb}
N -1320 0 -1320 50 {lab=rangeb}
N -1320 0 -1160 0 {lab=rangeb}
N -1160 -80 -1160 0 {lab=rangeb}
N -1160 0 -1160 80 {lab=rangeb}
N -1120 -50 -1120 0 {lab=rangei}
N -1120 0 -1120 50 {lab=rangei}
N -1120 0 -1080 0 {lab=rangei}
N -880 -120 -880 -90 {lab=f8}
N -880 -120 -680 -120 {lab=f8}
N -680 -120 -680 -90 {lab=f8}
N -880 -30 -880 0 {lab=inn}
N -680 -30 -680 0 {lab=inn}
N -440 -120 -440 -90 {lab=f6}
N -440 -120 -240 -120 {lab=f6}
N -240 -120 -240 -90 {lab=f6}
N -440 -30 -440 0 {lab=inn}
N -240 -30 -240 0 {lab=inn}
N -880 0 -680 0 {lab=inn}
N -680 0 -440 0 {lab=inn}
N -440 0 -240 0 {lab=inn}
N -240 0 -80 0 {lab=inn}
N -80 0 -20 0 {lab=inn}
N -1000 120 -840 120 {lab=nbias}
N -840 120 -840 150 {lab=nbias}
N -840 120 -640 120 {lab=nbias}
N -640 120 -640 150 {lab=nbias}
N -840 210 -840 240 {lab=nbi}
N -840 240 -640 240 {lab=nbi}
N -640 210 -640 240 {lab=nbi}
N -640 240 -640 340 {lab=nbi}
N -540 400 -540 440 {lab=vss}
N -300 120 -200 120 {lab=vin}
N 20 -420 20 -350 {lab=vdd}
N 300 -420 300 -350 {lab=vdd}
N 60 -320 260 -320 {lab=dm}
N 60 -320 60 -260 {lab=dm}
N 20 -260 60 -260 {lab=dm}
N 20 -290 20 -260 {lab=dm}
N 20 -260 20 -150 {lab=dm}
N 20 -150 20 -30 {lab=dm}
N -20 -150 20 -150 {lab=dm}
N 300 -290 300 -160 {lab=x}
N 300 -160 300 -30 {lab=x}
N 20 30 20 80 {lab=tail}
N 300 30 300 80 {lab=tail}
N 20 80 160 80 {lab=tail}
N 160 80 300 80 {lab=tail}
N 160 80 160 150 {lab=tail}
N 100 150 160 150 {lab=tail}
N 160 150 220 150 {lab=tail}
N 100 150 100 210 {lab=tail}
N 220 150 220 210 {lab=tail}
N 100 270 100 440 {lab=vss}
N 220 270 220 440 {lab=vss}
N 60 240 60 340 {lab=nbi}
N 180 240 180 340 {lab=nbi}
N -640 340 -540 340 {lab=nbi}
N -540 340 60 340 {lab=nbi}
N 60 340 180 340 {lab=nbi}
N 180 340 740 340 {lab=nbi}
N 740 340 860 340 {lab=nbi}
N 860 340 980 340 {lab=nbi}
N 980 340 1100 340 {lab=nbi}
N 300 -160 400 -160 {lab=x}
N 400 -160 540 -160 {lab=x}
N 540 -160 640 -160 {lab=x}
N 640 -160 740 -160 {lab=x}
N 740 -320 740 -160 {lab=x}
N 540 -420 540 -350 {lab=vdd}
N 540 -290 540 -160 {lab=x}
N 780 -420 780 -350 {lab=vdd}
N 780 -290 780 150 {lab=vout}
N 640 -160 640 -130 {lab=x}
N 640 -70 640 -50 {lab=cz}
N 640 -50 640 -30 {lab=cz}
N 640 30 640 150 {lab=vout}
N 640 150 780 150 {lab=vout}
N 780 150 900 150 {lab=vout}
N 900 150 1020 150 {lab=vout}
N 1020 150 1140 150 {lab=vout}
N 1140 150 1260 150 {lab=vout}
N 1260 150 1380 150 {lab=vout}
N 1380 150 1500 150 {lab=vout}
N 1500 150 1680 150 {lab=vout}
N 1680 150 1800 150 {lab=vout}
N 780 150 780 210 {lab=vout}
N 900 150 900 210 {lab=vout}
N 1020 150 1020 210 {lab=vout}
N 1140 150 1140 210 {lab=vout}
N 780 270 780 440 {lab=vss}
N 900 270 900 440 {lab=vss}
N 1020 270 1020 440 {lab=vss}
N 1140 270 1140 440 {lab=vss}
N 740 240 740 340 {lab=nbi}
N 860 240 860 340 {lab=nbi}
N 980 240 980 340 {lab=nbi}
N 1100 240 1100 340 {lab=nbi}
N 1680 150 1680 210 {lab=vout}
N 1680 270 1680 440 {lab=vss}
N 1900 -360 2000 -360 {lab=fb}
N 2000 -360 2000 -310 {lab=fb}
N 2000 -250 2000 -240 {lab=f8}
N 2000 -240 2000 -230 {lab=f8}
N 2000 -170 2000 -160 {lab=f7}
N 2000 -160 2000 -150 {lab=f7}
N 2000 -90 2000 -80 {lab=f6}
N 2000 -80 2000 -70 {lab=f6}
N 2000 -10 2000 0 {lab=f5}
N 2000 0 2000 10 {lab=f5}
N 2000 70 2000 80 {lab=f4}
N 2000 80 2000 90 {lab=f4}
N 2000 150 2000 160 {lab=f3}
N 2000 160 2000 170 {lab=f3}
N 2000 230 2000 240 {lab=f2}
N 2000 240 2000 250 {lab=f2}
N 2000 310 2000 320 {lab=f1}
N 2000 320 2000 330 {lab=f1}
N 2000 390 2000 440 {lab=vss}
C {devices/iopin.sym} -300 120 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} 1800 150 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} 1900 -360 0 1 {name=p3 lab=fb}
C {devices/iopin.sym} -1460 0 0 1 {name=p4 lab=range}
C {devices/iopin.sym} -1000 120 0 1 {name=p5 lab=nbias}
C {devices/iopin.sym} -2000 0 0 1 {name=p6 lab=en}
C {devices/iopin.sym} -2000 -420 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -2000 440 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -1860 -80 0 0 {name=ME1P
W=1
L=0.5
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -1860 80 0 0 {name=ME1N
W=1
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -1740 0 0 0 {name=l1 sig_type=std_logic lab=enb}
C {sky130_fd_pr/pfet3_01v8.sym} -1660 -80 0 0 {name=ME2P
W=1
L=0.5
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 80 0 0 {name=ME2N
W=1
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1600 0 0 1 {name=l2 sig_type=std_logic lab=eni}
C {sky130_fd_pr/pfet3_01v8.sym} -1340 -80 0 0 {name=MR1P
W=1
L=0.5
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -1340 80 0 0 {name=MR1N
W=1
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} -1220 0 0 0 {name=l3 sig_type=std_logic lab=rangeb}
C {sky130_fd_pr/pfet3_01v8.sym} -1140 -80 0 0 {name=MR2P
W=1
L=0.5
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -1140 80 0 0 {name=MR2N
W=1
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1080 0 0 1 {name=l4 sig_type=std_logic lab=rangei}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -860 180 0 0 {name=MBN
W=1
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -880 180 0 0 {name=l5 sig_type=std_logic lab=eni}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -660 180 0 0 {name=MBP
W=1
L=0.5
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -680 180 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -840 240 0 0 {name=l7 sig_type=std_logic lab=nbi}
C {sky130_fd_pr/nfet3_01v8.sym} -560 370 0 0 {name=MBD
W=1
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -580 370 0 0 {name=l8 sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 320 0 0 1 {name=M1
W=100
L=2
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l9 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 0 0 0 {name=M2
W=100
L=2
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 40 -320 0 1 {name=M3
W=20
L=4
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 280 -320 0 0 {name=M4
W=20
L=4
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 sig_type=std_logic lab=dm}
C {devices/lab_wire.sym} 100 80 0 0 {name=l11 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet3_01v8.sym} 80 240 0 0 {name=MT1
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 240 0 0 {name=MT2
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 760 -320 0 0 {name=M5
W=45
L=1
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 760 240 0 0 {name=MS1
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
C {sky130_fd_pr/nfet3_01v8.sym} 880 240 0 0 {name=MS2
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
C {sky130_fd_pr/nfet3_01v8.sym} 1000 240 0 0 {name=MS3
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
C {sky130_fd_pr/nfet3_01v8.sym} 1120 240 0 0 {name=MS4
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
C {sky130_fd_pr/res_high_po_0p69.sym} 640 -100 0 0 {name=RZ L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -50 0 0 {name=l13 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CC model=cap_mim_m3_1 W=65 L=65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 150 0 0 {name=CV model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 180 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -320 0 0 {name=MXU
W=1
L=0.5
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l15 sig_type=std_logic lab=eni}
C {sky130_fd_pr/nfet3_01v8.sym} 1660 240 0 0 {name=MOD
W=1
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 240 0 0 {name=l16 sig_type=std_logic lab=enb}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 -280 0 0 {name=RF1 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 -200 0 0 {name=RF2 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 -120 0 0 {name=RF3 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 -40 0 0 {name=RF4 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 40 0 0 {name=RF5 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 120 0 0 {name=RF6 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 200 0 0 {name=RF7 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 280 0 0 {name=RF8 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 360 0 0 {name=RF9 L=222 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 280 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -240 0 0 {name=l26 sig_type=std_logic lab=f8}
C {devices/lab_pin.sym} 2000 -160 0 0 {name=l27 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l28 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l29 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l30 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 2000 160 0 0 {name=l31 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 2000 240 0 0 {name=l32 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l33 sig_type=std_logic lab=f1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -460 -60 0 0 {name=MHN
W=2
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -480 -60 0 0 {name=l34 sig_type=std_logic lab=rangei}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -260 -60 0 0 {name=MHP
W=2
L=0.5
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l35 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} -440 -120 0 0 {name=l36 sig_type=std_logic lab=f6}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -900 -60 0 0 {name=MLN
W=2
L=0.5
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -920 -60 0 0 {name=l37 sig_type=std_logic lab=rangeb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -700 -60 0 0 {name=MLP
W=2
L=0.5
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -720 -60 0 0 {name=l38 sig_type=std_logic lab=rangei}
C {devices/lab_pin.sym} -880 -120 0 0 {name=l39 sig_type=std_logic lab=f8}
C {devices/lab_pin.sym} -880 0 0 0 {name=l40 sig_type=std_logic lab=inn}
C {devices/capa.sym} 400 -130 0 0 {name=CW1 value=5f}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 30 0 0 {name=CW2 value=5f}
C {devices/lab_pin.sym} -80 60 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 470 -160 0 0 {name=l43 sig_type=std_logic lab=x}
