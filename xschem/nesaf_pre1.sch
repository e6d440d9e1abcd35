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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A
L=0.23
W=4.0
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1B
L=0.23
W=4.0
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=SA}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2A
L=0.23
W=4.0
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
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=REFA}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=SA}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2B
L=0.23
W=4.0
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
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=REFA}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=SA}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV} 940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3A
L=0.23
W=4.0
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
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV} 1240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M3B
L=0.23
W=4.0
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
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV} 1540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M4A
L=0.23
W=4.0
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
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV} 1840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4B
L=0.23
W=4.0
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
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {8/0.23 as two 4/0.23 fingers: sigma_Vt 3.2 mV} 2140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5A
L=0.5
W=10.0
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=SA}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {20.0/0.5 as two fingers: 64.3 uA, saturated at 0.95 V inputs, ss_cold} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5B
L=0.5
W=10.0
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l37 sig_type=std_logic lab=SA}
C {lab_pin.sym} 280 300 0 0 {name=l38 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 320 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {20.0/0.5 as two fingers: 64.3 uA, saturated at 0.95 V inputs, ss_cold} 340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6A
L=0.5
W=10.0
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 sig_type=std_logic lab=SB}
C {lab_pin.sym} 580 300 0 0 {name=l42 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 620 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {20.0/0.5 as two fingers: 64.3 uA, saturated at 0.95 V inputs, ss_cold} 640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M6B
L=0.5
W=10.0
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 sig_type=std_logic lab=SB}
C {lab_pin.sym} 880 300 0 0 {name=l46 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 920 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {20.0/0.5 as two fingers: 64.3 uA, saturated at 0.95 V inputs, ss_cold} 940 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l49 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 0 -270 0 0 {name=l50 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -300 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {R1 7k: V_D1 = 0.45 V at 64.3 uA} 40 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R2
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l52 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 300 -270 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 -300 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {R1 7k: V_D1 = 0.45 V at 64.3 uA} 340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R3
W=1.41
L=6.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 -270 0 0 {name=l56 sig_type=std_logic lab=AVGP}
C {lab_pin.sym} 580 -300 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {R1/4: averaging divides sigma1 by 2.8} 640 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R4
W=1.41
L=6.39
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -330 0 0 {name=l58 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 -270 0 0 {name=l59 sig_type=std_logic lab=AVGN}
C {lab_pin.sym} 880 -300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {R1/4: averaging divides sigma1 by 2.8} 940 -280 0 0 0.2 0.2 {}
