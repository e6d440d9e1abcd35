v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {first preamplifier slice} -320 -720 0 0 0.4 0.4 {}
T {From scripts/chain_cells.py: the pair fingers (PAIR1_W, PAIR1_L, PAIR_FINGERS), the tail fingers (TAIL1_W, TAIL1_L,
TAIL1_FINGERS), the length of R1 and R2 (R1_LENGTH) and of R3 and R4 (RAVG_LENGTH), and the 69.2 uA tail current (V_D1 / R1).
Its size table lists every transistor and resistor here, and the array's layout reads the tail and resistor values
from there. Each device is drawn as its two fingers because every extracted finger has its own mismatch draw,
and the schematic carries the same draws.} -320 -680 0 0 0.2 0.2 {}
T {R1, R2 6.5k: V_D1 = 0.45 V at 69.2 uA, for the chain's bandwidth
at ss_hot with the O exits drawn, chosen with the second stage's loads
so that its pfet loads stay saturated at ff_hot. The replica follows R1,
so A1 stays put.} 0 -390 0 0 0.2 0.2 {}
T {M1 to M4: 8/0.23 as two 4/0.23 fingers, sigma_Vt 3.2 mV} 840 -390 0 0 0.2 0.2 {}
T {M5, M6: 20/0.5 as two fingers, 69.2 uA, saturated at 0.95 V inputs, ss_cold.
20 um tails keep 70 mV of headroom at ss, -40 C with low resistors
(10 um kept 31 mV).} 440 140 0 0 0.2 0.2 {}
T {R3, R4 R1/4: averaging
divides sigma1 by 2.8} 1640 20 0 0 0.2 0.2 {}
N -320 -400 -120 -400 {lab=VDD1}
N -120 -400 720 -400 {lab=VDD1}
N -120 -400 -120 -370 {lab=VDD1}
N 720 -400 720 -370 {lab=VDD1}
N -140 -340 -160 -340 {lab=VSS}
N 700 -340 680 -340 {lab=VSS}
N -120 -310 -120 -200 {lab=OUTN}
N -120 -200 0 -200 {lab=OUTN}
N 0 -200 180 -200 {lab=OUTN}
N 180 -200 1260 -200 {lab=OUTN}
N 1260 -200 1440 -200 {lab=OUTN}
N 1440 -200 1560 -200 {lab=OUTN}
N 1560 -200 1740 -200 {lab=OUTN}
N 1560 -200 1560 -80 {lab=OUTN}
N 1560 -80 1590 -80 {lab=OUTN}
N 0 -30 0 -200 {lab=OUTN}
N 180 -30 180 -200 {lab=OUTN}
N 1260 -30 1260 -200 {lab=OUTN}
N 1440 -30 1440 -200 {lab=OUTN}
N 720 -310 720 -280 {lab=OUTP}
N 720 -280 720 -140 {lab=OUTP}
N 720 -280 1560 -280 {lab=OUTP}
N 1560 -280 1740 -280 {lab=OUTP}
N 1560 -280 1560 -420 {lab=OUTP}
N 1560 -420 1590 -420 {lab=OUTP}
N 360 -140 540 -140 {lab=OUTP}
N 540 -140 720 -140 {lab=OUTP}
N 720 -140 900 -140 {lab=OUTP}
N 900 -140 1080 -140 {lab=OUTP}
N 360 -30 360 -140 {lab=OUTP}
N 540 -30 540 -140 {lab=OUTP}
N 900 -30 900 -140 {lab=OUTP}
N 1080 -30 1080 -140 {lab=OUTP}
N 1620 -440 1620 -460 {lab=VSS}
N 1650 -420 1740 -420 {lab=AVGP}
N 1620 -60 1620 -40 {lab=VSS}
N 1650 -80 1740 -80 {lab=AVGN}
N -320 0 -40 0 {lab=INP}
N 580 0 640 0 {lab=REFA}
N 800 0 860 0 {lab=INN}
N 1480 0 1540 0 {lab=REFB}
N 0 0 30 0 {lab=VSS}
N 180 0 210 0 {lab=VSS}
N 360 0 330 0 {lab=VSS}
N 540 0 510 0 {lab=VSS}
N 900 0 930 0 {lab=VSS}
N 1080 0 1110 0 {lab=VSS}
N 1260 0 1230 0 {lab=VSS}
N 1440 0 1410 0 {lab=VSS}
N 0 30 0 80 {lab=SA}
N 180 30 180 80 {lab=SA}
N 360 30 360 80 {lab=SA}
N 540 30 540 80 {lab=SA}
N 0 80 180 80 {lab=SA}
N 180 80 270 80 {lab=SA}
N 270 80 360 80 {lab=SA}
N 360 80 540 80 {lab=SA}
N 180 80 180 150 {lab=SA}
N 360 80 360 150 {lab=SA}
N 900 30 900 80 {lab=SB}
N 1080 30 1080 80 {lab=SB}
N 1260 30 1260 80 {lab=SB}
N 1440 30 1440 80 {lab=SB}
N 900 80 1080 80 {lab=SB}
N 1080 80 1170 80 {lab=SB}
N 1170 80 1260 80 {lab=SB}
N 1260 80 1440 80 {lab=SB}
N 1080 80 1080 150 {lab=SB}
N 1260 80 1260 150 {lab=SB}
N -320 180 140 180 {lab=NB1}
N 180 180 210 180 {lab=VSS}
N 360 180 390 180 {lab=VSS}
N 1080 180 1110 180 {lab=VSS}
N 1260 180 1290 180 {lab=VSS}
N 180 210 180 300 {lab=VSS}
N 360 210 360 300 {lab=VSS}
N 1080 210 1080 300 {lab=VSS}
N 1260 210 1260 300 {lab=VSS}
N -320 300 180 300 {lab=VSS}
N 180 300 360 300 {lab=VSS}
N 360 300 1080 300 {lab=VSS}
N 1080 300 1260 300 {lab=VSS}
C {iopin.sym} -320 -400 2 0 {name=p1 lab=VDD1}
C {iopin.sym} -320 300 2 0 {name=p2 lab=VSS}
C {ipin.sym} -320 0 0 0 {name=p3 lab=INP}
C {ipin.sym} 800 0 0 0 {name=p4 lab=INN}
C {ipin.sym} 640 0 2 0 {name=p5 lab=REFA}
C {ipin.sym} 1540 0 2 0 {name=p6 lab=REFB}
C {ipin.sym} -320 180 0 0 {name=p7 lab=NB1}
C {opin.sym} 1740 -280 0 0 {name=p8 lab=OUTP}
C {opin.sym} 1740 -200 0 0 {name=p9 lab=OUTN}
C {iopin.sym} 1740 -420 0 0 {name=p10 lab=AVGP}
C {iopin.sym} 1740 -80 0 0 {name=p11 lab=AVGN}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M1A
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
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=M1B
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
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 1 {name=M2A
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
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 1 {name=M2B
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
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M3A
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M3B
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
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 1 {name=M4A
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
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 1 {name=M4B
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
C {sky130_fd_pr/nfet_01v8.sym} 160 180 0 0 {name=M5A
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
C {sky130_fd_pr/nfet_01v8.sym} 340 180 0 0 {name=M5B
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 180 0 0 {name=M6A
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 180 0 0 {name=M6B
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
C {sky130_fd_pr/res_high_po.sym} 720 -340 0 0 {name=R1
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -120 -340 0 0 {name=R2
W=1.41
L=26.99
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 -420 3 1 {name=R3
W=1.41
L=5.84
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 -80 3 0 {name=R4
W=1.41
L=5.84
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -160 -340 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -340 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -460 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -40 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 30 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 330 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 180 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 180 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 180 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1290 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l17 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 0 0 1 {name=l18 sig_type=std_logic lab=REFA}
C {lab_pin.sym} 1040 0 0 0 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=REFB}
C {lab_pin.sym} 320 180 0 0 {name=l21 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1040 180 0 0 {name=l22 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1220 180 0 0 {name=l23 sig_type=std_logic lab=NB1}
C {lab_wire.sym} 270 80 0 0 {name=l24 sig_type=std_logic lab=SA}
C {lab_wire.sym} 1170 80 0 0 {name=l25 sig_type=std_logic lab=SB}
