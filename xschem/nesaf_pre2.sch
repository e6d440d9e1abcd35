v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {second preamplifier stage} -300 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD2}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=NB2}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=PB2}
C {opin.sym} -300 -60 0 0 {name=p7 lab=OUTP}
C {opin.sym} -300 -20 0 0 {name=p8 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {5.5/0.33: sigma_Vt 3.07 mV. The pair sets most of the second stage's offset; more area than this costs the chain's bandwidth at ss_hot} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {5.5/0.33: sigma_Vt 3.07 mV. The pair sets most of the second stage's offset; more area than this costs the chain's bandwidth at ss_hot} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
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
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {7.5/0.5: tail, 5 times the V/R current} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M4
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
C {lab_pin.sym} 20 -270 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 20 -330 0 0 {name=l15 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=VDD2}
T {pfet source on PB2 trims the drop to 0.5 V, the resistor sets gain and each stage's own output common mode. Low-Vt, because a pfet_01v8 needs 1.35 V of gate drive for its 5 uA at ss_cold, which pulls PB2 below the common-mode amplifier's range} 40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M5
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
C {lab_pin.sym} 320 -270 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 -300 0 0 {name=l18 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 320 -330 0 0 {name=l19 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 320 -300 0 0 {name=l20 sig_type=std_logic lab=VDD2}
T {2/1: matched to M4} 340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R1
W=1.41
L=68.21
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l21 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 600 -270 0 0 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 -300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {16k: A2 = gm RL, and the output pole sets the chain's bandwidth} 640 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R2
W=1.41
L=68.21
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -330 0 0 {name=l24 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 900 -270 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 -300 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {16k: A2 = gm RL} 940 -280 0 0 0.2 0.2 {}
C {capa.sym} 1200 -300 0 0 {name=C1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 -330 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 -270 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {estimate: wire load on OUTP} 1240 -280 0 0 0.2 0.2 {}
C {capa.sym} 1400 -300 0 0 {name=C2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1400 -270 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {estimate: wire load on OUTN} 1440 -280 0 0 0.2 0.2 {}
