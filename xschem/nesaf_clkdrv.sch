v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {M1 0.5/0.15: CK path input,
light load on CLK
M2 1/0.15: twice the nfet,
for equal edges} 130 -120 0 0 0.2 0.2 {}
T {M3 1.8/0.15: CK taper,
fan-out 3.6
M4 3.6/0.15: twice the nfet} 430 -120 0 0 0.2 0.2 {}
T {M5 6.5/0.15 nf=2: CK taper,
fan-out 3.6
M6 13/0.15 nf=3: twice the nfet} 730 -120 0 0 0.2 0.2 {}
T {M7 24/0.15 nf=6: drives 63 CK
pins and the line
M8 48/0.15 nf=12: twice the nfet} 1030 -120 0 0 0.2 0.2 {}
T {estimate: about 0.8 mm of clock
line along 63 comparators} 1240 -190 0 0 0.2 0.2 {}
T {M9 0.5/0.15: CKB path input,
as M1
M10 1/0.15: twice the nfet} 130 480 0 0 0.2 0.2 {}
T {M11 2.6/0.15: CKB taper,
fan-out 5.2
M12 5.2/0.15: twice the nfet} 430 480 0 0 0.2 0.2 {}
T {M13 14/0.15 nf=4: drives 63 CKB pins
Three stages against four, so CKB
falls within 12 ps of CK rising
M14 28/0.15 nf=7: twice the nfet} 730 480 0 0 0.2 0.2 {}
T {estimate: about 0.8 mm of clock
line along 63 comparators} 1240 410 0 0 0.2 0.2 {}
T {clock driver} -200 -560 0 0 0.4 0.4 {}
N 100 -360 100 -420 {lab=VDDD}
N 100 -140 100 0 {lab=VSS}
N 100 -330 140 -330 {lab=VDDD}
N 100 -170 140 -170 {lab=VSS}
N 60 -330 60 -250 {lab=CLK}
N 60 -250 60 -170 {lab=CLK}
N 100 -300 100 -250 {lab=CA1}
N 100 -250 100 -200 {lab=CA1}
N 400 -360 400 -420 {lab=VDDD}
N 400 -140 400 0 {lab=VSS}
N 400 -330 440 -330 {lab=VDDD}
N 400 -170 440 -170 {lab=VSS}
N 360 -330 360 -250 {lab=CA1}
N 360 -250 360 -170 {lab=CA1}
N 400 -300 400 -250 {lab=CA2}
N 400 -250 400 -200 {lab=CA2}
N 700 -360 700 -420 {lab=VDDD}
N 700 -140 700 0 {lab=VSS}
N 700 -330 740 -330 {lab=VDDD}
N 700 -170 740 -170 {lab=VSS}
N 660 -330 660 -250 {lab=CA2}
N 660 -250 660 -170 {lab=CA2}
N 700 -300 700 -250 {lab=CA3}
N 700 -250 700 -200 {lab=CA3}
N 1000 -360 1000 -420 {lab=VDDD}
N 1000 -140 1000 0 {lab=VSS}
N 1000 -330 1040 -330 {lab=VDDD}
N 1000 -170 1040 -170 {lab=VSS}
N 960 -330 960 -250 {lab=CA3}
N 960 -250 960 -170 {lab=CA3}
N 1000 -300 1000 -250 {lab=CK}
N 1000 -250 1000 -200 {lab=CK}
N 100 -250 360 -250 {lab=CA1}
N 400 -250 660 -250 {lab=CA2}
N 700 -250 960 -250 {lab=CA3}
N 1000 -250 1200 -250 {lab=CK}
N 1200 -250 1360 -250 {lab=CK}
N 1200 -190 1200 0 {lab=VSS}
N 100 240 100 180 {lab=VDDD}
N 100 460 100 600 {lab=VSS}
N 100 270 140 270 {lab=VDDD}
N 100 430 140 430 {lab=VSS}
N 60 270 60 350 {lab=CLK}
N 60 350 60 430 {lab=CLK}
N 100 300 100 350 {lab=CB1}
N 100 350 100 400 {lab=CB1}
N 400 240 400 180 {lab=VDDD}
N 400 460 400 600 {lab=VSS}
N 400 270 440 270 {lab=VDDD}
N 400 430 440 430 {lab=VSS}
N 360 270 360 350 {lab=CB1}
N 360 350 360 430 {lab=CB1}
N 400 300 400 350 {lab=CB2}
N 400 350 400 400 {lab=CB2}
N 700 240 700 180 {lab=VDDD}
N 700 460 700 600 {lab=VSS}
N 700 270 740 270 {lab=VDDD}
N 700 430 740 430 {lab=VSS}
N 660 270 660 350 {lab=CB2}
N 660 350 660 430 {lab=CB2}
N 700 300 700 350 {lab=CKB}
N 700 350 700 400 {lab=CKB}
N 100 350 360 350 {lab=CB1}
N 400 350 660 350 {lab=CB2}
N 700 350 1200 350 {lab=CKB}
N 1200 350 1360 350 {lab=CKB}
N 1200 410 1200 600 {lab=VSS}
N -200 -420 100 -420 {lab=VDDD}
N 100 -420 400 -420 {lab=VDDD}
N 400 -420 700 -420 {lab=VDDD}
N 700 -420 1000 -420 {lab=VDDD}
N 100 0 400 0 {lab=VSS}
N 400 0 700 0 {lab=VSS}
N 700 0 1000 0 {lab=VSS}
N 1000 0 1200 0 {lab=VSS}
N 1200 0 1260 0 {lab=VSS}
N 100 180 400 180 {lab=VDDD}
N 400 180 700 180 {lab=VDDD}
N 700 180 760 180 {lab=VDDD}
N -200 600 100 600 {lab=VSS}
N 100 600 400 600 {lab=VSS}
N 400 600 700 600 {lab=VSS}
N 700 600 1200 600 {lab=VSS}
N -200 50 20 50 {lab=CLK}
N 20 -250 20 50 {lab=CLK}
N 20 50 20 350 {lab=CLK}
N 20 -250 60 -250 {lab=CLK}
N 20 350 60 350 {lab=CLK}
C {iopin.sym} -200 -420 2 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 600 2 0 {name=p2 lab=VSS}
C {ipin.sym} -200 50 0 0 {name=p3 lab=CLK}
C {opin.sym} 1360 -250 0 0 {name=p4 lab=CK}
C {opin.sym} 1360 350 0 0 {name=p5 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 80 -170 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 80 -330 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -170 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 380 -330 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 680 -170 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 680 -330 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -170 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} 980 -330 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 80 430 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 80 270 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 380 430 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8.sym} 380 270 0 0 {name=M12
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
C {sky130_fd_pr/nfet_01v8.sym} 680 430 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 680 270 0 0 {name=M14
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
C {capa.sym} 1200 -220 0 0 {name=C1
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1200 380 0 0 {name=C2
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 140 -330 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 140 -170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -330 0 1 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 440 -170 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -330 0 1 {name=l5 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 740 -170 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -330 0 1 {name=l7 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1040 -170 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 240 -250 0 0 {name=l9 sig_type=std_logic lab=CA1}
C {lab_wire.sym} 540 -250 0 0 {name=l10 sig_type=std_logic lab=CA2}
C {lab_wire.sym} 840 -250 0 0 {name=l11 sig_type=std_logic lab=CA3}
C {lab_pin.sym} 140 270 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 140 430 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 270 0 1 {name=l14 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 440 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 270 0 1 {name=l16 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 740 430 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 240 350 0 0 {name=l18 sig_type=std_logic lab=CB1}
C {lab_wire.sym} 540 350 0 0 {name=l19 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 1260 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 180 0 1 {name=l21 sig_type=std_logic lab=VDDD}
