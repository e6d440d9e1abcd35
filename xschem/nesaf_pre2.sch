v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {second preamplifier stage} -240 -700 0 0 0.4 0.4 {}
T {scripts/chain_cells.py computes the pair's and the tail's W/L and the load strips' length
(PAIR2_W, PAIR2_L, TAIL2_W, TAIL2_L, RL2_STRIP_LENGTH), and its size table lists every transistor and resistor here.} -240 -650 0 0 0.2 0.2 {}
T {M4, M5 2/1: the pfet source on PB2 trims the drop to 0.5 V,
the resistor sets gain and each stage's own output common mode.
Low-Vt, because a pfet_01v8 needs 1.35 V of gate drive for
its 5 uA at ss_cold, which pulls PB2 below the common-mode
amplifier's range. M5 is matched to M4.} 900 -330 0 0 0.2 0.2 {}
T {R1A, R1B, R2A, R2B: each 14.4k load as two 0.69 um strips
in series, so that the output node carries a quarter of the
capacitance of 1.41 um strips. A2 = gm RL, and the output
pole sets the chain's bandwidth: 14.4k for 275 MHz at ss_hot
with the pfets kept in saturation at ff_hot} 900 -480 0 0 0.2 0.2 {}
T {M1, M2 5.5/0.33: sigma_Vt 3.07 mV. The pair sets most
of the second stage's offset, and more area than this
costs the chain's bandwidth at ss_hot} 900 -30 0 0 0.2 0.2 {}
T {M3 7.5/0.5: tail, 5 times the V/R current} 900 150 0 0 0.2 0.2 {}
N -240 -480 0 -480 {lab=VDD2}
N 0 -480 200 -480 {lab=VDD2}
N 200 -480 400 -480 {lab=VDD2}
N 400 -480 600 -480 {lab=VDD2}
N 0 -480 0 -350 {lab=VDD2}
N 200 -480 200 -250 {lab=VDD2}
N 400 -480 400 -250 {lab=VDD2}
N 600 -480 600 -350 {lab=VDD2}
N 0 -290 0 -250 {}
N 600 -290 600 -250 {}
N -20 -320 -40 -320 {lab=VSS}
N 620 -320 640 -320 {lab=VSS}
N 200 -220 170 -220 {lab=VDD2}
N 400 -220 430 -220 {lab=VDD2}
N -20 -220 -40 -220 {lab=VSS}
N 620 -220 640 -220 {lab=VSS}
N 240 -220 300 -220 {lab=PB2}
N 300 -220 360 -220 {lab=PB2}
N 300 -220 300 -170 {lab=PB2}
N 0 -190 0 -140 {lab=OUTN}
N -240 -140 0 -140 {lab=OUTN}
N 0 -140 200 -140 {lab=OUTN}
N 200 -190 200 -140 {lab=OUTN}
N 200 -140 200 -30 {lab=OUTN}
N 600 -190 600 -140 {lab=OUTP}
N 400 -140 600 -140 {lab=OUTP}
N 600 -140 800 -140 {lab=OUTP}
N 400 -190 400 -140 {lab=OUTP}
N 400 -140 400 -30 {lab=OUTP}
N -240 0 160 0 {lab=INP}
N 440 0 520 0 {lab=INN}
N 200 0 230 0 {lab=VSS}
N 400 0 370 0 {lab=VSS}
N 200 30 200 80 {lab=S}
N 200 80 300 80 {lab=S}
N 300 80 400 80 {lab=S}
N 400 30 400 80 {lab=S}
N 300 80 300 130 {lab=S}
N -240 160 260 160 {lab=NB2}
N 300 160 330 160 {lab=VSS}
N 300 190 300 260 {lab=VSS}
N -240 260 300 260 {lab=VSS}
C {iopin.sym} -240 -480 2 0 {name=p1 lab=VDD2}
C {iopin.sym} -240 260 2 0 {name=p2 lab=VSS}
C {ipin.sym} -240 0 0 0 {name=p3 lab=INP}
C {ipin.sym} 520 0 2 0 {name=p4 lab=INN}
C {ipin.sym} -240 160 0 0 {name=p5 lab=NB2}
C {ipin.sym} 300 -170 3 0 {name=p6 lab=PB2}
C {opin.sym} 800 -140 0 0 {name=p7 lab=OUTP}
C {opin.sym} -240 -140 2 0 {name=p8 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 1 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -220 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -220 0 1 {name=M5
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
C {sky130_fd_pr/res_high_po.sym} 600 -220 0 1 {name=R1A
W=0.69
L=14.17
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -320 0 1 {name=R1B
W=0.69
L=14.17
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -220 0 0 {name=R2A
W=0.69
L=14.17
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=R2B
W=0.69
L=14.17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 170 -220 0 0 {name=l1 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 430 -220 0 1 {name=l2 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} -40 -220 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -220 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -320 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -320 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 370 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 330 160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 80 0 0 {name=l10 sig_type=std_logic lab=S}
