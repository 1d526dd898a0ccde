v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Keelgap start-up} -700 -520 0 0 0.6 0.6 {}
T {en inverter, L=0.5 for low leakage} -480 -335 0 0 0.2 0.2 {}
T {weak lvt charger,
0.3 uA standing current} 120 -260 0 0 0.2 0.2 {}
T {estimated
wire load} 175 30 0 0 0.2 0.2 {}
T {held low when disabled} 250 160 0 0 0.2 0.2 {}
T {squares up the detector} 450 150 0 0 0.2 0.2 {}
T {holds the kick gate
at vss in operation} 610 150 0 0 0.2 0.2 {}
T {sense device, trips at 0.63 to 0.73 V,
well short of vbg} -260 150 0 0 0.2 0.2 {}
T {lvt clamp, keeps kick within a threshold
of vbg so that M7 never winds up in a dip,
moving vbg by 8 uV at ff_hot} 470 -410 0 0 0.2 0.2 {}
T {feeds the diode
only while kicking} 820 -370 0 0 0.2 0.2 {}
T {lvt diode of five 4.5 um fingers,
so that M7 copies the kick 10.4 times
(19 to 40 uA, 40 % of its own)} 820 -250 0 0 0.2 0.2 {}
T {ten 48 um res_high_po_0p35 units,
0.5 MOhm sets 2 to 4 uA of kick} 1130 20 0 0 0.2 0.2 {}
T {kick switch at the foot,
small and long for low leakage} 1220 -200 0 0 0.2 0.2 {}
N -700 -420 900 -420 {lab=vdd}
N -700 300 900 300 {lab=vss}
N -500 -420 -500 -290 {lab=vdd}
N -500 -70 -500 300 {lab=vss}
N -700 -180 -540 -180 {lab=en}
N -540 -260 -540 -180 {lab=en}
N -540 -180 -540 -100 {lab=en}
N -500 -230 -500 -180 {lab=enb}
N -500 -180 -500 -130 {lab=enb}
N -500 -180 -40 -180 {lab=enb}
N 0 -420 0 -360 {lab=vdd}
N 0 -300 0 -280 {lab=c1}
N 0 -280 0 -260 {lab=c1}
N 0 -200 0 -180 {lab=c2}
N 0 -180 0 -160 {lab=c2}
N 0 -100 0 -80 {lab=c3}
N 0 -80 0 -60 {lab=c3}
N -40 -330 -40 -230 {lab=enb}
N -40 -230 -40 -180 {lab=enb}
N -40 -180 -40 -130 {lab=enb}
N -40 -130 -40 -30 {lab=enb}
N 0 0 0 20 {lab=detect}
N 0 20 0 90 {lab=detect}
N 0 20 120 20 {lab=detect}
N 120 20 240 20 {lab=detect}
N 240 20 400 20 {lab=detect}
N 0 150 0 300 {lab=vss}
N -300 120 -40 120 {lab=vbg}
N 120 80 120 300 {lab=vss}
N 240 20 240 90 {lab=detect}
N 240 150 240 300 {lab=vss}
N 440 -420 440 -90 {lab=vdd}
N 440 130 440 300 {lab=vss}
N 400 -60 400 20 {lab=detect}
N 400 20 400 100 {lab=detect}
N 440 -30 440 20 {lab=detect_n}
N 440 20 440 70 {lab=detect_n}
N 440 20 560 20 {lab=detect_n}
N 600 -420 600 -90 {lab=vdd}
N 600 130 600 300 {lab=vss}
N 560 -60 560 20 {lab=detect_n}
N 560 20 560 100 {lab=detect_n}
N 600 -30 600 20 {lab=kick_on}
N 600 20 600 70 {lab=kick_on}
N 600 20 720 20 {lab=kick_on}
N 900 -420 1200 -420 {lab=vdd}
N 900 300 1200 300 {lab=vss}
N 800 -420 800 -360 {lab=vdd}
N 800 -300 800 -280 {lab=ks}
N 800 -280 800 -260 {lab=ks}
N 800 -200 800 -180 {lab=kick}
N 800 -180 800 -60 {lab=kick}
N 800 -60 900 -60 {lab=kick}
N 760 -230 740 -230 {lab=kick}
N 740 -230 740 -180 {lab=kick}
N 740 -180 800 -180 {lab=kick}
N 800 -180 960 -180 {lab=kick}
N 960 -180 960 -150 {lab=kick}
N 960 -90 960 -70 {}
N 960 -10 960 10 {}
N 960 70 960 90 {}
N 960 150 960 170 {}
N 1080 -90 1080 -70 {}
N 1080 -10 1080 10 {}
N 1080 70 1080 90 {}
N 1080 150 1080 170 {}
N 960 230 1080 230 {}
N 1080 -150 1080 -200 {}
N 1080 -200 1200 -200 {}
N 1200 -140 1200 300 {lab=vss}
C {devices/iopin.sym} -300 120 0 1 {name=p1 lab=vbg}
C {devices/iopin.sym} 900 -60 0 0 {name=p2 lab=kick}
C {devices/iopin.sym} -700 -180 0 1 {name=p3 lab=en}
C {devices/iopin.sym} -700 -420 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -700 300 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -520 -260 0 0 {name=ME1P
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
C {sky130_fd_pr/nfet3_01v8.sym} -520 -100 0 0 {name=ME1N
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
C {devices/lab_wire.sym} -300 -180 0 0 {name=l1 sig_type=std_logic lab=enb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -20 -330 0 0 {name=MC1
W=0.42
L=20
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l2 sig_type=std_logic lab=c1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -20 -230 0 0 {name=MC2
W=0.42
L=20
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l3 sig_type=std_logic lab=c2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -20 -130 0 0 {name=MC3
W=0.42
L=20
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l4 sig_type=std_logic lab=c3}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -20 -30 0 0 {name=MC4
W=0.42
L=20
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -20 120 0 0 {name=MS
W=0.42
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
C {sky130_fd_pr/nfet3_01v8.sym} 260 120 0 1 {name=MD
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
C {devices/lab_pin.sym} 280 120 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/capa.sym} 120 50 0 0 {name=CW1 value=2f}
C {devices/lab_wire.sym} 340 20 0 0 {name=l6 sig_type=std_logic lab=detect}
C {sky130_fd_pr/pfet3_01v8.sym} 420 -60 0 0 {name=MI1P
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
C {sky130_fd_pr/nfet3_01v8.sym} 420 100 0 0 {name=MI1N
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
C {devices/lab_wire.sym} 520 20 0 0 {name=l7 sig_type=std_logic lab=detect_n}
C {sky130_fd_pr/pfet3_01v8.sym} 580 -60 0 0 {name=MI2P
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
C {sky130_fd_pr/nfet3_01v8.sym} 580 100 0 0 {name=MI2N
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
C {devices/lab_wire.sym} 720 20 0 0 {name=l8 sig_type=std_logic lab=kick_on}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -120 0 0 {name=RK1 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -40 0 0 {name=RK2 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -40 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 40 0 0 {name=RK3 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 40 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 120 0 0 {name=RK4 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 120 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 200 0 0 {name=RK5 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 200 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 200 0 0 {name=RK6 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 120 0 0 {name=RK7 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 40 0 0 {name=RK8 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -40 0 0 {name=RK9 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -40 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -120 0 0 {name=RK10 L=48 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -330 0 0 {name=MKS
W=4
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
C {devices/lab_pin.sym} 760 -330 0 0 {name=l31 sig_type=std_logic lab=detect_n}
C {devices/lab_wire.sym} 800 -280 0 1 {name=l32 sig_type=std_logic lab=ks}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 780 -230 0 0 {name=MKR
W=22.5
L=2
nf=5
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 -170 0 0 {name=MK
W=0.42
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
C {devices/lab_pin.sym} 1160 -170 0 0 {name=l33 sig_type=std_logic lab=kick_on}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 660 -300 0 0 {name=MKA
W=2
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
C {devices/lab_pin.sym} 680 -330 0 1 {name=l34 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 680 -270 0 1 {name=l35 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l36 sig_type=std_logic lab=kick}
