v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 180 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
T {vss} 95 24 0 1 0.2 0.2 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vcmi dir=in}
T {vcmi} -95 4 0 0 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vbp dir=out}
T {vbp} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vbpcas dir=out}
T {vbpcas} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=vbnc dir=out}
T {vbnc} 95 84 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=vbn dir=out}
T {vbn} 95 104 0 1 0.2 0.2 {}
L 4 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=vgb dir=out}
T {vgb} 95 124 0 1 0.2 0.2 {}
L 4 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=ready dir=out}
T {ready} 95 144 0 1 0.2 0.2 {}
L 4 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=lp dir=in}
T {lp} -95 24 0 0 0.2 0.2 {}
L 4 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=pd dir=in}
T {pd} -95 44 0 0 0.2 0.2 {}
T {@symname} -40 185 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
