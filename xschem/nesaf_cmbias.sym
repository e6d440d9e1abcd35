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
L 4 -60 140 60 140 {}
L 4 -60 -10 -60 140 {}
L 4 60 -10 60 140 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD2 dir=inout}
L 4 -80 10 -60 10 {}
T {VDD2} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VCM2 dir=in}
L 4 -80 50 -60 50 {}
T {VCM2} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=NBC dir=in}
L 4 -80 70 -60 70 {}
T {NBC} -55 64 0 0 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=PB2 dir=out}
L 4 80 90 60 90 {}
T {PB2} 55 84 0 1 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=FB dir=in}
L 4 -80 110 -60 110 {}
T {FB} -55 104 0 0 0.2 0.2 {}
T {@symname} -50 145 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
