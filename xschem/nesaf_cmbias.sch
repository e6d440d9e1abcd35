v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {common-mode amplifier of the second stage} 760 -560 0 0 0.4 0.4 {}
T {The replica second stage is an instance of nesaf_pre2 beside this cell, inputs on VOC1 and both
outputs on RO, which the core ties to FB. The amplifier sets PB2 so that RO meets VCM2, and every
second stage takes PB2. M3 carries the V/R loop's current (I_REF in scripts/chain_cells.py).} 760 -520 0 0 0.2 0.2 {}
T {M4 8/4, low-Vt: a pfet_01v8 diode needs 1.3 V at sf, -40 C
and leaves M1 in triode with FB at VCM2. L = 4 for the output
resistance that low-Vt loses. M5 is matched to M4.} 1380 -300 0 0 0.2 0.2 {}
T {M1, M2 4/1: FB on the non-inverting side, long for
the loop's gain at ff, 85 C} 1380 -20 0 0 0.2 0.2 {}
T {M3 2/1: the V/R current from NBC} 1380 150 0 0 0.2 0.2 {}
T {estimate: wire
load on PB2} 1260 -110 0 0 0.2 0.2 {}
N 760 -320 900 -320 {lab=VDD2}
N 900 -320 1100 -320 {lab=VDD2}
N 900 -320 900 -250 {lab=VDD2}
N 1100 -320 1100 -250 {lab=VDD2}
N 900 -220 870 -220 {lab=VDD2}
N 1100 -220 1130 -220 {lab=VDD2}
N 760 260 1000 260 {lab=VSS}
N 940 -220 960 -220 {lab=MIR}
N 960 -220 1060 -220 {lab=MIR}
N 900 -190 900 -150 {lab=MIR}
N 900 -150 960 -150 {lab=MIR}
N 960 -150 960 -220 {lab=MIR}
N 900 -150 900 -30 {lab=MIR}
N 1100 -190 1100 -140 {lab=PB2}
N 1100 -140 1100 -30 {lab=PB2}
N 1100 -140 1200 -140 {lab=PB2}
N 1200 -140 1300 -140 {lab=PB2}
N 760 0 860 0 {lab=FB}
N 1140 0 1240 0 {lab=VCM2}
N 900 0 930 0 {lab=VSS}
N 1100 0 1070 0 {lab=VSS}
N 900 30 900 80 {lab=TAIL}
N 900 80 1000 80 {lab=TAIL}
N 1000 80 1100 80 {lab=TAIL}
N 1100 30 1100 80 {lab=TAIL}
N 1000 80 1000 130 {lab=TAIL}
N 840 160 960 160 {lab=NBC}
N 1000 160 1030 160 {lab=VSS}
N 1000 190 1000 260 {lab=VSS}
C {iopin.sym} 760 -320 2 0 {name=p1 lab=VDD2}
C {iopin.sym} 760 260 2 0 {name=p2 lab=VSS}
C {ipin.sym} 1240 0 2 0 {name=p4 lab=VCM2}
C {ipin.sym} 840 160 0 0 {name=p6 lab=NBC}
C {opin.sym} 1300 -140 0 0 {name=p7 lab=PB2}
C {ipin.sym} 760 0 0 0 {name=p9 lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M1
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 1 {name=M2
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=M3
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -220 0 1 {name=M4
L=4
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -220 0 0 {name=M5
L=4
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {capa.sym} 1200 -110 0 0 {name=C3
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 870 -220 0 0 {name=l3 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1130 -220 0 1 {name=l4 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 930 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 80 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 960 -150 0 0 {name=l20 sig_type=std_logic lab=MIR}
