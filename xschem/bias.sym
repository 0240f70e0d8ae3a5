v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 120 -90 120 130 {}
L 4 120 130 -120 130 {}
L 4 -120 130 -120 -90 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 100 -120 100 {}
L 4 120 -60 140 -60 {}
L 4 120 -30 140 -30 {}
L 4 120 30 140 30 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vdd dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=vss dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=vbp dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=vbpcas dir=out}
B 5 137.5 27.5 142.5 32.5 {name=vbnc dir=out}
B 5 137.5 57.5 142.5 62.5 {name=vbn dir=out}
B 5 137.5 97.5 142.5 102.5 {name=ready dir=out}
T {vdd} -115 -68 0 0 0.2 0.2 {}
T {vss} -115 92 0 0 0.2 0.2 {}
T {vbp} 115 -68 0 1 0.2 0.2 {}
T {vbpcas} 115 -38 0 1 0.2 0.2 {}
T {vbnc} 115 22 0 1 0.2 0.2 {}
T {vbn} 115 52 0 1 0.2 0.2 {}
T {ready} 115 92 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -120 -110 0 0 0.2 0.2 {}
