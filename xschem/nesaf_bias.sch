v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {first-stage V/R loop, reference drops and mirror lines} -300 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD1}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VDD2}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=VRB}
C {opin.sym} -300 -100 0 0 {name=p6 lab=NB1}
C {opin.sym} -300 -60 0 0 {name=p7 lab=NB2}
C {opin.sym} -300 -20 0 0 {name=p8 lab=NBC}
C {opin.sym} -300 20 0 0 {name=p9 lab=VOC1}
C {opin.sym} -300 60 0 0 {name=p10 lab=VCM2}
C {opin.sym} -300 100 0 0 {name=p11 lab=RS}
C {ipin.sym} -300 140 0 0 {name=p12 lab=FS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {4/1: 100 uA input diode} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=1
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {0.42/1: 10.5 uA OTA tail} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
L=0.5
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
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=MIR}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=FS}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {4/0.5: FS on the non-inverting side} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4
L=0.5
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
C {lab_pin.sym} 320 270 0 0 {name=l13 sig_type=std_logic lab=PV}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=VRB}
C {lab_pin.sym} 320 330 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {4/0.5: reference VRB} 340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M5
L=1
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
C {lab_pin.sym} 20 630 0 0 {name=l17 sig_type=std_logic lab=MIR}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 570 0 0 {name=l19 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=VDD2}
T {1/1} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M6
L=1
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
C {lab_pin.sym} 320 630 0 0 {name=l21 sig_type=std_logic lab=PV}
C {lab_pin.sym} 280 600 0 0 {name=l22 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 320 570 0 0 {name=l23 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 320 600 0 0 {name=l24 sig_type=std_logic lab=VDD2}
T {1/1} 340 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M7
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l25 sig_type=std_logic lab=RS}
C {lab_pin.sym} 580 600 0 0 {name=l26 sig_type=std_logic lab=PV}
C {lab_pin.sym} 620 570 0 0 {name=l27 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 620 600 0 0 {name=l28 sig_type=std_logic lab=VDD2}
T {8/1: V/R sources, 16.5 uA with RS at VRB} 640 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M8
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l29 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 880 600 0 0 {name=l30 sig_type=std_logic lab=PV}
C {lab_pin.sym} 920 570 0 0 {name=l31 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 920 600 0 0 {name=l32 sig_type=std_logic lab=VDD2}
T {8/1: V/R sources, 16.5 uA with RS at VRB} 940 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M9
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l33 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1180 600 0 0 {name=l34 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1220 570 0 0 {name=l35 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1220 600 0 0 {name=l36 sig_type=std_logic lab=VDD2}
T {8/1: V/R sources, 16.5 uA with RS at VRB} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M10
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l37 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 1480 600 0 0 {name=l38 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1520 570 0 0 {name=l39 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1520 600 0 0 {name=l40 sig_type=std_logic lab=VDD2}
T {8/1: V/R sources, 16.5 uA with RS at VRB} 1540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M11
L=0.5
W=5.15
nf=1
mult=1
ad=1.4935
pd=10.88
as=1.4935
ps=10.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l41 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 880 900 0 0 {name=l42 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 920 930 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {5.15/0.5: tail/3.88, I_t R1 = V_D1} 940 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M12
L=0.5
W=1.71
nf=1
mult=1
ad=0.4959
pd=4.0
as=0.4959
ps=4.0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l45 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1180 900 0 0 {name=l46 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1220 930 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {1.71/0.5: second tail/5} 1240 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M13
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
C {lab_pin.sym} 1520 870 0 0 {name=l49 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 1480 900 0 0 {name=l50 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 1520 930 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 900 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {2/1} 1540 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M14
L=0.5
W=5.0
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l53 sig_type=std_logic lab=VOC1}
C {lab_pin.sym} 1780 900 0 0 {name=l54 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1820 930 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 900 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {a quarter tail into four R1} 1840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M15
L=0.5
W=5.15
nf=1
mult=1
ad=1.4935
pd=10.88
as=1.4935
ps=10.88
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l57 sig_type=std_logic lab=VCM2}
C {lab_pin.sym} 2080 900 0 0 {name=l58 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 2120 930 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {the V/R current} 2140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l61 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 600 330 0 0 {name=l62 sig_type=std_logic lab=PZ}
T {34x34: dominant pole of the V/R loop} 640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R9
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l63 sig_type=std_logic lab=PZ}
C {lab_pin.sym} 900 330 0 0 {name=l64 sig_type=std_logic lab=PV}
C {lab_pin.sym} 880 300 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {1.5k: zero on the RS pole, both from res_high_po} 940 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R1
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l66 sig_type=std_logic lab=RS}
C {lab_pin.sym} 600 -270 0 0 {name=l67 sig_type=std_logic lab=RR1}
C {lab_pin.sym} 580 -300 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {one R1 unit} 640 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=R2
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -330 0 0 {name=l69 sig_type=std_logic lab=RR1}
C {lab_pin.sym} 800 -270 0 0 {name=l70 sig_type=std_logic lab=RR2}
C {lab_pin.sym} 780 -300 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {one R1 unit} 840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -300 0 0 {name=R3
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l72 sig_type=std_logic lab=RR2}
C {lab_pin.sym} 1000 -270 0 0 {name=l73 sig_type=std_logic lab=RR3}
C {lab_pin.sym} 980 -300 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {one R1 unit} 1040 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R4
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l75 sig_type=std_logic lab=RR3}
C {lab_pin.sym} 1200 -270 0 0 {name=l76 sig_type=std_logic lab=RR4}
C {lab_pin.sym} 1180 -300 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {one R1 unit} 1240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=R5
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l78 sig_type=std_logic lab=RR4}
C {lab_pin.sym} 1400 -270 0 0 {name=l79 sig_type=std_logic lab=RR5}
C {lab_pin.sym} 1380 -300 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {one R1 unit} 1440 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=R6
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l81 sig_type=std_logic lab=RR5}
C {lab_pin.sym} 1600 -270 0 0 {name=l82 sig_type=std_logic lab=RR6}
C {lab_pin.sym} 1580 -300 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {one R1 unit} 1640 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=R7
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -330 0 0 {name=l84 sig_type=std_logic lab=RR6}
C {lab_pin.sym} 1800 -270 0 0 {name=l85 sig_type=std_logic lab=RR7}
C {lab_pin.sym} 1780 -300 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {one R1 unit} 1840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=R8
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -330 0 0 {name=l87 sig_type=std_logic lab=RR7}
C {lab_pin.sym} 2000 -270 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -300 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {one R1 unit} 2040 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -700 0 0 {name=R11
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -730 0 0 {name=l90 sig_type=std_logic lab=VDD1}
C {lab_pin.sym} 600 -670 0 0 {name=l91 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 580 -700 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {one R1 unit} 640 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -700 0 0 {name=R12
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -730 0 0 {name=l93 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 800 -670 0 0 {name=l94 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 780 -700 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {one R1 unit} 840 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -700 0 0 {name=R13
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -730 0 0 {name=l96 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 1000 -670 0 0 {name=l97 sig_type=std_logic lab=VO3}
C {lab_pin.sym} 980 -700 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {one R1 unit} 1040 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -700 0 0 {name=R14
W=1.41
L=29.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -730 0 0 {name=l99 sig_type=std_logic lab=VO3}
C {lab_pin.sym} 1200 -670 0 0 {name=l100 sig_type=std_logic lab=VOC1}
C {lab_pin.sym} 1180 -700 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {one R1 unit} 1240 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -700 0 0 {name=R21
W=1.41
L=122.95
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -730 0 0 {name=l102 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1600 -670 0 0 {name=l103 sig_type=std_logic lab=VCM2}
C {lab_pin.sym} 1580 -700 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {0.5 V at the V/R current} 1640 -680 0 0 0.2 0.2 {}
