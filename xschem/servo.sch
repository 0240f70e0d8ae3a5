v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo: offset servo around amp_core} -220 -420 0 0 0.6 0.6 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=sensep}
C {ipin.sym} -200 -250 0 0 {name=p4 lab=sensen}
C {opin.sym} -200 -220 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -190 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=vbp}
C {ipin.sym} -200 -130 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -200 -100 0 0 {name=p9 lab=vbn}
C {ipin.sym} -200 -70 0 0 {name=p10 lab=pd}
T {Sensing transconductor} 40 40 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 100 150 0 0 {name=RIP W=0.35 L=547 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 120 0 1 {name=l1 lab=sensep}
C {lab_pin.sym} 100 180 0 1 {name=l2 lab=gp}
C {lab_pin.sym} 80 150 0 0 {name=l3 lab=vss}
T {500 kohm keeps the pair gate off the output at fchop} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 430 150 0 0 {name=RIN W=0.35 L=547 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 430 120 0 1 {name=l4 lab=sensen}
C {lab_pin.sym} 430 180 0 1 {name=l5 lab=gn}
C {lab_pin.sym} 410 150 0 0 {name=l6 lab=vss}
T {matched to RIP} 370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 150 0 0 {name=MT1 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 740 150 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 780 180 0 1 {name=l9 lab=tail_mid}
C {lab_pin.sym} 780 150 0 1 {name=l10 lab=vdd}
T {two 1/16 devices in series, about 30 nA} 700 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1090 150 0 0 {name=MT2 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 120 0 1 {name=l11 lab=tail_mid}
C {lab_pin.sym} 1070 150 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 1110 180 0 1 {name=l13 lab=tail_diode}
C {lab_pin.sym} 1110 150 0 1 {name=l14 lab=vdd}
T {in series with MT1} 1030 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 150 0 0 {name=MTD L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 120 0 1 {name=l15 lab=tail_diode}
C {lab_pin.sym} 1400 150 0 0 {name=l16 lab=tail_diode}
C {lab_pin.sym} 1440 180 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1440 150 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 150 0 0 {name=MTT L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 120 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1730 150 0 0 {name=l20 lab=tail_diode}
C {lab_pin.sym} 1770 180 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1770 150 0 1 {name=l22 lab=vss}
T {pair tail, copy of MTD} 1690 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 470 0 0 {name=MSP1 L=20 W=30 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 440 0 1 {name=l23 lab=casp}
C {lab_pin.sym} 80 470 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 120 500 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 120 470 0 1 {name=l26 lab=vss}
T {weak inversion, 600 um2 for 0.14 mV sigma} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 470 0 0 {name=MSP2 L=20 W=30 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 440 0 1 {name=l27 lab=casn}
C {lab_pin.sym} 410 470 0 0 {name=l28 lab=gn}
C {lab_pin.sym} 450 500 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 450 470 0 1 {name=l30 lab=vss}
T {matched to MSP1} 370 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 470 0 0 {name=MSC1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 440 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 740 470 0 0 {name=l32 lab=vbnc}
C {lab_pin.sym} 780 500 0 1 {name=l33 lab=casp}
C {lab_pin.sym} 780 470 0 1 {name=l34 lab=vss}
T {cascode for the integrator gain} 700 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 470 0 0 {name=MSC2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 440 0 1 {name=l35 lab=int}
C {lab_pin.sym} 1070 470 0 0 {name=l36 lab=vbnc}
C {lab_pin.sym} 1110 500 0 1 {name=l37 lab=casn}
C {lab_pin.sym} 1110 470 0 1 {name=l38 lab=vss}
T {matched to MSC1} 1030 530 0 0 0.2 0.2 {}
T {Mirror and integrator} 40 680 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 790 0 0 {name=MM1 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 760 0 1 {name=l39 lab=mm1}
C {lab_pin.sym} 80 790 0 0 {name=l40 lab=mirror}
C {lab_pin.sym} 120 820 0 1 {name=l41 lab=mirror}
C {lab_pin.sym} 120 790 0 1 {name=l42 lab=vdd}
T {five 4/20 in series, strong inversion} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 790 0 0 {name=MM2 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 760 0 1 {name=l43 lab=mm2}
C {lab_pin.sym} 410 790 0 0 {name=l44 lab=mirror}
C {lab_pin.sym} 450 820 0 1 {name=l45 lab=mm1}
C {lab_pin.sym} 450 790 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 790 0 0 {name=MM3 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 760 0 1 {name=l47 lab=mm3}
C {lab_pin.sym} 740 790 0 0 {name=l48 lab=mirror}
C {lab_pin.sym} 780 820 0 1 {name=l49 lab=mm2}
C {lab_pin.sym} 780 790 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1090 790 0 0 {name=MM4 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 760 0 1 {name=l51 lab=mm4}
C {lab_pin.sym} 1070 790 0 0 {name=l52 lab=mirror}
C {lab_pin.sym} 1110 820 0 1 {name=l53 lab=mm3}
C {lab_pin.sym} 1110 790 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 790 0 0 {name=MM5 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 760 0 1 {name=l55 lab=vsw}
C {lab_pin.sym} 1400 790 0 0 {name=l56 lab=mirror}
C {lab_pin.sym} 1440 820 0 1 {name=l57 lab=mm4}
C {lab_pin.sym} 1440 790 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1110 0 0 {name=MO1 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1080 0 1 {name=l59 lab=mo1}
C {lab_pin.sym} 80 1110 0 0 {name=l60 lab=mirror}
C {lab_pin.sym} 120 1140 0 1 {name=l61 lab=int}
C {lab_pin.sym} 120 1110 0 1 {name=l62 lab=vdd}
T {matched to the MM stack} 40 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 1110 0 0 {name=MO2 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 1080 0 1 {name=l63 lab=mo2}
C {lab_pin.sym} 410 1110 0 0 {name=l64 lab=mirror}
C {lab_pin.sym} 450 1140 0 1 {name=l65 lab=mo1}
C {lab_pin.sym} 450 1110 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 1110 0 0 {name=MO3 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1080 0 1 {name=l67 lab=mo3}
C {lab_pin.sym} 740 1110 0 0 {name=l68 lab=mirror}
C {lab_pin.sym} 780 1140 0 1 {name=l69 lab=mo2}
C {lab_pin.sym} 780 1110 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1090 1110 0 0 {name=MO4 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 1080 0 1 {name=l71 lab=mo4}
C {lab_pin.sym} 1070 1110 0 0 {name=l72 lab=mirror}
C {lab_pin.sym} 1110 1140 0 1 {name=l73 lab=mo3}
C {lab_pin.sym} 1110 1110 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1110 0 0 {name=MO5 L=20 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1080 0 1 {name=l75 lab=vsw}
C {lab_pin.sym} 1400 1110 0 0 {name=l76 lab=mirror}
C {lab_pin.sym} 1440 1140 0 1 {name=l77 lab=mo4}
C {lab_pin.sym} 1440 1110 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 1110 0 0 {name=CI1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1750 1080 0 1 {name=l79 lab=vref}
C {lab_pin.sym} 1750 1140 0 1 {name=l80 lab=int}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1110 0 0 {name=CI2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1080 0 1 {name=l81 lab=vref}
C {lab_pin.sym} 2080 1140 0 1 {name=l82 lab=int}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2410 1110 0 0 {name=CI3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2410 1080 0 1 {name=l83 lab=vref}
C {lab_pin.sym} 2410 1140 0 1 {name=l84 lab=int}
T {integrating cap, three of the largest MIM, 5.5 pF over the devices, across int and vref so both rise together after pd} 1690 1170 0 0 0.2 0.2 {}
T {Reference level} 40 1320 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1430 0 0 {name=MRS1 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1400 0 1 {name=l85 lab=ref_mid}
C {lab_pin.sym} 80 1430 0 0 {name=l86 lab=tail_diode}
C {lab_pin.sym} 120 1460 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 120 1430 0 1 {name=l88 lab=vss}
T {half the tail current} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 1430 0 0 {name=MRS2 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 1400 0 1 {name=l89 lab=vref}
C {lab_pin.sym} 410 1430 0 0 {name=l90 lab=tail_diode}
C {lab_pin.sym} 450 1460 0 1 {name=l91 lab=ref_mid}
C {lab_pin.sym} 450 1430 0 1 {name=l92 lab=vss}
T {in series with MRS1} 370 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1750 0 0 {name=MR1 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1720 0 1 {name=l93 lab=mr1}
C {lab_pin.sym} 80 1750 0 0 {name=l94 lab=vref}
C {lab_pin.sym} 120 1780 0 1 {name=l95 lab=vref}
C {lab_pin.sym} 120 1750 0 1 {name=l96 lab=vdd}
T {half of MM at half its current} 40 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 1750 0 0 {name=MR2 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 1720 0 1 {name=l97 lab=mr2}
C {lab_pin.sym} 410 1750 0 0 {name=l98 lab=vref}
C {lab_pin.sym} 450 1780 0 1 {name=l99 lab=mr1}
C {lab_pin.sym} 450 1750 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 1750 0 0 {name=MR3 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1720 0 1 {name=l101 lab=mr3}
C {lab_pin.sym} 740 1750 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 780 1780 0 1 {name=l103 lab=mr2}
C {lab_pin.sym} 780 1750 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1090 1750 0 0 {name=MR4 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 1720 0 1 {name=l105 lab=mr4}
C {lab_pin.sym} 1070 1750 0 0 {name=l106 lab=vref}
C {lab_pin.sym} 1110 1780 0 1 {name=l107 lab=mr3}
C {lab_pin.sym} 1110 1750 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1750 0 0 {name=MR5 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1720 0 1 {name=l109 lab=vsw}
C {lab_pin.sym} 1400 1750 0 0 {name=l110 lab=vref}
C {lab_pin.sym} 1440 1780 0 1 {name=l111 lab=mr4}
C {lab_pin.sym} 1440 1750 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 1750 0 0 {name=MCR L=10 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 1720 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1730 1750 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 1770 1780 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1770 1750 0 1 {name=l116 lab=vdd}
T {filters the stack noise off MCP2 at fchop} 1690 1810 0 0 0.2 0.2 {}
T {Correcting stage} 40 1960 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2070 0 0 {name=MCT L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2040 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 80 2070 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 120 2100 0 1 {name=l119 lab=corr_tail}
C {lab_pin.sym} 120 2070 0 1 {name=l120 lab=vdd}
T {two units of the stack tail, one node so its noise is common mode} 40 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 430 2070 0 0 {name=RDP W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 430 2040 0 1 {name=l121 lab=corr_tail}
C {lab_pin.sym} 430 2100 0 1 {name=l122 lab=corr_p}
C {lab_pin.sym} 410 2070 0 0 {name=l123 lab=vss}
T {degeneration, 23 kohm a side} 370 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 2070 0 0 {name=RDN W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 2040 0 1 {name=l124 lab=corr_tail}
C {lab_pin.sym} 760 2100 0 1 {name=l125 lab=corr_n}
C {lab_pin.sym} 740 2070 0 0 {name=l126 lab=vss}
T {matched to RDP} 700 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1090 2070 0 0 {name=MCP1 L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 2040 0 1 {name=l127 lab=corr_p}
C {lab_pin.sym} 1070 2070 0 0 {name=l128 lab=int}
C {lab_pin.sym} 1110 2100 0 1 {name=l129 lab=outp}
C {lab_pin.sym} 1110 2070 0 1 {name=l130 lab=corr_p}
T {LVT for headroom, L 2 um for output resistance} 1030 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2070 0 0 {name=MCP2 L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 2040 0 1 {name=l131 lab=corr_n}
C {lab_pin.sym} 1400 2070 0 0 {name=l132 lab=vref}
C {lab_pin.sym} 1440 2100 0 1 {name=l133 lab=outn}
C {lab_pin.sym} 1440 2070 0 1 {name=l134 lab=corr_n}
T {matched to MCP1} 1360 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2070 0 0 {name=MCS1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 2040 0 1 {name=l135 lab=outp}
C {lab_pin.sym} 1730 2070 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 1770 2100 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1770 2070 0 1 {name=l138 lab=vss}
T {one sink unit returns the tail current} 1690 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2070 0 0 {name=MCS2 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 2040 0 1 {name=l139 lab=outn}
C {lab_pin.sym} 2060 2070 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 2100 2100 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2100 2070 0 1 {name=l142 lab=vss}
T {matched to MCS1} 2020 2130 0 0 0.2 0.2 {}
T {Power-down} 40 2280 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2390 0 0 {name=MPH L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2360 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 80 2390 0 0 {name=l144 lab=pd}
C {lab_pin.sym} 120 2420 0 1 {name=l145 lab=vsw}
C {lab_pin.sym} 120 2390 0 1 {name=l146 lab=vdd}
T {header of the MM, MO and MR stacks, off in pd} 40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 2390 0 0 {name=MNI L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 2360 0 1 {name=l147 lab=int}
C {lab_pin.sym} 410 2390 0 0 {name=l148 lab=pd}
C {lab_pin.sym} 450 2420 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 450 2390 0 1 {name=l150 lab=vss}
T {pulls int low in pd, stacks then rise from below} 370 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2390 0 0 {name=MNR L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 2360 0 1 {name=l151 lab=vref}
C {lab_pin.sym} 740 2390 0 0 {name=l152 lab=pd}
C {lab_pin.sym} 780 2420 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 780 2390 0 1 {name=l154 lab=vss}
T {matched to MNI} 700 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 2390 0 0 {name=MNM L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 2360 0 1 {name=l155 lab=mirror}
C {lab_pin.sym} 1070 2390 0 0 {name=l156 lab=pd}
C {lab_pin.sym} 1110 2420 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1110 2390 0 1 {name=l158 lab=vss}
T {diodes recover fast from below} 1030 2450 0 0 0.2 0.2 {}
