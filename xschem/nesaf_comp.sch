v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {double-tail comparator and SR latch} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=CK}
C {ipin.sym} -200 0 0 0 {name=p6 lab=CKB}
C {opin.sym} -200 40 0 0 {name=p7 lab=TH}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
N 20 -30 20 -50 {lab=FP}
C {lab_pin.sym} 20 -50 3 0 {name=l_20_-50 lab=FP}
N -20 0 -40 0 {lab=INP}
C {lab_pin.sym} -40 0 0 0 {name=l_-40_0 lab=INP}
N 20 30 20 50 {lab=TS}
C {lab_pin.sym} 20 50 1 0 {name=l_20_50 lab=TS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l_40_0 lab=VSS}
T {3/0.15: sigma_Vt 11.8 mV differential, inside the offset budget} 60 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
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
N 420 -30 420 -50 {lab=FN}
C {lab_pin.sym} 420 -50 3 0 {name=l_420_-50 lab=FN}
N 380 0 360 0 {lab=INN}
C {lab_pin.sym} 360 0 0 0 {name=l_360_0 lab=INN}
N 420 30 420 50 {lab=TS}
C {lab_pin.sym} 420 50 1 0 {name=l_420_50 lab=TS}
N 420 0 440 0 {lab=VSS}
C {lab_pin.sym} 440 0 2 0 {name=l_440_0 lab=VSS}
T {3/0.15: matched to M1} 460 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3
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
N 820 -30 820 -50 {lab=TS}
C {lab_pin.sym} 820 -50 3 0 {name=l_820_-50 lab=TS}
N 780 0 760 0 {lab=CK}
C {lab_pin.sym} 760 0 0 0 {name=l_760_0 lab=CK}
N 820 30 820 50 {lab=VSS}
C {lab_pin.sym} 820 50 1 0 {name=l_820_50 lab=VSS}
N 820 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l_840_0 lab=VSS}
T {0.6/0.15: narrow on purpose, so the pair integrates at a higher gm/Id and masks the latch offset} 860 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4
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
N 1220 30 1220 50 {lab=FP}
C {lab_pin.sym} 1220 50 1 0 {name=l_1220_50 lab=FP}
N 1180 0 1160 0 {lab=CK}
C {lab_pin.sym} 1160 0 0 0 {name=l_1160_0 lab=CK}
N 1220 -30 1220 -50 {lab=VDDD}
C {lab_pin.sym} 1220 -50 3 0 {name=l_1220_-50 lab=VDDD}
N 1220 0 1240 0 {lab=VDDD}
C {lab_pin.sym} 1240 0 2 0 {name=l_1240_0 lab=VDDD}
T {0.6/0.15: resets FP to VDDD well within the low phase} 1260 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5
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
N 1620 30 1620 50 {lab=FN}
C {lab_pin.sym} 1620 50 1 0 {name=l_1620_50 lab=FN}
N 1580 0 1560 0 {lab=CK}
C {lab_pin.sym} 1560 0 0 0 {name=l_1560_0 lab=CK}
N 1620 -30 1620 -50 {lab=VDDD}
C {lab_pin.sym} 1620 -50 3 0 {name=l_1620_-50 lab=VDDD}
N 1620 0 1640 0 {lab=VDDD}
C {lab_pin.sym} 1640 0 2 0 {name=l_1640_0 lab=VDDD}
T {0.6/0.15: matched to M4} 1660 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6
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
N 2020 -30 2020 -50 {lab=OP}
C {lab_pin.sym} 2020 -50 3 0 {name=l_2020_-50 lab=OP}
N 1980 0 1960 0 {lab=FP}
C {lab_pin.sym} 1960 0 0 0 {name=l_1960_0 lab=FP}
N 2020 30 2020 50 {lab=VSS}
C {lab_pin.sym} 2020 50 1 0 {name=l_2020_50 lab=VSS}
N 2020 0 2040 0 {lab=VSS}
C {lab_pin.sym} 2040 0 2 0 {name=l_2040_0 lab=VSS}
T {2/0.15: holds OP low until FP falls; wide for matching} 2060 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7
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
N 20 220 20 200 {lab=ON}
C {lab_pin.sym} 20 200 3 0 {name=l_20_200 lab=ON}
N -20 250 -40 250 {lab=FN}
C {lab_pin.sym} -40 250 0 0 {name=l_-40_250 lab=FN}
N 20 280 20 300 {lab=VSS}
C {lab_pin.sym} 20 300 1 0 {name=l_20_300 lab=VSS}
N 20 250 40 250 {lab=VSS}
C {lab_pin.sym} 40 250 2 0 {name=l_40_250 lab=VSS}
T {2/0.15: matched to M6} 60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M8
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
N 420 220 420 200 {lab=OP}
C {lab_pin.sym} 420 200 3 0 {name=l_420_200 lab=OP}
N 380 250 360 250 {lab=ON}
C {lab_pin.sym} 360 250 0 0 {name=l_360_250 lab=ON}
N 420 280 420 300 {lab=VSS}
C {lab_pin.sym} 420 300 1 0 {name=l_420_300 lab=VSS}
N 420 250 440 250 {lab=VSS}
C {lab_pin.sym} 440 250 2 0 {name=l_440_250 lab=VSS}
T {1/0.15: latch nfet} 460 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M9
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
N 820 220 820 200 {lab=ON}
C {lab_pin.sym} 820 200 3 0 {name=l_820_200 lab=ON}
N 780 250 760 250 {lab=OP}
C {lab_pin.sym} 760 250 0 0 {name=l_760_250 lab=OP}
N 820 280 820 300 {lab=VSS}
C {lab_pin.sym} 820 300 1 0 {name=l_820_300 lab=VSS}
N 820 250 840 250 {lab=VSS}
C {lab_pin.sym} 840 250 2 0 {name=l_840_250 lab=VSS}
T {1/0.15: latch nfet} 860 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M10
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
N 1220 280 1220 300 {lab=OP}
C {lab_pin.sym} 1220 300 1 0 {name=l_1220_300 lab=OP}
N 1180 250 1160 250 {lab=ON}
C {lab_pin.sym} 1160 250 0 0 {name=l_1160_250 lab=ON}
N 1220 220 1220 200 {lab=TL}
C {lab_pin.sym} 1220 200 3 0 {name=l_1220_200 lab=TL}
N 1220 250 1240 250 {lab=VDDD}
C {lab_pin.sym} 1240 250 2 0 {name=l_1240_250 lab=VDDD}
T {1.5/0.15: latch pfet} 1260 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=M11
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
N 1620 280 1620 300 {lab=ON}
C {lab_pin.sym} 1620 300 1 0 {name=l_1620_300 lab=ON}
N 1580 250 1560 250 {lab=OP}
C {lab_pin.sym} 1560 250 0 0 {name=l_1560_250 lab=OP}
N 1620 220 1620 200 {lab=TL}
C {lab_pin.sym} 1620 200 3 0 {name=l_1620_200 lab=TL}
N 1620 250 1640 250 {lab=VDDD}
C {lab_pin.sym} 1640 250 2 0 {name=l_1640_250 lab=VDDD}
T {1.5/0.15: latch pfet} 1660 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=M12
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
N 2020 280 2020 300 {lab=TL}
C {lab_pin.sym} 2020 300 1 0 {name=l_2020_300 lab=TL}
N 1980 250 1960 250 {lab=CKB}
C {lab_pin.sym} 1960 250 0 0 {name=l_1960_250 lab=CKB}
N 2020 220 2020 200 {lab=VDDD}
C {lab_pin.sym} 2020 200 3 0 {name=l_2020_200 lab=VDDD}
N 2020 250 2040 250 {lab=VDDD}
C {lab_pin.sym} 2040 250 2 0 {name=l_2040_250 lab=VDDD}
T {2/0.15: latch tail, regenerates within 0.3 ns at ss_hot} 2060 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13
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
N 20 470 20 450 {lab=Q}
C {lab_pin.sym} 20 450 3 0 {name=l_20_450 lab=Q}
N -20 500 -40 500 {lab=ON}
C {lab_pin.sym} -40 500 0 0 {name=l_-40_500 lab=ON}
N 20 530 20 550 {lab=VSS}
C {lab_pin.sym} 20 550 1 0 {name=l_20_550 lab=VSS}
N 20 500 40 500 {lab=VSS}
C {lab_pin.sym} 40 500 2 0 {name=l_40_500 lab=VSS}
T {0.42/0.15: NOR} 60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M14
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
N 420 470 420 450 {lab=Q}
C {lab_pin.sym} 420 450 3 0 {name=l_420_450 lab=Q}
N 380 500 360 500 {lab=QB}
C {lab_pin.sym} 360 500 0 0 {name=l_360_500 lab=QB}
N 420 530 420 550 {lab=VSS}
C {lab_pin.sym} 420 550 1 0 {name=l_420_550 lab=VSS}
N 420 500 440 500 {lab=VSS}
C {lab_pin.sym} 440 500 2 0 {name=l_440_500 lab=VSS}
T {0.42/0.15: NOR} 460 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M15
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
N 820 530 820 550 {lab=QX}
C {lab_pin.sym} 820 550 1 0 {name=l_820_550 lab=QX}
N 780 500 760 500 {lab=ON}
C {lab_pin.sym} 760 500 0 0 {name=l_760_500 lab=ON}
N 820 470 820 450 {lab=VDDD}
C {lab_pin.sym} 820 450 3 0 {name=l_820_450 lab=VDDD}
N 820 500 840 500 {lab=VDDD}
C {lab_pin.sym} 840 500 2 0 {name=l_840_500 lab=VDDD}
T {1/0.15: NOR, series pair} 860 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M16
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
N 1220 530 1220 550 {lab=Q}
C {lab_pin.sym} 1220 550 1 0 {name=l_1220_550 lab=Q}
N 1180 500 1160 500 {lab=QB}
C {lab_pin.sym} 1160 500 0 0 {name=l_1160_500 lab=QB}
N 1220 470 1220 450 {lab=QX}
C {lab_pin.sym} 1220 450 3 0 {name=l_1220_450 lab=QX}
N 1220 500 1240 500 {lab=VDDD}
C {lab_pin.sym} 1240 500 2 0 {name=l_1240_500 lab=VDDD}
T {1/0.15: NOR, series pair} 1260 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M17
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
N 1620 470 1620 450 {lab=QB}
C {lab_pin.sym} 1620 450 3 0 {name=l_1620_450 lab=QB}
N 1580 500 1560 500 {lab=OP}
C {lab_pin.sym} 1560 500 0 0 {name=l_1560_500 lab=OP}
N 1620 530 1620 550 {lab=VSS}
C {lab_pin.sym} 1620 550 1 0 {name=l_1620_550 lab=VSS}
N 1620 500 1640 500 {lab=VSS}
C {lab_pin.sym} 1640 500 2 0 {name=l_1640_500 lab=VSS}
T {0.42/0.15: NOR} 1660 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M18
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
N 2020 470 2020 450 {lab=QB}
C {lab_pin.sym} 2020 450 3 0 {name=l_2020_450 lab=QB}
N 1980 500 1960 500 {lab=Q}
C {lab_pin.sym} 1960 500 0 0 {name=l_1960_500 lab=Q}
N 2020 530 2020 550 {lab=VSS}
C {lab_pin.sym} 2020 550 1 0 {name=l_2020_550 lab=VSS}
N 2020 500 2040 500 {lab=VSS}
C {lab_pin.sym} 2040 500 2 0 {name=l_2040_500 lab=VSS}
T {0.42/0.15: NOR} 2060 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M19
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
N 20 780 20 800 {lab=QBX}
C {lab_pin.sym} 20 800 1 0 {name=l_20_800 lab=QBX}
N -20 750 -40 750 {lab=OP}
C {lab_pin.sym} -40 750 0 0 {name=l_-40_750 lab=OP}
N 20 720 20 700 {lab=VDDD}
C {lab_pin.sym} 20 700 3 0 {name=l_20_700 lab=VDDD}
N 20 750 40 750 {lab=VDDD}
C {lab_pin.sym} 40 750 2 0 {name=l_40_750 lab=VDDD}
T {1/0.15: NOR, series pair} 60 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=M20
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
N 420 780 420 800 {lab=QB}
C {lab_pin.sym} 420 800 1 0 {name=l_420_800 lab=QB}
N 380 750 360 750 {lab=Q}
C {lab_pin.sym} 360 750 0 0 {name=l_360_750 lab=Q}
N 420 720 420 700 {lab=QBX}
C {lab_pin.sym} 420 700 3 0 {name=l_420_700 lab=QBX}
N 420 750 440 750 {lab=VDDD}
C {lab_pin.sym} 440 750 2 0 {name=l_440_750 lab=VDDD}
T {1/0.15: NOR, series pair} 460 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M21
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
N 820 720 820 700 {lab=TH}
C {lab_pin.sym} 820 700 3 0 {name=l_820_700 lab=TH}
N 780 750 760 750 {lab=QB}
C {lab_pin.sym} 760 750 0 0 {name=l_760_750 lab=QB}
N 820 780 820 800 {lab=VSS}
C {lab_pin.sym} 820 800 1 0 {name=l_820_800 lab=VSS}
N 820 750 840 750 {lab=VSS}
C {lab_pin.sym} 840 750 2 0 {name=l_840_750 lab=VSS}
T {0.42/0.15: minimum, so that TH still holds 0.2 ns after CK at ff_hot} 860 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M22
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
N 1220 780 1220 800 {lab=TH}
C {lab_pin.sym} 1220 800 1 0 {name=l_1220_800 lab=TH}
N 1180 750 1160 750 {lab=QB}
C {lab_pin.sym} 1160 750 0 0 {name=l_1160_750 lab=QB}
N 1220 720 1220 700 {lab=VDDD}
C {lab_pin.sym} 1220 700 3 0 {name=l_1220_700 lab=VDDD}
N 1220 750 1240 750 {lab=VDDD}
C {lab_pin.sym} 1240 750 2 0 {name=l_1240_750 lab=VDDD}
T {0.84/0.15} 1260 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=M23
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
N 1620 720 1620 700 {lab=QD}
C {lab_pin.sym} 1620 700 3 0 {name=l_1620_700 lab=QD}
N 1580 750 1560 750 {lab=Q}
C {lab_pin.sym} 1560 750 0 0 {name=l_1560_750 lab=Q}
N 1620 780 1620 800 {lab=VSS}
C {lab_pin.sym} 1620 800 1 0 {name=l_1620_800 lab=VSS}
N 1620 750 1640 750 {lab=VSS}
C {lab_pin.sym} 1640 750 2 0 {name=l_1640_750 lab=VSS}
T {dummy: loads Q as TH loads QB} 1660 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=M24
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
N 2020 780 2020 800 {lab=QD}
C {lab_pin.sym} 2020 800 1 0 {name=l_2020_800 lab=QD}
N 1980 750 1960 750 {lab=Q}
C {lab_pin.sym} 1960 750 0 0 {name=l_1960_750 lab=Q}
N 2020 720 2020 700 {lab=VDDD}
C {lab_pin.sym} 2020 700 3 0 {name=l_2020_700 lab=VDDD}
N 2020 750 2040 750 {lab=VDDD}
C {lab_pin.sym} 2040 750 2 0 {name=l_2040_750 lab=VDDD}
T {dummy} 2060 775 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=C1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 970 0 0 {name=l_c1_th sig_type=std_logic lab=TH}
C {lab_pin.sym} 1200 1030 0 0 {name=l_c1_vss sig_type=std_logic lab=VSS}
T {estimate: TH route to the encoder's register, about 0.2 mm} 1240 1020 0 0 0.2 0.2 {}
