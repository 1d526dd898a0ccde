v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Keelgap flat bias} -1000 -520 0 0 0.6 0.6 {}
T {local enable inverters, L=0.5
for low leakage} -880 -200 0 0 0.2 0.2 {}
T {lvt mirror load, L=4 for gain} -330 -330 0 0 0.2 0.2 {}
T {lvt pair at vtap, 32 um2 each,
offset of a few mV is 1 % of current} -330 -60 0 0 0.2 0.2 {}
T {tail, 1 uA from the PTAT nbias,
so the bias starts with the core} -420 60 0 0 0.2 0.2 {}
T {0.45 pF, dominant pole
of the follower loop} -80 -60 0 0 0.2 0.2 {}
T {lvt follower, wide for a low Vgs
so the OTA output stays below vdd} 40 -170 0 0 0.2 0.2 {}
T {eight 39 um res_high_po_0p35 units,
320 kOhm sets 2.5 uA from vtap} 90 300 0 0 0.2 0.2 {}
T {lvt diode, W/L = 20 keeps the
follower saturated at ss_cold} 150 -350 0 0 0.2 0.2 {}
T {twice the diode, 5 uA} 360 -330 0 0 0.2 0.2 {}
T {nflat diode, the 10 um unit
that every tail and sink copies} 360 -60 0 0 0.2 0.2 {}
T {off: follower gate to vss,
pflat to vdd, nflat to vss} 460 140 0 0 0.2 0.2 {}
N -1000 -400 720 -400 {lab=vdd}
N -1000 400 720 400 {lab=vss}
N -820 -400 -820 -110 {lab=vdd}
N -820 110 -820 400 {lab=vss}
N -640 -400 -640 -110 {lab=vdd}
N -640 110 -640 400 {lab=vss}
N -1000 0 -860 0 {lab=en}
N -860 -80 -860 0 {lab=en}
N -860 0 -860 80 {lab=en}
N -820 -50 -820 0 {lab=en_n}
N -820 0 -820 50 {lab=en_n}
N -820 0 -680 0 {lab=en_n}
N -680 -80 -680 0 {lab=en_n}
N -680 0 -680 80 {lab=en_n}
N -640 -50 -640 0 {lab=en_p}
N -640 0 -640 50 {lab=en_p}
N -640 0 -600 0 {lab=en_p}
N -300 -400 -300 -280 {lab=vdd}
N -100 -400 -100 -280 {lab=vdd}
N -260 -250 -200 -250 {lab=d1}
N -200 -250 -140 -250 {lab=d1}
N -200 -250 -200 -190 {lab=d1}
N -300 -190 -200 -190 {lab=d1}
N -300 -220 -300 -190 {lab=d1}
N -300 -190 -300 -150 {lab=d1}
N -100 -220 -100 -190 {lab=g}
N -100 -190 -100 -150 {lab=g}
N -300 -90 -300 -60 {lab=t}
N -100 -90 -100 -60 {lab=t}
N -300 -60 -200 -60 {lab=t}
N -200 -60 -100 -60 {lab=t}
N -200 -60 -200 -30 {lab=t}
N -200 30 -200 400 {lab=vss}
N -100 -190 -20 -190 {lab=g}
N -20 -190 -20 -150 {lab=g}
N -20 -190 60 -190 {lab=g}
N 60 -190 60 -120 {lab=g}
N 60 -120 100 -120 {lab=g}
N 140 -400 140 -280 {lab=vdd}
N 140 -220 140 -185 {lab=pflat}
N 140 -185 140 -150 {lab=pflat}
N 60 -250 100 -250 {lab=pflat}
N 100 -250 100 -185 {lab=pflat}
N 100 -185 140 -185 {lab=pflat}
N 140 -90 140 -40 {lab=s}
N 140 20 140 40 {lab=r1}
N 140 100 140 120 {lab=r2}
N 140 180 140 200 {lab=r3}
N 140 260 260 260 {lab=r4}
N 260 180 260 200 {lab=r5}
N 260 100 260 120 {lab=r6}
N 260 20 260 40 {lab=r7}
N 340 -400 340 -280 {lab=vdd}
N 340 -220 340 -185 {lab=nflat}
N 340 -185 340 -150 {lab=nflat}
N 300 -120 300 -185 {lab=nflat}
N 300 -185 340 -185 {lab=nflat}
N 340 -185 440 -185 {lab=nflat}
N 340 -90 340 400 {lab=vss}
C {devices/iopin.sym} -1000 -440 0 1 {name=p1 lab=vtap}
C {devices/iopin.sym} -1000 -470 0 1 {name=p2 lab=nbias}
C {devices/iopin.sym} 440 -185 0 0 {name=p3 lab=nflat}
C {devices/iopin.sym} 60 -250 0 1 {name=p4 lab=pflat}
C {devices/iopin.sym} -1000 0 0 1 {name=p5 lab=en}
C {devices/iopin.sym} -1000 -400 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -1000 400 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -840 -80 0 0 {name=MEP1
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
C {sky130_fd_pr/nfet3_01v8.sym} -840 80 0 0 {name=MEN1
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
C {sky130_fd_pr/pfet3_01v8.sym} -660 -80 0 0 {name=MEP2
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
C {sky130_fd_pr/nfet3_01v8.sym} -660 80 0 0 {name=MEN2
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
C {devices/lab_wire.sym} -750 0 0 0 {name=l1 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -600 0 0 1 {name=l2 sig_type=std_logic lab=en_p}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -280 -250 0 1 {name=MLA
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -120 -250 0 0 {name=MLB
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -280 -120 0 1 {name=MA
W=8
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -120 -120 0 0 {name=MB
W=8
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
C {devices/lab_pin.sym} -260 -120 0 1 {name=l3 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} -140 -120 0 0 {name=l4 sig_type=std_logic lab=s}
C {devices/lab_wire.sym} -250 -60 0 0 {name=l5 sig_type=std_logic lab=t}
C {devices/lab_wire.sym} -250 -250 0 0 {name=l6 sig_type=std_logic lab=d1}
C {sky130_fd_pr/nfet3_01v8.sym} -220 0 0 0 {name=MT
W=4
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
C {devices/lab_pin.sym} -240 0 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 -120 0 0 {name=CG model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 20 -190 0 0 {name=l9 sig_type=std_logic lab=g}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 120 -120 0 0 {name=MF
W=80
L=2
nf=8
body=vss
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 140 -65 0 0 {name=l10 sig_type=std_logic lab=s}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 -10 0 0 {name=RB1 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 70 0 0 {name=RB2 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 150 0 0 {name=RB3 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 230 0 0 {name=RB4 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 230 0 0 {name=RB5 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 150 0 0 {name=RB6 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 70 0 0 {name=RB7 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -10 0 0 {name=RB8 L=39 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -10 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 70 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 150 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 150 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 70 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 120 -250 0 0 {name=MP1
W=80
L=4
nf=8
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 320 -250 0 0 {name=MP2
W=160
L=4
nf=16
body=vdd
ad="'W*0.29'" as="'W*0.29'"
pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l20 sig_type=std_logic lab=pflat}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -120 0 0 {name=MN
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
C {sky130_fd_pr/nfet3_01v8.sym} 480 80 0 0 {name=MSG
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
C {devices/lab_pin.sym} 500 50 0 1 {name=l21 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 460 80 0 0 {name=l22 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 500 110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -80 0 0 {name=MSP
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
C {devices/lab_pin.sym} 500 -110 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -80 0 0 {name=l25 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l26 sig_type=std_logic lab=pflat}
C {sky130_fd_pr/nfet3_01v8.sym} 620 80 0 0 {name=MSN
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
C {devices/lab_pin.sym} 640 50 0 1 {name=l27 sig_type=std_logic lab=nflat}
C {devices/lab_pin.sym} 600 80 0 0 {name=l28 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 640 110 0 1 {name=l29 sig_type=std_logic lab=vss}
