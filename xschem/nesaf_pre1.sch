v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {first preamplifier slice} -300 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD1}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=REFA}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=REFB}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=NB1}
C {opin.sym} -300 -20 0 0 {name=p8 lab=OUTP}
C {opin.sym} -300 20 0 0 {name=p9 lab=OUTN}
C {iopin.sym} -300 60 0 0 {name=p10 lab=AVGP}
C {iopin.sym} -300 100 0 0 {name=p11 lab=AVGN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.23
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {8/0.23: sigma_Vt 3.2 mV} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.23
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=REFA}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=SA}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {8/0.23: sigma_Vt 3.2 mV} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
L=0.23
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=SB}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {8/0.23: sigma_Vt 3.2 mV} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4
L=0.23
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=SB}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {8/0.23: sigma_Vt 3.2 mV} 940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5
L=0.5
W=20.0
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=SA}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {20.0/0.5: 56.5 uA, saturated at 0.95 V inputs, ss_cold} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6
L=0.5
W=20.0
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 sig_type=std_logic lab=SB}
C {lab_pin.sym} 580 300 0 0 {name=l22 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 620 330 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {20.0/0.5: 56.5 uA, saturated at 0.95 V inputs, ss_cold} 640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1
W=1.41
L=33.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l25 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 0 -270 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {R1 8k: V_D1 = 0.45 V at 56.5 uA} 40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R2
W=1.41
L=33.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l28 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 300 -270 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 -300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {R1 8k: V_D1 = 0.45 V at 56.5 uA} 340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R3
W=1.41
L=7.47
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 -270 0 0 {name=l32 sig_type=std_logic lab=AVGP}
C {lab_pin.sym} 580 -300 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {R1/4: averaging divides sigma1 by 2.8} 640 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R4
W=1.41
L=7.47
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -330 0 0 {name=l34 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 -270 0 0 {name=l35 sig_type=std_logic lab=AVGN}
C {lab_pin.sym} 880 -300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {R1/4: averaging divides sigma1 by 2.8} 940 -280 0 0 0.2 0.2 {}
C {capa.sym} 1200 -300 0 0 {name=C1
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 -330 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1200 -270 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {estimate: wire load on OUTP} 1240 -280 0 0 0.2 0.2 {}
C {capa.sym} 1400 -300 0 0 {name=C2
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1400 -270 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {estimate: wire load on OUTN} 1440 -280 0 0 0.2 0.2 {}
