v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 240 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
T {vss} 95 24 0 1 0.2 0.2 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
T {inp} -95 4 0 0 0.2 0.2 {}
L 4 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
T {inn} -95 24 0 0 0.2 0.2 {}
L 4 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vcmi dir=in}
T {vcmi} -95 44 0 0 0.2 0.2 {}
L 4 -100 70 -120 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=rst dir=in}
T {rst} -95 64 0 0 0.2 0.2 {}
L 4 -100 210 -120 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=lp dir=in}
T {lp} -95 204 0 0 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=outp dir=out}
T {outp} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=outn dir=out}
T {outn} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=cms dir=inout}
T {cms} 95 84 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=cmi dir=inout}
T {cmi} 95 104 0 1 0.2 0.2 {}
L 4 -100 90 -120 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vbp dir=in}
T {vbp} -95 84 0 0 0.2 0.2 {}
L 4 -100 110 -120 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vbpcas dir=in}
T {vbpcas} -95 104 0 0 0.2 0.2 {}
L 4 -100 130 -120 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=vbnc dir=in}
T {vbnc} -95 124 0 0 0.2 0.2 {}
L 4 -100 150 -120 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vbn dir=in}
T {vbn} -95 144 0 0 0.2 0.2 {}
L 4 -100 170 -120 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=vgb dir=in}
T {vgb} -95 164 0 0 0.2 0.2 {}
L 4 -100 190 -120 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=ready dir=in}
T {ready} -95 184 0 0 0.2 0.2 {}
T {@symname} -40 245 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
