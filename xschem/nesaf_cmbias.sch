v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {replica second stage and its common-mode amplifier} -240 -500 0 0 0.4 0.4 {}
T {The replica's W/L and load resistor length are the second stage's, computed in scripts/chain_cells.py
(PAIR2_W, PAIR2_L, TAIL2_W, TAIL2_L, RL2_LENGTH), and so is the 16.5 uA of M3 (I_REF). Its size table
lists every transistor and resistor here. RO is tied to FB outside the cell.} -240 -460 0 0 0.2 0.2 {}
T {MR1 to MR5, RR1 and RR2 are the second stage with both inputs on VOC1, with its sizes
and reasons: MR1, MR2 5.5/0.33 for sigma_Vt 3.07 mV, MR3 7.5/0.5 at 5 times the V/R current,
MR4, MR5 2/1 low-Vt so that PB2 stays in the amplifier's range at ss_cold, RR1, RR2 16k for
A2 = gm RL. The amplifier sets PB2 so that RO meets VCM2, and every second stage takes PB2.} -240 320 0 0 0.2 0.2 {}
T {M4 8/4, low-Vt: a pfet_01v8 diode needs 1.3 V at sf, -40 C
and leaves M1 in triode with FB at VCM2. L = 4 for the output
resistance that low-Vt loses. M5 is matched to M4.} 1380 -300 0 0 0.2 0.2 {}
T {M1, M2 4/1: FB on the non-inverting side, long for
the loop's gain at ff, 85 C} 1380 -20 0 0 0.2 0.2 {}
T {M3 2/1: 16.5 uA from NBC} 1380 150 0 0 0.2 0.2 {}
T {estimate: wire
load on RO} -220 -110 0 0 0.2 0.2 {}
T {estimate: wire
load on RO} 760 -110 0 0 0.2 0.2 {}
T {estimate: wire
load on PB2} 1260 -110 0 0 0.2 0.2 {}
N -240 -320 0 -320 {lab=VDD2}
N 0 -320 200 -320 {lab=VDD2}
N 200 -320 400 -320 {lab=VDD2}
N 400 -320 600 -320 {lab=VDD2}
N 600 -320 900 -320 {lab=VDD2}
N 900 -320 1100 -320 {lab=VDD2}
N 0 -320 0 -250 {lab=VDD2}
N 200 -320 200 -250 {lab=VDD2}
N 400 -320 400 -250 {lab=VDD2}
N 600 -320 600 -250 {lab=VDD2}
N 900 -320 900 -250 {lab=VDD2}
N 1100 -320 1100 -250 {lab=VDD2}
N 200 -220 170 -220 {lab=VDD2}
N 400 -220 430 -220 {lab=VDD2}
N 900 -220 870 -220 {lab=VDD2}
N 1100 -220 1130 -220 {lab=VDD2}
N -20 -220 -40 -220 {lab=VSS}
N 620 -220 640 -220 {lab=VSS}
N 240 -220 300 -220 {lab=PB2}
N 300 -220 360 -220 {lab=PB2}
N 0 -190 0 -140 {lab=RO}
N -100 -140 0 -140 {lab=RO}
N 0 -140 200 -140 {lab=RO}
N 200 -190 200 -140 {lab=RO}
N 200 -140 200 -30 {lab=RO}
N 200 -140 400 -140 {lab=RO}
N 600 -190 600 -140 {lab=RO}
N 400 -140 600 -140 {lab=RO}
N 600 -140 700 -140 {lab=RO}
N 700 -140 800 -140 {lab=RO}
N 400 -190 400 -140 {lab=RO}
N 400 -140 400 -30 {lab=RO}
N -240 0 160 0 {lab=VOC1}
N 440 0 470 0 {lab=VOC1}
N 200 0 230 0 {lab=VSS}
N 400 0 370 0 {lab=VSS}
N 200 30 200 80 {lab=SR}
N 200 80 300 80 {lab=SR}
N 300 80 400 80 {lab=SR}
N 400 30 400 80 {lab=SR}
N 300 80 300 130 {lab=SR}
N -240 160 260 160 {lab=NB2}
N 300 160 330 160 {lab=VSS}
N 300 190 300 260 {lab=VSS}
N -240 260 300 260 {lab=VSS}
N 300 260 1000 260 {lab=VSS}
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
C {iopin.sym} -240 -320 2 0 {name=p1 lab=VDD2}
C {iopin.sym} -240 260 2 0 {name=p2 lab=VSS}
C {ipin.sym} -240 0 0 0 {name=p3 lab=VOC1}
C {ipin.sym} 1240 0 2 0 {name=p4 lab=VCM2}
C {ipin.sym} -240 160 0 0 {name=p5 lab=NB2}
C {ipin.sym} 840 160 0 0 {name=p6 lab=NBC}
C {opin.sym} 1300 -140 0 0 {name=p7 lab=PB2}
C {opin.sym} 800 -140 0 0 {name=p8 lab=RO}
C {ipin.sym} 760 0 0 0 {name=p9 lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=MR1
L=0.33
W=5.5
nf=1
mult=1
ad=1.595
pd=11.58
as=1.595
ps=11.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 1 {name=MR2
L=0.33
W=5.5
nf=1
mult=1
ad=1.595
pd=11.58
as=1.595
ps=11.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=MR3
L=0.5
W=7.5
nf=1
mult=1
ad=2.175
pd=15.58
as=2.175
ps=15.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -220 0 0 {name=MR4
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -220 0 1 {name=MR5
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 -220 0 1 {name=RR1
W=1.41
L=68.21
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -220 0 0 {name=RR2
W=1.41
L=68.21
model=res_high_po
spiceprefix=X
mult=1}
C {capa.sym} 700 -110 0 0 {name=CR1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -100 -110 0 0 {name=CR2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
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
C {lab_pin.sym} 170 -220 0 0 {name=l1 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 430 -220 0 1 {name=l2 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 870 -220 0 0 {name=l3 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1130 -220 0 1 {name=l4 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} -40 -220 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 330 160 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -80 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -80 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 0 0 1 {name=l16 sig_type=std_logic lab=VOC1}
C {lab_wire.sym} 300 -220 0 0 {name=l17 sig_type=std_logic lab=PB2}
C {lab_wire.sym} 300 80 0 0 {name=l18 sig_type=std_logic lab=SR}
C {lab_wire.sym} 1000 80 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 960 -150 0 0 {name=l20 sig_type=std_logic lab=MIR}
