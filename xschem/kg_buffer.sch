v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Keelgap output buffer} -2300 -900 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet3_01v8.sym} -2000 -700 0 0 {name=ME1P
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
T {enable and range inverters,
L=0.5 for low leakage} -1960 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -2000 -500 0 0 {name=ME1N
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
C {sky130_fd_pr/pfet3_01v8.sym} -1800 -700 0 0 {name=ME2P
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
C {sky130_fd_pr/nfet3_01v8.sym} -1800 -500 0 0 {name=ME2N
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
C {sky130_fd_pr/pfet3_01v8.sym} -1600 -700 0 0 {name=MR1P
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
C {sky130_fd_pr/nfet3_01v8.sym} -1600 -500 0 0 {name=MR1N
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
C {sky130_fd_pr/pfet3_01v8.sym} -1400 -700 0 0 {name=MR2P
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
C {sky130_fd_pr/nfet3_01v8.sym} -1400 -500 0 0 {name=MR2N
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -2000 -100 0 0 {name=MBN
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
T {bias gate, lvt passes
nbias at ss_cold} -1960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1800 -100 0 0 {name=MBP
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
C {sky130_fd_pr/nfet3_01v8.sym} -1600 -100 0 0 {name=MBD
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
T {holds every nbias
unit off when disabled} -1560 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1200 -100 0 0 {name=MHN
W=6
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
T {range gates, W=6 keeps
their noise under 2 uV} -1160 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1000 -100 0 0 {name=MHP
W=6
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -800 -100 0 0 {name=MLN
W=6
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -600 -100 0 0 {name=MLP
W=6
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -200 -700 0 0 {name=M3
W=40
L=6
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
T {mirror, L=6 slows the mirror half
of the signal above the UGF, W=40
keeps vdsat low for ff_hot} -160 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -700 0 0 {name=M4
W=40
L=6
nf=1
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -200 -400 0 0 {name=MC2
W=80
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
T {wide, short cascodes for gm,
Cc enters at c1} -160 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 -400 0 0 {name=MC1
W=80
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -200 -100 0 0 {name=M2
W=50
L=4
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
T {lvt pair, 200 um2 for offset,
W/L 12.5 keeps its gm below
the cascodes' gm} -160 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 -100 0 0 {name=M1
W=50
L=4
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -100 200 0 0 {name=MT1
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
T {tail, two 5 uA nbias units} -60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 200 0 0 {name=MT2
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
C {sky130_fd_pr/nfet3_01v8.sym} 500 200 0 0 {name=MNB
W=2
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
T {1 uA from nbias for the
PMOS bias pb} 540 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -700 0 0 {name=MPB
W=4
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
T {pb diode} 540 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -100 0 0 {name=MVD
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
T {vcas to vss when disabled} 940 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 -700 0 0 {name=M5
W=24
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
T {lvt output, W/L=24 so that its Vsg
leaves the mirror headroom at ff_hot} 1440 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 -700 0 0 {name=MXH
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
T {holds x at vdd, so M5 stays off,
until rdy has risen} 1240 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 200 0 0 {name=MOD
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
T {vout to vss while disabled
or not ready} 2040 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CC model=cap_mim_m3_1 W=65 L=32 MF=1 spiceprefix=X}
T {Cc, 4.2 pF from vout into the
cascode source, bottom plate on vout} 1040 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CVC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF, holds vcas to vss,
because ripple on c1 enters
x through Cc} 940 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 200 0 0 {name=CV model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2.1 pF, holds vin against
the pair gate coupling} -360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 -700 0 0 {name=RF1 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
T {string, nine 8.5k units,
low R for noise and sink current} 2340 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 -600 0 0 {name=RF2 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 -500 0 0 {name=RF3 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 -400 0 0 {name=RF4 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 -300 0 0 {name=RF5 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 -200 0 0 {name=RF6 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 -100 0 0 {name=RF7 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 0 0 0 {name=RF8 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 100 0 0 {name=RF9 model=res_high_po_2p85 L=74 mult=1 spiceprefix=X}
C {devices/capa.sym} 1200 -400 0 0 {name=CW1 value=5f}
C {devices/capa.sym} -400 -100 0 0 {name=CW2 value=5f}
C {devices/capa.sym} 1100 -100 0 0 {name=CW3 value=5f}
T {estimated wire loads} 1160 -500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -2300 0 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} -2300 100 0 1 {name=p2 lab=vout}
C {devices/iopin.sym} -2300 200 0 1 {name=p3 lab=fb}
C {devices/iopin.sym} -2300 300 0 1 {name=p4 lab=range}
C {devices/iopin.sym} -2300 400 0 1 {name=p5 lab=nbias}
C {devices/iopin.sym} -2300 500 0 1 {name=p6 lab=en}
C {devices/iopin.sym} -2300 600 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -2300 700 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} -2020 -700 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -1980 -730 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1980 -670 0 1 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -2020 -500 0 0 {name=l4 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -1980 -530 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1980 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1820 -700 0 0 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1780 -730 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1780 -670 0 1 {name=l9 sig_type=std_logic lab=eni}
C {devices/lab_pin.sym} -1820 -500 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1780 -530 0 1 {name=l11 sig_type=std_logic lab=eni}
C {devices/lab_pin.sym} -1780 -470 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1620 -700 0 0 {name=l13 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} -1580 -730 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1580 -670 0 1 {name=l15 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} -1620 -500 0 0 {name=l16 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} -1580 -530 0 1 {name=l17 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} -1580 -470 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1420 -700 0 0 {name=l19 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} -1380 -730 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1380 -670 0 1 {name=l21 sig_type=std_logic lab=rangei}
C {devices/lab_pin.sym} -1420 -500 0 0 {name=l22 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} -1380 -530 0 1 {name=l23 sig_type=std_logic lab=rangei}
C {devices/lab_pin.sym} -1380 -470 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -2020 -100 0 0 {name=l25 sig_type=std_logic lab=eni}
C {devices/lab_pin.sym} -1980 -130 0 1 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -1980 -70 0 1 {name=l27 sig_type=std_logic lab=nbi}
C {devices/lab_pin.sym} -1820 -100 0 0 {name=l28 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1780 -130 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -1780 -70 0 1 {name=l30 sig_type=std_logic lab=nbi}
C {devices/lab_pin.sym} -1620 -100 0 0 {name=l31 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1580 -130 0 1 {name=l32 sig_type=std_logic lab=nbi}
C {devices/lab_pin.sym} -1580 -70 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1220 -100 0 0 {name=l34 sig_type=std_logic lab=rangei}
C {devices/lab_pin.sym} -1180 -130 0 1 {name=l35 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} -1180 -70 0 1 {name=l36 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -1020 -100 0 0 {name=l37 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} -980 -130 0 1 {name=l38 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} -980 -70 0 1 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -820 -100 0 0 {name=l40 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} -780 -130 0 1 {name=l41 sig_type=std_logic lab=f8}
C {devices/lab_pin.sym} -780 -70 0 1 {name=l42 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l43 sig_type=std_logic lab=rangei}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l44 sig_type=std_logic lab=f8}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l46 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} -180 -730 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -670 0 1 {name=l48 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l49 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l52 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l53 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l54 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l55 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l56 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l57 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l58 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l59 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l60 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l61 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l62 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -120 200 0 0 {name=l64 sig_type=std_logic lab=nbi}
C {devices/lab_pin.sym} -80 170 0 1 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -80 230 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 200 0 0 {name=l67 sig_type=std_logic lab=nbi}
C {devices/lab_pin.sym} 120 170 0 1 {name=l68 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 230 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l70 sig_type=std_logic lab=nbi}
C {devices/lab_pin.sym} 520 170 0 1 {name=l71 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 520 230 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l73 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l75 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l85 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l86 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l88 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l90 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l91 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l93 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l103 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l104 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l106 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l107 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l108 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 170 0 1 {name=l110 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -400 230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -730 0 1 {name=l112 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2300 -670 0 1 {name=l113 sig_type=std_logic lab=f8}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l115 sig_type=std_logic lab=f8}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l116 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -530 0 1 {name=l118 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} 2300 -470 0 1 {name=l119 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l121 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l122 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l124 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l125 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -230 0 1 {name=l127 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l128 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l130 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l131 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l133 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l134 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 70 0 1 {name=l136 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2300 130 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l139 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 -130 0 1 {name=l141 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -400 -70 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l143 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l144 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 -700 0 0 {name=MCP
W=2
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
C {devices/lab_pin.sym} 680 -700 0 0 {name=l201 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l202 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l203 sig_type=std_logic lab=vcas}
T {vcas one lvt diode below vdd, so it
follows x = vdd - Vsg(M5); at 0.1 uA
it sits about 0.2 V above x, which
leaves M1 and MC1 100 mV at 1.62 V} 740 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -400 0 0 {name=MCN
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
C {devices/lab_pin.sym} 680 -400 0 0 {name=l204 sig_type=std_logic lab=nbi}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l205 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l206 sig_type=std_logic lab=vss}
T {0.1 uA from nbias, so the diode's
1/gm and CVC keep vdd ripple
off vcas above about 100 kHz} 740 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 500 0 0 {name=M6
W=2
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
C {devices/lab_pin.sym} 980 500 0 0 {name=l207 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l209 sig_type=std_logic lab=d6}
T {M5 current sense,
a twelfth of M5} 1040 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 800 0 0 {name=MD6
W=1
L=1
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 800 0 0 {name=l210 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l211 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 800 0 0 {name=MM7
W=1
L=1
nf=1
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l213 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l214 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l215 sig_type=std_logic lab=vss}
T {1:1, takes the sensed
current out of z} 1040 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 500 0 0 {name=MPZ
W=12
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
C {devices/lab_pin.sym} 1180 500 0 0 {name=l216 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l218 sig_type=std_logic lab=z}
T {three pb units (3 uA) into z, less
M6's copy of M5; what is left
drives the sink, so the sink grows
as the loop turns M5 down} 1240 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 800 0 0 {name=MDZ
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
C {devices/lab_pin.sym} 1380 800 0 0 {name=l219 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l220 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l221 sig_type=std_logic lab=sd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 1100 0 0 {name=RD L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1070 0 1 {name=l222 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1400 1130 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CD model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l225 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1600 1130 0 1 {name=l226 sig_type=std_logic lab=vss}
T {RD, 60 kOhm under the z diode, lets the
sink reach 80 uA from 3 uA; CD (1.3 pF)
shorts it above 2 MHz, because its
gain there made the output ring} 1440 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 800 0 0 {name=MS
W=4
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
C {devices/lab_pin.sym} 1580 800 0 0 {name=l227 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l228 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l229 sig_type=std_logic lab=vss}
T {class-AB sink,
four z diodes wide} 1640 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 800 0 0 {name=MZD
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
C {devices/lab_pin.sym} 1780 800 0 0 {name=l230 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l231 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l232 sig_type=std_logic lab=vss}
T {sink off while disabled
or not ready} 1840 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2000 500 0 0 {name=MRU
W=0.42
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
C {devices/lab_pin.sym} 1980 500 0 0 {name=l233 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l235 sig_type=std_logic lab=rdy}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 800 0 0 {name=MRD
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
C {devices/lab_pin.sym} 1980 800 0 0 {name=l236 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l237 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=CRY model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 770 0 1 {name=l239 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2200 830 0 1 {name=l240 sig_type=std_logic lab=vss}
T {soft start: a weak pb copy charges
CRY (0.45 pF) once the bias is up,
and MXH lets x go over about 1 us;
EN low empties CRY} 2040 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 500 0 0 {name=MNP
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
C {devices/lab_pin.sym} 2380 500 0 0 {name=l301 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l303 sig_type=std_logic lab=rdyb}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 800 0 0 {name=MNN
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
C {devices/lab_pin.sym} 2380 800 0 0 {name=l304 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l305 sig_type=std_logic lab=rdyb}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l306 sig_type=std_logic lab=vss}
T {rdyb, active high
while not ready} 2440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 700 500 0 0 {name=MCS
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
C {devices/lab_pin.sym} 680 500 0 0 {name=l401 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 720 470 0 1 {name=l402 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 530 0 1 {name=l403 sig_type=std_logic lab=vcs}
T {cuts the vcas diode
when disabled} 740 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 500 0 0 {name=R2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 470 0 1 {name=l501 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -400 530 0 1 {name=l502 sig_type=std_logic lab=c2r}
C {devices/lab_pin.sym} -420 500 0 0 {name=l503 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 500 0 0 {name=CC2 model=cap_mim_m3_1 W=65 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 470 0 1 {name=l504 sig_type=std_logic lab=c2r}
C {devices/lab_pin.sym} -200 530 0 1 {name=l505 sig_type=std_logic lab=vss}
T {CC2, a twin of Cc to vss through R2: vdd ripple on vcas
moves c1 and c2 alike, so the charge that Cc draws from c1
is also drawn from c2 and the mirror cancels it at x;
R2 (100 kOhm) takes CC2 out of the loop above 400 kHz} -360 580 0 0 0.2 0.2 {}
