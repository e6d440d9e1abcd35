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
L 4 -60 180 60 180 {}
L 4 -60 -10 -60 180 {}
L 4 60 -10 60 180 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD2 dir=inout}
L 4 -80 10 -60 10 {}
T {VDD2} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=INP dir=in}
L 4 -80 50 -60 50 {}
T {INP} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=INN dir=in}
L 4 -80 70 -60 70 {}
T {INN} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=NB2 dir=in}
L 4 -80 90 -60 90 {}
T {NB2} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=PB2 dir=in}
L 4 -80 110 -60 110 {}
T {PB2} -55 104 0 0 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=OUTP dir=out}
L 4 80 130 60 130 {}
T {OUTP} 55 124 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=OUTN dir=out}
L 4 80 150 60 150 {}
T {OUTN} 55 144 0 1 0.2 0.2 {}
T {@symname} -50 185 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
