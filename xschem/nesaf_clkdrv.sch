v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock driver} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 -80 0 0 {name=p4 lab=CK}
C {opin.sym} -200 -40 0 0 {name=p5 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 -30 20 -50 {lab=CA1}
C {lab_pin.sym} 20 -50 3 0 {name=l_20_-50 lab=CA1}
N -20 0 -40 0 {lab=CLK}
C {lab_pin.sym} -40 0 0 0 {name=l_-40_0 lab=CLK}
N 20 30 20 50 {lab=VSS}
C {lab_pin.sym} 20 50 1 0 {name=l_20_50 lab=VSS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l_40_0 lab=VSS}
T {0.5/0.15 nf=1: CK path input, light load on CLK} 60 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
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
N 420 30 420 50 {lab=CA1}
C {lab_pin.sym} 420 50 1 0 {name=l_420_50 lab=CA1}
N 380 0 360 0 {lab=CLK}
C {lab_pin.sym} 360 0 0 0 {name=l_360_0 lab=CLK}
N 420 -30 420 -50 {lab=VDDD}
C {lab_pin.sym} 420 -50 3 0 {name=l_420_-50 lab=VDDD}
N 420 0 440 0 {lab=VDDD}
C {lab_pin.sym} 440 0 2 0 {name=l_440_0 lab=VDDD}
T {1/0.15 nf=1: twice the nfet for equal edges} 460 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3
L=0.15
W=1.8
nf=1
mult=1
ad=0.522
pd=4.18
as=0.522
ps=4.18
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 820 -30 820 -50 {lab=CA2}
C {lab_pin.sym} 820 -50 3 0 {name=l_820_-50 lab=CA2}
N 780 0 760 0 {lab=CA1}
C {lab_pin.sym} 760 0 0 0 {name=l_760_0 lab=CA1}
N 820 30 820 50 {lab=VSS}
C {lab_pin.sym} 820 50 1 0 {name=l_820_50 lab=VSS}
N 820 0 840 0 {lab=VSS}
C {lab_pin.sym} 840 0 2 0 {name=l_840_0 lab=VSS}
T {1.8/0.15 nf=1: CK taper, fan-out 3.6} 860 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4
L=0.15
W=3.6
nf=1
mult=1
ad=1.044
pd=7.78
as=1.044
ps=7.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1220 30 1220 50 {lab=CA2}
C {lab_pin.sym} 1220 50 1 0 {name=l_1220_50 lab=CA2}
N 1180 0 1160 0 {lab=CA1}
C {lab_pin.sym} 1160 0 0 0 {name=l_1160_0 lab=CA1}
N 1220 -30 1220 -50 {lab=VDDD}
C {lab_pin.sym} 1220 -50 3 0 {name=l_1220_-50 lab=VDDD}
N 1220 0 1240 0 {lab=VDDD}
C {lab_pin.sym} 1240 0 2 0 {name=l_1240_0 lab=VDDD}
T {3.6/0.15 nf=1: twice the nfet for equal edges} 1260 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5
L=0.15
W=6.5
nf=2
mult=1
ad=0.9425
pd=7.08
as=1.885
ps=14.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1620 -30 1620 -50 {lab=CA3}
C {lab_pin.sym} 1620 -50 3 0 {name=l_1620_-50 lab=CA3}
N 1580 0 1560 0 {lab=CA2}
C {lab_pin.sym} 1560 0 0 0 {name=l_1560_0 lab=CA2}
N 1620 30 1620 50 {lab=VSS}
C {lab_pin.sym} 1620 50 1 0 {name=l_1620_50 lab=VSS}
N 1620 0 1640 0 {lab=VSS}
C {lab_pin.sym} 1640 0 2 0 {name=l_1640_0 lab=VSS}
T {6.5/0.15 nf=2: CK taper, fan-out 3.6} 1660 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6
L=0.15
W=13
nf=3
mult=1
ad=2.5133
pd=18.4933
as=2.5133
ps=18.4933
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 2020 30 2020 50 {lab=CA3}
C {lab_pin.sym} 2020 50 1 0 {name=l_2020_50 lab=CA3}
N 1980 0 1960 0 {lab=CA2}
C {lab_pin.sym} 1960 0 0 0 {name=l_1960_0 lab=CA2}
N 2020 -30 2020 -50 {lab=VDDD}
C {lab_pin.sym} 2020 -50 3 0 {name=l_2020_-50 lab=VDDD}
N 2020 0 2040 0 {lab=VDDD}
C {lab_pin.sym} 2040 0 2 0 {name=l_2040_0 lab=VDDD}
T {13/0.15 nf=3: twice the nfet for equal edges} 2060 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7
L=0.15
W=24
nf=6
mult=1
ad=3.48
pd=25.74
as=4.64
ps=34.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 220 20 200 {lab=CK}
C {lab_pin.sym} 20 200 3 0 {name=l_20_200 lab=CK}
N -20 250 -40 250 {lab=CA3}
C {lab_pin.sym} -40 250 0 0 {name=l_-40_250 lab=CA3}
N 20 280 20 300 {lab=VSS}
C {lab_pin.sym} 20 300 1 0 {name=l_20_300 lab=VSS}
N 20 250 40 250 {lab=VSS}
C {lab_pin.sym} 40 250 2 0 {name=l_40_250 lab=VSS}
T {24/0.15 nf=6: drives 63 CK pins and the line} 60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M8
L=0.15
W=48
nf=12
mult=1
ad=6.96
pd=51.48
as=8.12
ps=60.06
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 420 280 420 300 {lab=CK}
C {lab_pin.sym} 420 300 1 0 {name=l_420_300 lab=CK}
N 380 250 360 250 {lab=CA3}
C {lab_pin.sym} 360 250 0 0 {name=l_360_250 lab=CA3}
N 420 220 420 200 {lab=VDDD}
C {lab_pin.sym} 420 200 3 0 {name=l_420_200 lab=VDDD}
N 420 250 440 250 {lab=VDDD}
C {lab_pin.sym} 440 250 2 0 {name=l_440_250 lab=VDDD}
T {48/0.15 nf=12: twice the nfet for equal edges} 460 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M9
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 820 220 820 200 {lab=CB1}
C {lab_pin.sym} 820 200 3 0 {name=l_820_200 lab=CB1}
N 780 250 760 250 {lab=CLK}
C {lab_pin.sym} 760 250 0 0 {name=l_760_250 lab=CLK}
N 820 280 820 300 {lab=VSS}
C {lab_pin.sym} 820 300 1 0 {name=l_820_300 lab=VSS}
N 820 250 840 250 {lab=VSS}
C {lab_pin.sym} 840 250 2 0 {name=l_840_250 lab=VSS}
T {0.5/0.15 nf=1: CKB path input, as A1} 860 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M10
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
N 1220 280 1220 300 {lab=CB1}
C {lab_pin.sym} 1220 300 1 0 {name=l_1220_300 lab=CB1}
N 1180 250 1160 250 {lab=CLK}
C {lab_pin.sym} 1160 250 0 0 {name=l_1160_250 lab=CLK}
N 1220 220 1220 200 {lab=VDDD}
C {lab_pin.sym} 1220 200 3 0 {name=l_1220_200 lab=VDDD}
N 1220 250 1240 250 {lab=VDDD}
C {lab_pin.sym} 1240 250 2 0 {name=l_1240_250 lab=VDDD}
T {1/0.15 nf=1: twice the nfet for equal edges} 1260 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=M11
L=0.15
W=2.6
nf=1
mult=1
ad=0.754
pd=5.78
as=0.754
ps=5.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1620 220 1620 200 {lab=CB2}
C {lab_pin.sym} 1620 200 3 0 {name=l_1620_200 lab=CB2}
N 1580 250 1560 250 {lab=CB1}
C {lab_pin.sym} 1560 250 0 0 {name=l_1560_250 lab=CB1}
N 1620 280 1620 300 {lab=VSS}
C {lab_pin.sym} 1620 300 1 0 {name=l_1620_300 lab=VSS}
N 1620 250 1640 250 {lab=VSS}
C {lab_pin.sym} 1640 250 2 0 {name=l_1640_250 lab=VSS}
T {2.6/0.15 nf=1: CKB taper, fan-out 5.2} 1660 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=M12
L=0.15
W=5.2
nf=1
mult=1
ad=1.508
pd=10.98
as=1.508
ps=10.98
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 2020 280 2020 300 {lab=CB2}
C {lab_pin.sym} 2020 300 1 0 {name=l_2020_300 lab=CB2}
N 1980 250 1960 250 {lab=CB1}
C {lab_pin.sym} 1960 250 0 0 {name=l_1960_250 lab=CB1}
N 2020 220 2020 200 {lab=VDDD}
C {lab_pin.sym} 2020 200 3 0 {name=l_2020_200 lab=VDDD}
N 2020 250 2040 250 {lab=VDDD}
C {lab_pin.sym} 2040 250 2 0 {name=l_2040_250 lab=VDDD}
T {5.2/0.15 nf=1: twice the nfet for equal edges} 2060 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13
L=0.15
W=14
nf=4
mult=1
ad=2.03
pd=15.16
as=3.045
ps=22.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 20 470 20 450 {lab=CKB}
C {lab_pin.sym} 20 450 3 0 {name=l_20_450 lab=CKB}
N -20 500 -40 500 {lab=CB2}
C {lab_pin.sym} -40 500 0 0 {name=l_-40_500 lab=CB2}
N 20 530 20 550 {lab=VSS}
C {lab_pin.sym} 20 550 1 0 {name=l_20_550 lab=VSS}
N 20 500 40 500 {lab=VSS}
C {lab_pin.sym} 40 500 2 0 {name=l_40_500 lab=VSS}
T {14/0.15 nf=4: drives 63 CKB pins; three stages against four, so CKB falls within 12 ps of CK rising} 60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M14
L=0.15
W=28
nf=7
mult=1
ad=4.64
pd=34.32
as=4.64
ps=34.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 420 530 420 550 {lab=CKB}
C {lab_pin.sym} 420 550 1 0 {name=l_420_550 lab=CKB}
N 380 500 360 500 {lab=CB2}
C {lab_pin.sym} 360 500 0 0 {name=l_360_500 lab=CB2}
N 420 470 420 450 {lab=VDDD}
C {lab_pin.sym} 420 450 3 0 {name=l_420_450 lab=VDDD}
N 420 500 440 500 {lab=VDDD}
C {lab_pin.sym} 440 500 2 0 {name=l_440_500 lab=VDDD}
T {28/0.15 nf=7: twice the nfet for equal edges} 460 525 0 0 0.2 0.2 {}
C {capa.sym} 800 500 0 0 {name=C1
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
N 800 470 800 450 {lab=CK}
C {lab_pin.sym} 800 450 3 0 {name=l_800_450 lab=CK}
N 800 530 800 550 {lab=VSS}
C {lab_pin.sym} 800 550 1 0 {name=l_800_550 lab=VSS}
T {estimate: about 0.8 mm of clock line along 63 comparators} 830 490 0 0 0.2 0.2 {}
C {capa.sym} 1200 500 0 0 {name=C2
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
N 1200 470 1200 450 {lab=CKB}
C {lab_pin.sym} 1200 450 3 0 {name=l_1200_450 lab=CKB}
N 1200 530 1200 550 {lab=VSS}
C {lab_pin.sym} 1200 550 1 0 {name=l_1200_550 lab=VSS}
T {estimate: about 0.8 mm of clock line along 63 comparators} 1230 490 0 0 0.2 0.2 {}
