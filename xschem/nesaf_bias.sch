v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {first-stage V/R loop, reference drops and mirror lines} -240 -620 0 0 0.4 0.4 {}
T {From scripts/chain_cells.py: the widths and lengths of M11, M12, M14 and M15 (NB1_DIODE_W, NB2_DIODE_W, TAIL1_L, TAIL2_L),
the R1 unit length of R1 to R8 and R11 to R14 (R1_LENGTH), R9 (RZ_LENGTH), R21 (VCM2_LENGTH) and the 17.8 uA V/R current (I_REF).
Its size table lists every transistor, resistor and MIM capacitor here. RS is tied to FS outside the cell.} -240 -580 0 0 0.2 0.2 {}
T {M5, M6 1/1: mirror load
M3 4/0.5: FS on the non-inverting side
M4 4/0.5: reference VRB} -240 -340 0 0 0.2 0.2 {}
T {4/1: 100 uA input diode} -220 200 0 0 0.2 0.2 {}
T {0.42/1: 10.5 uA
OTA tail} 220 200 0 0 0.2 0.2 {}
T {34x34: dominant pole
of the V/R loop} 470 -470 0 0 0.2 0.2 {}
T {1.5k: zero on the RS pole,
both from res_high_po} 300 -70 0 0 0.2 0.2 {}
T {M7 to M10 8/1: V/R sources, 17.8 uA with RS at VRB} 640 -470 0 0 0.2 0.2 {}
T {R1 to R8: the V/R loop's replica,
eight R1 units in series} 330 300 0 0 0.2 0.2 {}
T {5.15/0.5: tail/3.88,
I_t R1 = V_D1. At 5 um
no narrow-width correction
is needed: I_t R1 reads
0.458 V at tt} 860 280 0 0 0.2 0.2 {}
T {1.71/0.5: second tail/5,
widened 1.14 times
because the narrow
diode needs more gate
drive than the wide tails
(ratio measured at tt)} 1080 280 0 0 0.2 0.2 {}
T {2/1} 1300 500 0 0 0.2 0.2 {}
T {5.15/0.5: the V/R current} 1520 500 0 0 0.2 0.2 {}
T {0.5 V at the
V/R current} 1520 -150 0 0 0.2 0.2 {}
T {R11 to R14: one R1 unit each} 1820 -240 0 0 0.2 0.2 {}
T {5.0/0.5: a quarter tail
into four R1} 1740 500 0 0 0.2 0.2 {}
N -240 -400 120 -400 {lab=VDD2}
N 120 -400 280 -400 {lab=VDD2}
N 280 -400 440 -400 {lab=VDD2}
N 440 -400 620 -400 {lab=VDD2}
N 620 -400 840 -400 {lab=VDD2}
N 840 -400 1060 -400 {lab=VDD2}
N 1060 -400 1280 -400 {lab=VDD2}
N 1280 -400 1500 -400 {lab=VDD2}
N -240 560 0 560 {lab=VSS}
N 0 560 200 560 {lab=VSS}
N 200 560 620 560 {lab=VSS}
N 620 560 840 560 {lab=VSS}
N 840 560 1060 560 {lab=VSS}
N 1060 560 1280 560 {lab=VSS}
N 1280 560 1500 560 {lab=VSS}
N 1500 560 1720 560 {lab=VSS}
N -240 100 0 100 {lab=IBIAS}
N 0 100 0 130 {lab=IBIAS}
N 0 100 100 100 {lab=IBIAS}
N 100 100 100 160 {lab=IBIAS}
N 40 160 100 160 {lab=IBIAS}
N 100 160 160 160 {lab=IBIAS}
N 0 160 -30 160 {lab=VSS}
N 0 190 0 560 {lab=VSS}
N 200 160 230 160 {lab=VSS}
N 200 190 200 560 {lab=VSS}
N 200 130 200 80 {lab=TAIL}
N 120 30 120 80 {lab=TAIL}
N 120 80 200 80 {lab=TAIL}
N 200 80 280 80 {lab=TAIL}
N 280 30 280 80 {lab=TAIL}
N -240 0 80 0 {lab=FS}
N 320 0 400 0 {lab=VRB}
N 120 0 150 0 {lab=VSS}
N 280 0 250 0 {lab=VSS}
N 120 -250 120 -400 {lab=VDD2}
N 280 -250 280 -400 {lab=VDD2}
N 120 -220 90 -220 {lab=VDD2}
N 280 -220 310 -220 {lab=VDD2}
N 160 -220 180 -220 {lab=MIR}
N 180 -220 240 -220 {lab=MIR}
N 120 -190 120 -150 {lab=MIR}
N 120 -150 180 -150 {lab=MIR}
N 180 -150 180 -220 {lab=MIR}
N 120 -150 120 -30 {lab=MIR}
N 280 -190 280 -120 {lab=PV}
N 280 -120 280 -30 {lab=PV}
N 280 -120 440 -120 {lab=PV}
N 440 -170 440 -120 {lab=PV}
N 440 -120 560 -120 {lab=PV}
N 560 -120 560 -220 {lab=PV}
N 560 -220 580 -220 {lab=PV}
N 440 -350 440 -400 {lab=VDD2}
N 440 -290 440 -260 {lab=PZ}
N 440 -260 440 -230 {lab=PZ}
N 420 -200 400 -200 {lab=VSS}
N 620 -250 620 -400 {lab=VDD2}
N 620 -220 650 -220 {lab=VDD2}
N 620 -190 620 -140 {lab=RS}
N 620 -140 620 -110 {lab=RS}
N 620 -140 720 -140 {lab=RS}
N 620 -50 620 -30 {lab=RR1}
N 620 30 620 50 {lab=RR2}
N 620 110 620 130 {lab=RR3}
N 620 190 620 210 {lab=RR4}
N 620 270 620 290 {lab=RR5}
N 620 350 620 370 {lab=RR6}
N 620 430 620 450 {lab=RR7}
N 620 510 620 560 {lab=VSS}
N 600 -80 580 -80 {lab=VSS}
N 600 0 580 0 {lab=VSS}
N 600 80 580 80 {lab=VSS}
N 600 160 580 160 {lab=VSS}
N 600 240 580 240 {lab=VSS}
N 600 320 580 320 {lab=VSS}
N 600 400 580 400 {lab=VSS}
N 600 480 580 480 {lab=VSS}
N 840 -250 840 -400 {lab=VDD2}
N 840 -220 870 -220 {lab=VDD2}
N 800 -220 780 -220 {lab=PV}
N 840 -190 840 40 {lab=NB1}
N 840 40 840 400 {lab=NB1}
N 840 400 840 430 {lab=NB1}
N 840 40 940 40 {lab=NB1}
N 880 460 880 400 {lab=NB1}
N 880 400 840 400 {lab=NB1}
N 840 460 810 460 {lab=VSS}
N 840 490 840 560 {lab=VSS}
N 1060 -250 1060 -400 {lab=VDD2}
N 1060 -220 1090 -220 {lab=VDD2}
N 1020 -220 1000 -220 {lab=PV}
N 1060 -190 1060 40 {lab=NB2}
N 1060 40 1060 400 {lab=NB2}
N 1060 400 1060 430 {lab=NB2}
N 1060 40 1160 40 {lab=NB2}
N 1100 460 1100 400 {lab=NB2}
N 1100 400 1060 400 {lab=NB2}
N 1060 460 1030 460 {lab=VSS}
N 1060 490 1060 560 {lab=VSS}
N 1280 -250 1280 -400 {lab=VDD2}
N 1280 -220 1310 -220 {lab=VDD2}
N 1240 -220 1220 -220 {lab=PV}
N 1280 -190 1280 40 {lab=NBC}
N 1280 40 1280 400 {lab=NBC}
N 1280 400 1280 430 {lab=NBC}
N 1280 40 1380 40 {lab=NBC}
N 1320 460 1320 400 {lab=NBC}
N 1320 400 1280 400 {lab=NBC}
N 1280 460 1250 460 {lab=VSS}
N 1280 490 1280 560 {lab=VSS}
N 1500 -230 1500 -400 {lab=VDD2}
N 1480 -200 1460 -200 {lab=VSS}
N 1500 -170 1500 100 {lab=VCM2}
N 1500 100 1500 430 {lab=VCM2}
N 1500 100 1600 100 {lab=VCM2}
N 1460 460 1440 460 {lab=NB1}
N 1500 460 1530 460 {lab=VSS}
N 1500 490 1500 560 {lab=VSS}
N 1720 -300 1720 -230 {lab=VDD1}
N 1720 -170 1720 -150 {lab=VO1}
N 1720 -90 1720 -70 {lab=VO2}
N 1720 -10 1720 10 {lab=VO3}
N 1700 -200 1680 -200 {lab=VSS}
N 1700 -120 1680 -120 {lab=VSS}
N 1700 -40 1680 -40 {lab=VSS}
N 1700 40 1680 40 {lab=VSS}
N 1720 70 1720 200 {lab=VOC1}
N 1720 200 1720 430 {lab=VOC1}
N 1720 200 1820 200 {lab=VOC1}
N 1680 460 1660 460 {lab=NB1}
N 1720 460 1750 460 {lab=VSS}
N 1720 490 1720 560 {lab=VSS}
C {iopin.sym} 1720 -300 3 0 {name=p1 lab=VDD1}
C {iopin.sym} -240 -400 2 0 {name=p2 lab=VDD2}
C {iopin.sym} -240 560 2 0 {name=p3 lab=VSS}
C {ipin.sym} -240 100 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} 400 0 2 0 {name=p5 lab=VRB}
C {opin.sym} 940 40 0 0 {name=p6 lab=NB1}
C {opin.sym} 1160 40 0 0 {name=p7 lab=NB2}
C {opin.sym} 1380 40 0 0 {name=p8 lab=NBC}
C {opin.sym} 1820 200 0 0 {name=p9 lab=VOC1}
C {opin.sym} 1600 100 0 0 {name=p10 lab=VCM2}
C {opin.sym} 720 -140 0 0 {name=p11 lab=RS}
C {ipin.sym} -240 0 0 0 {name=p12 lab=FS}
C {sky130_fd_pr/nfet_01v8.sym} 20 160 0 1 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 180 160 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 140 -220 0 1 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 260 -220 0 0 {name=M6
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -220 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} 820 -220 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 -220 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 1260 -220 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 860 460 0 1 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 460 0 1 {name=M12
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 460 0 1 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 460 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 460 0 0 {name=M15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -320 0 0 {name=C1 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 440 -200 0 0 {name=R9
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 -80 0 0 {name=R1
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=R2
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 80 0 0 {name=R3
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 160 0 0 {name=R4
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 240 0 0 {name=R5
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 320 0 0 {name=R6
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 400 0 0 {name=R7
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 620 480 0 0 {name=R8
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 -200 0 0 {name=R11
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 -120 0 0 {name=R12
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 -40 0 0 {name=R13
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 40 0 0 {name=R14
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=R21
W=1.41
L=114.08
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -30 160 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 90 -220 0 0 {name=l5 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 310 -220 0 1 {name=l6 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 400 -200 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 -220 0 1 {name=l8 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 870 -220 0 1 {name=l9 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1090 -220 0 1 {name=l10 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 1310 -220 0 1 {name=l11 sig_type=std_logic lab=VDD2}
C {lab_pin.sym} 780 -220 0 0 {name=l12 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1000 -220 0 0 {name=l13 sig_type=std_logic lab=PV}
C {lab_pin.sym} 1220 -220 0 0 {name=l14 sig_type=std_logic lab=PV}
C {lab_pin.sym} 580 -80 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 80 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 160 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 320 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 480 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 810 460 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 460 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 460 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 460 0 0 {name=l27 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1530 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -200 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -120 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -40 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 40 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 460 0 0 {name=l33 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1750 460 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 200 80 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 180 -150 0 0 {name=l36 sig_type=std_logic lab=MIR}
C {lab_wire.sym} 440 -120 0 0 {name=l37 sig_type=std_logic lab=PV}
C {lab_wire.sym} 440 -260 0 0 {name=l38 sig_type=std_logic lab=PZ}
C {lab_wire.sym} 620 -30 0 0 {name=l39 sig_type=std_logic lab=RR1}
C {lab_wire.sym} 620 50 0 0 {name=l40 sig_type=std_logic lab=RR2}
C {lab_wire.sym} 620 130 0 0 {name=l41 sig_type=std_logic lab=RR3}
C {lab_wire.sym} 620 210 0 0 {name=l42 sig_type=std_logic lab=RR4}
C {lab_wire.sym} 620 290 0 0 {name=l43 sig_type=std_logic lab=RR5}
C {lab_wire.sym} 620 370 0 0 {name=l44 sig_type=std_logic lab=RR6}
C {lab_wire.sym} 620 450 0 0 {name=l45 sig_type=std_logic lab=RR7}
C {lab_wire.sym} 1720 -150 0 0 {name=l46 sig_type=std_logic lab=VO1}
C {lab_wire.sym} 1720 -70 0 0 {name=l47 sig_type=std_logic lab=VO2}
C {lab_wire.sym} 1720 10 0 0 {name=l48 sig_type=std_logic lab=VO3}
