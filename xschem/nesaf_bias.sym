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
L 4 -60 260 60 260 {}
L 4 -60 -10 -60 260 {}
L 4 60 -10 60 260 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD1 dir=inout}
L 4 -80 10 -60 10 {}
T {VDD1} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD2 dir=inout}
L 4 -80 30 -60 30 {}
T {VDD2} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 50 -60 50 {}
T {VSS} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=IBIAS dir=in}
L 4 -80 70 -60 70 {}
T {IBIAS} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VRB dir=in}
L 4 -80 90 -60 90 {}
T {VRB} -55 84 0 0 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=NB1 dir=out}
L 4 80 110 60 110 {}
T {NB1} 55 104 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=NB2 dir=out}
L 4 80 130 60 130 {}
T {NB2} 55 124 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=NBC dir=out}
L 4 80 150 60 150 {}
T {NBC} 55 144 0 1 0.2 0.2 {}
B 5 77.5 167.5 82.5 172.5 {name=VOC1 dir=out}
L 4 80 170 60 170 {}
T {VOC1} 55 164 0 1 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=VCM2 dir=out}
L 4 80 190 60 190 {}
T {VCM2} 55 184 0 1 0.2 0.2 {}
B 5 77.5 207.5 82.5 212.5 {name=RS dir=out}
L 4 80 210 60 210 {}
T {RS} 55 204 0 1 0.2 0.2 {}
B 5 -82.5 227.5 -77.5 232.5 {name=FS dir=in}
L 4 -80 230 -60 230 {}
T {FS} -55 224 0 0 0.2 0.2 {}
T {@symname} -50 265 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
