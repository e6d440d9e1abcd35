v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 240 60 240 {}
L 4 -60 -10 -60 240 {}
L 4 60 -10 60 240 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD1 dir=inout}
L 4 -80 10 -60 10 {}
T {VDD1} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=INP dir=in}
L 4 -80 50 -60 50 {}
T {INP} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=INN dir=in}
L 4 -80 70 -60 70 {}
T {INN} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=REFA dir=in}
L 4 -80 90 -60 90 {}
T {REFA} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=REFB dir=in}
L 4 -80 110 -60 110 {}
T {REFB} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=NB1 dir=in}
L 4 -80 130 -60 130 {}
T {NB1} -55 124 0 0 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=OUTP dir=out}
L 4 80 150 60 150 {}
T {OUTP} 55 144 0 1 0.2 0.2 {}
B 5 77.5 167.5 82.5 172.5 {name=OUTN dir=out}
L 4 80 170 60 170 {}
T {OUTN} 55 164 0 1 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=AVGP dir=inout}
L 4 -80 190 -60 190 {}
T {AVGP} -55 184 0 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=AVGN dir=inout}
L 4 -80 210 -60 210 {}
T {AVGN} -55 204 0 0 0.2 0.2 {}
T {@symname} -50 245 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
