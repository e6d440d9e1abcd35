v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {replica second stage and its common-mode amplifier} -300 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD2}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=VOC1}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=VCM2}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=NB2}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=NBC}
C {opin.sym} -300 -60 0 0 {name=p7 lab=PB2}
C {opin.sym} -300 -20 0 0 {name=p8 lab=RO}
C {ipin.sym} -300 20 0 0 {name=p9 lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR1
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=RO}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VOC1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SR}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {5.5/0.33: sigma_Vt 3.07 mV. The pair sets most of the second stage's offset; more area than this costs the chain's bandwidth at ss_hot} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MR2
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=RO}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VOC1}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=SR}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {5.5/0.33: sigma_Vt 3.07 mV. The pair sets most of the second stage's offset; more area than this costs the chain's bandwidth at ss_hot} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MR3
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
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=SR}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {7.5/0.5: tail, 5 times the V/R current} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MR4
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
C {lab_pin.sym} 20 -270 0 0 {name=l13 sig_type=std_logic lab=RO}
C {lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 20 -330 0 0 {name=l15 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=VDD2}
T {pfet source on PB2 trims the drop to 0.5 V, the resistor sets gain and each stage's own output common mode. Low-Vt, because a pfet_01v8 needs 1.35 V of gate drive for its 5 uA at ss_cold, which pulls PB2 below the common-mode amplifier's range} 40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MR5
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
C {lab_pin.sym} 320 -270 0 0 {name=l17 sig_type=std_logic lab=RO}
C {lab_pin.sym} 280 -300 0 0 {name=l18 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 320 -330 0 0 {name=l19 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 320 -300 0 0 {name=l20 sig_type=std_logic lab=VDD2}
T {2/1: matched to M4} 340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RR1
W=1.41
L=68.21
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l21 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 600 -270 0 0 {name=l22 sig_type=std_logic lab=RO}
C {lab_pin.sym} 580 -300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {16k: A2 = gm RL, and the output pole sets the chain's bandwidth} 640 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=RR2
W=1.41
L=68.21
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -330 0 0 {name=l24 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 900 -270 0 0 {name=l25 sig_type=std_logic lab=RO}
C {lab_pin.sym} 880 -300 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {16k: A2 = gm RL} 940 -280 0 0 0.2 0.2 {}
C {capa.sym} 1200 -300 0 0 {name=CR1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 -330 0 0 {name=l27 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1200 -270 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {estimate: wire load on RO} 1240 -280 0 0 0.2 0.2 {}
C {capa.sym} 1400 -300 0 0 {name=CR2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l29 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1400 -270 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {estimate: wire load on RO} 1440 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M1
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
C {lab_pin.sym} 20 670 0 0 {name=l31 sig_type=std_logic lab=MIR}
C {lab_pin.sym} -20 700 0 0 {name=l32 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 730 0 0 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 700 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {4/1: FB on the non-inverting side, long for the loop's gain at ff, 85 C} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M2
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
C {lab_pin.sym} 320 670 0 0 {name=l35 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 280 700 0 0 {name=l36 sig_type=std_logic lab=VCM2}
C {lab_pin.sym} 320 730 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 700 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {4/1} 340 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M3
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
C {lab_pin.sym} 20 970 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 1000 0 0 {name=l40 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 20 1030 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {2/1: 16.5 uA from NBC} 40 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M4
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
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=MIR}
C {lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 370 0 0 {name=l45 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 20 400 0 0 {name=l46 sig_type=std_logic lab=VDD2}
T {8/4, low-Vt: a pfet_01v8 diode needs 1.3 V at sf, -40 C and leaves M1 in triode with FB at VCM2. L = 4 for the output resistance that low-Vt loses} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M5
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
C {lab_pin.sym} 320 430 0 0 {name=l47 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 280 400 0 0 {name=l48 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 320 370 0 0 {name=l49 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 320 400 0 0 {name=l50 sig_type=std_logic lab=VDD2}
T {8/4: matched to M4} 340 420 0 0 0.2 0.2 {}
C {capa.sym} 1200 400 0 0 {name=C3
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 370 0 0 {name=l51 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1200 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {estimate: wire load on PB2} 1240 420 0 0 0.2 0.2 {}
