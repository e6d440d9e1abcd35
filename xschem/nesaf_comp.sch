v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {double-tail comparator and SR latch} -100 -640 0 0 0.4 0.4 {}
T {M4, M5 0.6/0.15: reset FP and FN
to VDDD well within the low phase} 480 -250 0 0 0.2 0.2 {}
T {M1, M2 3/0.15: sigma_Vt 11.8 mV
differential, inside the offset budget} -80 10 0 0 0.2 0.2 {}
T {M3 0.6/0.15: narrow on purpose, so the
pair integrates at a higher gm/Id
and masks the latch offset} 440 170 0 0 0.2 0.2 {}
T {M12 2/0.15: latch tail, regenerates
within 0.3 ns at ss_hot} 1180 -455 0 0 0.2 0.2 {}
T {M10, M11 1.5/0.15: latch pfets} 1200 -240 0 0 0.2 0.2 {}
T {M8, M9 1/0.15: latch nfets} 1200 60 0 0 0.2 0.2 {}
T {M6, M7 2/0.15: hold OP and ON
low until FP and FN fall,
wide for matching} 720 60 0 0 0.2 0.2 {}
T {M17, M18 0.42/0.15,
M19, M20 1/0.15: NOR of
OP and Q, pfets in series} 1680 60 0 0 0.2 0.2 {}
T {M13, M14 0.42/0.15,
M15, M16 1/0.15: NOR of
ON and QB, pfets in series} 2080 60 0 0 0.2 0.2 {}
T {M23, M24: dummy inverter,
loads Q as the output
inverter loads QB} 2480 -390 0 0 0.2 0.2 {}
T {M21 0.42/0.15: minimum, so that TH
still holds 0.2 ns after CK at ff_hot
M22 0.84/0.15} 2740 -390 0 0 0.2 0.2 {}
T {estimate: input wiring of the
undrawn comparator, about
10 um of metal3 under the
CK and CKB lines} -240 170 0 0 0.2 0.2 {}
T {estimate: TH route to
the encoder's register,
about 0.2 mm} 2860 -50 0 0 0.2 0.2 {}
N 220 -320 220 -500 {lab=VDDD}
N 440 -320 440 -500 {lab=VDDD}
N 220 -290 180 -290 {lab=VDDD}
N 440 -290 480 -290 {lab=VDDD}
N 260 -290 400 -290 {lab=CK}
N 220 80 260 80 {lab=VSS}
N 440 80 400 80 {lab=VSS}
N -100 80 -40 80 {lab=INP}
N -40 80 180 80 {lab=INP}
N -40 140 -40 160 {lab=VSS}
N 480 80 520 80 {lab=INN}
N 520 80 560 80 {lab=INN}
N 520 140 520 160 {lab=VSS}
N 220 -260 220 -120 {lab=FP}
N 220 -120 220 50 {lab=FP}
N 220 -120 160 -120 {lab=FP}
N 440 -260 440 0 {lab=FN}
N 440 0 440 50 {lab=FN}
N 220 110 220 150 {lab=TS}
N 220 150 330 150 {lab=TS}
N 330 150 440 150 {lab=TS}
N 440 150 440 110 {lab=TS}
N 330 150 330 190 {lab=TS}
N -100 220 290 220 {lab=CK}
N 330 220 370 220 {lab=VSS}
N 330 250 330 300 {lab=VSS}
N 440 0 660 0 {lab=FN}
N 700 0 740 0 {lab=VSS}
N 700 30 700 300 {lab=VSS}
N 940 -290 900 -290 {lab=VDDD}
N 940 0 900 0 {lab=VSS}
N 1160 -290 1200 -290 {lab=VDDD}
N 1160 0 1200 0 {lab=VSS}
N 940 30 940 300 {lab=VSS}
N 1160 30 1160 300 {lab=VSS}
N 940 -260 940 -180 {lab=ON}
N 940 -180 940 -80 {lab=ON}
N 940 -80 940 -30 {lab=ON}
N 1160 -260 1160 -120 {lab=OP}
N 1160 -120 1160 -80 {lab=OP}
N 1160 -80 1160 -30 {lab=OP}
N 980 -290 980 -120 {lab=OP}
N 980 -120 980 0 {lab=OP}
N 1120 -290 1120 -180 {lab=ON}
N 1120 -180 1120 0 {lab=ON}
N 940 -180 1120 -180 {lab=ON}
N 980 -120 1160 -120 {lab=OP}
N 700 -30 700 -80 {lab=ON}
N 700 -80 940 -80 {lab=ON}
N 1380 -30 1380 -80 {lab=OP}
N 1380 -80 1160 -80 {lab=OP}
N 1420 0 1450 0 {lab=FP}
N 1380 0 1340 0 {lab=VSS}
N 1380 30 1380 300 {lab=VSS}
N 940 -320 940 -360 {lab=TL}
N 940 -360 1050 -360 {lab=TL}
N 1050 -360 1160 -360 {lab=TL}
N 1160 -360 1160 -320 {lab=TL}
N 1050 -360 1050 -400 {lab=TL}
N 950 -430 1010 -430 {lab=CKB}
N 1050 -430 1090 -430 {lab=VDDD}
N 1050 -460 1050 -500 {lab=VDDD}
N 1660 -410 1660 -500 {lab=VDDD}
N 1660 -380 1700 -380 {lab=VDDD}
N 1660 -260 1620 -260 {lab=VDDD}
N 1660 0 1700 0 {lab=VSS}
N 1860 0 1820 0 {lab=VSS}
N 1660 30 1660 300 {lab=VSS}
N 1860 30 1860 300 {lab=VSS}
N 1660 -350 1660 -290 {lab=QBX}
N 1160 -120 1540 -120 {lab=OP}
N 1540 -380 1540 -120 {lab=OP}
N 1540 -120 1540 0 {lab=OP}
N 1540 -380 1620 -380 {lab=OP}
N 1540 0 1620 0 {lab=OP}
N 1660 -230 1660 -150 {lab=QB}
N 1660 -150 1660 -80 {lab=QB}
N 1660 -80 1660 -30 {lab=QB}
N 1860 -30 1860 -80 {lab=QB}
N 1860 -80 1660 -80 {lab=QB}
N 1700 -260 1900 -260 {lab=Q}
N 1900 -260 1900 -200 {lab=Q}
N 1900 -200 1900 0 {lab=Q}
N 2060 -410 2060 -500 {lab=VDDD}
N 2060 -380 2020 -380 {lab=VDDD}
N 2060 -260 2100 -260 {lab=VDDD}
N 2060 0 2100 0 {lab=VSS}
N 2260 0 2220 0 {lab=VSS}
N 2060 30 2060 300 {lab=VSS}
N 2260 30 2260 300 {lab=VSS}
N 2060 -350 2060 -290 {lab=QX}
N 2100 -380 2130 -380 {lab=ON}
N 2300 0 2330 0 {lab=ON}
N 2020 -260 2020 -150 {lab=QB}
N 2020 -150 2020 0 {lab=QB}
N 1660 -150 2020 -150 {lab=QB}
N 2060 -230 2060 -200 {lab=Q}
N 2060 -200 2060 -80 {lab=Q}
N 2060 -80 2060 -30 {lab=Q}
N 2260 -30 2260 -80 {lab=Q}
N 2260 -80 2060 -80 {lab=Q}
N 2060 -200 1900 -200 {lab=Q}
N 2460 -290 2460 -500 {lab=VDDD}
N 2460 30 2460 300 {lab=VSS}
N 2460 -260 2500 -260 {lab=VDDD}
N 2460 0 2500 0 {lab=VSS}
N 2420 -260 2420 -200 {lab=Q}
N 2420 -200 2420 0 {lab=Q}
N 2060 -200 2420 -200 {lab=Q}
N 2460 -230 2460 -100 {lab=QD}
N 2460 -100 2460 -30 {lab=QD}
N 2460 -100 2500 -100 {lab=QD}
N 2720 -290 2720 -500 {lab=VDDD}
N 2720 30 2720 300 {lab=VSS}
N 2720 -260 2760 -260 {lab=VDDD}
N 2720 0 2760 0 {lab=VSS}
N 2680 -260 2680 -200 {lab=QB}
N 2680 -200 2680 0 {lab=QB}
N 2680 -200 2620 -200 {lab=QB}
N 2720 -230 2720 -130 {lab=TH}
N 2720 -130 2720 -30 {lab=TH}
N 2720 -130 2840 -130 {lab=TH}
N 2840 -130 2960 -130 {lab=TH}
N 2840 -70 2840 300 {lab=VSS}
N -100 -500 220 -500 {lab=VDDD}
N 220 -500 440 -500 {lab=VDDD}
N 440 -500 1050 -500 {lab=VDDD}
N 1050 -500 1660 -500 {lab=VDDD}
N 1660 -500 2060 -500 {lab=VDDD}
N 2060 -500 2460 -500 {lab=VDDD}
N 2460 -500 2720 -500 {lab=VDDD}
N -100 300 330 300 {lab=VSS}
N 330 300 700 300 {lab=VSS}
N 700 300 940 300 {lab=VSS}
N 940 300 1160 300 {lab=VSS}
N 1160 300 1380 300 {lab=VSS}
N 1380 300 1660 300 {lab=VSS}
N 1660 300 1860 300 {lab=VSS}
N 1860 300 2060 300 {lab=VSS}
N 2060 300 2260 300 {lab=VSS}
N 2260 300 2460 300 {lab=VSS}
N 2460 300 2720 300 {lab=VSS}
N 2720 300 2840 300 {lab=VSS}
C {iopin.sym} -100 -500 2 0 {name=p1 lab=VDDD}
C {iopin.sym} -100 300 2 0 {name=p2 lab=VSS}
C {ipin.sym} -100 80 0 0 {name=p3 lab=INP}
C {ipin.sym} 560 80 2 0 {name=p4 lab=INN}
C {ipin.sym} -100 220 0 0 {name=p5 lab=CK}
C {ipin.sym} 950 -430 0 0 {name=p6 lab=CKB}
C {opin.sym} 2960 -130 0 0 {name=p7 lab=TH}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M1
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 80 0 1 {name=M2
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 310 220 0 0 {name=M3
L=0.15
W=0.6
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -290 0 1 {name=M4
L=0.15
W=0.6
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -290 0 0 {name=M5
L=0.15
W=0.6
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 1 {name=M6
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M7
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M8
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 1 {name=M9
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -290 0 0 {name=M10
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -290 0 1 {name=M11
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1030 -430 0 0 {name=M12
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 0 0 1 {name=M13
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -380 0 1 {name=M15
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -260 0 0 {name=M16
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 1 {name=M18
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -380 0 0 {name=M19
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -260 0 1 {name=M20
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M21
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -260 0 0 {name=M22
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=M23
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -260 0 0 {name=M24
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {capa.sym} 2840 -100 0 0 {name=C1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 180 -290 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 480 -290 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_wire.sym} 330 -290 0 0 {name=l3 sig_type=std_logic lab=CK}
C {lab_pin.sym} 260 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -120 0 0 {name=l6 sig_type=std_logic lab=FP}
C {lab_wire.sym} 290 150 0 0 {name=l7 sig_type=std_logic lab=TS}
C {lab_pin.sym} 370 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 0 0 0 {name=l9 sig_type=std_logic lab=FN}
C {lab_pin.sym} 740 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -290 0 0 {name=l11 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 900 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -290 0 1 {name=l13 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1200 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1060 -180 0 0 {name=l15 sig_type=std_logic lab=ON}
C {lab_wire.sym} 1060 -120 0 0 {name=l16 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1450 0 0 1 {name=l17 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1010 -360 0 0 {name=l19 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1090 -430 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1700 -380 0 1 {name=l21 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1620 -260 0 0 {name=l22 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1700 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1660 -320 3 0 {name=l25 sig_type=std_logic lab=QBX}
C {lab_pin.sym} 2020 -380 0 0 {name=l26 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2100 -260 0 1 {name=l27 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2100 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2060 -320 3 0 {name=l30 sig_type=std_logic lab=QX}
C {lab_pin.sym} 2130 -380 0 1 {name=l31 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2330 0 0 1 {name=l32 sig_type=std_logic lab=ON}
C {lab_wire.sym} 1760 -150 0 0 {name=l33 sig_type=std_logic lab=QB}
C {lab_wire.sym} 1960 -200 0 0 {name=l34 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2500 -260 0 1 {name=l35 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2500 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 -100 0 1 {name=l37 sig_type=std_logic lab=QD}
C {lab_pin.sym} 2760 -260 0 1 {name=l38 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2760 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -200 0 0 {name=l40 sig_type=std_logic lab=QB}
C {capa.sym} -40 110 0 0 {name=C2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 520 110 0 0 {name=C3
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -40 160 0 0 {name=l_c2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l_c3 sig_type=std_logic lab=VSS}
