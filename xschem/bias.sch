v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -220 -420 0 0 0.6 0.6 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -240 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 -210 0 0 {name=p4 lab=vbpcas}
C {opin.sym} -200 -150 0 0 {name=p6 lab=vbnc}
C {opin.sym} -200 -120 0 0 {name=p7 lab=vbn}
C {opin.sym} -200 -90 0 0 {name=p8 lab=ready}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=vcmi}
C {opin.sym} -200 -30 0 0 {name=p10 lab=vgb}
C {ipin.sym} -200 0 0 0 {name=p11 lab=lp}
C {ipin.sym} -200 30 0 0 {name=p12 lab=pd}
T {Beta multiplier, PMOS side} 40 40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=M1 L=0.35 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 150 0 0 {name=l2 lab=loop_gate}
C {lab_pin.sym} 120 180 0 1 {name=l3 lab=ref_drain}
C {lab_pin.sym} 120 150 0 1 {name=l4 lab=vdd}
T {1/20 of the input pair} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 150 0 0 {name=M2 L=0.35 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 120 0 1 {name=l5 lab=ref_drain}
C {lab_pin.sym} 410 150 0 0 {name=l6 lab=loop_cascode}
C {lab_pin.sym} 450 180 0 1 {name=l7 lab=loop_gate}
C {lab_pin.sym} 450 150 0 1 {name=l8 lab=vdd}
T {matches M1} 370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 150 0 0 {name=R1 W=1.41 L=185 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 120 0 1 {name=l9 lab=loop_gate}
C {lab_pin.sym} 760 180 0 1 {name=l10 lab=loop_cascode}
C {lab_pin.sym} 740 150 0 0 {name=l11 lab=vss}
T {M1 Vsd = Vdsat + 0.1 V} 700 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1090 150 0 0 {name=M3 L=0.35 W=64 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 120 0 1 {name=l12 lab=partner_source}
C {lab_pin.sym} 1070 150 0 0 {name=l13 lab=loop_gate}
C {lab_pin.sym} 1110 180 0 1 {name=l14 lab=partner_drain}
C {lab_pin.sym} 1110 150 0 1 {name=l15 lab=partner_source}
T {K = 4, body at source} 1030 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 150 0 0 {name=M4 L=0.35 W=64 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 120 0 1 {name=l16 lab=partner_drain}
C {lab_pin.sym} 1400 150 0 0 {name=l17 lab=loop_cascode}
C {lab_pin.sym} 1440 180 0 1 {name=l18 lab=vbnc}
C {lab_pin.sym} 1440 150 0 1 {name=l19 lab=partner_source}
T {matches M3} 1360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 150 0 0 {name=R2 W=1.41 L=136.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 120 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1750 180 0 1 {name=l21 lab=partner_source}
C {lab_pin.sym} 1730 150 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1870 150 0 0 {name=R5 W=1.41 L=136.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1870 120 0 1 {name=l1053 lab=vdd}
C {lab_pin.sym} 1870 180 0 1 {name=l1054 lab=partner_source}
C {lab_pin.sym} 1850 150 0 0 {name=l1055 lab=vss}
T {R_B, 5.25 uA at tt} 1690 210 0 0 0.2 0.2 {}
T {two units in parallel, each 2L plus one head} 1690 230 0 0 0.2 0.2 {}
T {Beta multiplier, NMOS side (vbn, vbnc)} 40 360 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 100 470 0 0 {name=R3 W=1.41 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 440 0 1 {name=l23 lab=vbnc}
C {lab_pin.sym} 100 500 0 1 {name=l24 lab=vbn}
C {lab_pin.sym} 80 470 0 0 {name=l25 lab=vss}
T {sink Vds = Vdsat + 70 mV} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 470 0 0 {name=M5 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 440 0 1 {name=l26 lab=vbn}
C {lab_pin.sym} 410 470 0 0 {name=l27 lab=vbnc}
C {lab_pin.sym} 450 500 0 1 {name=l28 lab=sink_diode}
C {lab_pin.sym} 450 470 0 1 {name=l29 lab=vss}
T {unit NMOS cascode} 370 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 470 0 0 {name=M6 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 440 0 1 {name=l30 lab=sink_diode}
C {lab_pin.sym} 740 470 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 780 500 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 780 470 0 1 {name=l33 lab=vss}
T {unit NMOS sink} 700 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 470 0 0 {name=M7 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 440 0 1 {name=l34 lab=loop_cascode}
C {lab_pin.sym} 1070 470 0 0 {name=l35 lab=vbnc}
C {lab_pin.sym} 1110 500 0 1 {name=l36 lab=sink_loop}
C {lab_pin.sym} 1110 470 0 1 {name=l37 lab=vss}
T {unit NMOS cascode} 1030 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 470 0 0 {name=M8 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 440 0 1 {name=l38 lab=sink_loop}
C {lab_pin.sym} 1400 470 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 1440 500 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1440 470 0 1 {name=l41 lab=vss}
T {unit NMOS sink} 1360 530 0 0 0.2 0.2 {}
T {PMOS lines (vbp, vbpcas)} 40 680 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 790 0 0 {name=M9 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 760 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 80 790 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 120 820 0 1 {name=l44 lab=source_diode}
C {lab_pin.sym} 120 790 0 1 {name=l45 lab=vdd}
T {unit PMOS source} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 790 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 760 0 1 {name=l46 lab=source_diode}
C {lab_pin.sym} 410 790 0 0 {name=l47 lab=vbpcas}
C {lab_pin.sym} 450 820 0 1 {name=l48 lab=vbp}
C {lab_pin.sym} 450 790 0 1 {name=l49 lab=vdd}
T {unit PMOS cascode} 370 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 790 0 0 {name=R4 W=1.41 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 760 0 1 {name=l50 lab=vbp}
C {lab_pin.sym} 760 820 0 1 {name=l51 lab=vbpcas}
C {lab_pin.sym} 740 790 0 0 {name=l52 lab=vss}
T {source Vsd = Vdsat + 0.1 V} 700 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 790 0 0 {name=M12 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 760 0 1 {name=l57 lab=vbpcas}
C {lab_pin.sym} 1400 790 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1440 820 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1440 790 0 1 {name=l60 lab=vss}
T {unit NMOS sink, uncascoded: L 4 um, and ss_hot leaves no room} 1360 850 0 0 0.2 0.2 {}
T {Start-up} 40 1320 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1430 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1400 0 1 {name=l72 lab=kick_supply}
C {lab_pin.sym} 80 1430 0 0 {name=l73 lab=loop_gate}
C {lab_pin.sym} 120 1460 0 1 {name=l74 lab=vbnc}
C {lab_pin.sym} 120 1430 0 1 {name=l75 lab=vss}
T {0.6 V or more below Vt when running} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 430 1430 0 0 {name=M16 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 1400 0 1 {name=l76 lab=kick_supply}
C {lab_pin.sym} 410 1430 0 0 {name=l77 lab=kick_n}
C {lab_pin.sym} 450 1460 0 1 {name=l78 lab=vbnc}
C {lab_pin.sym} 450 1430 0 1 {name=l79 lab=vdd}
T {kick about I_U/2, low Vt for ss} 370 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1430 0 0 {name=M17 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1400 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 740 1430 0 0 {name=l81 lab=kick_n}
C {lab_pin.sym} 780 1460 0 1 {name=l82 lab=idle}
C {lab_pin.sym} 780 1430 0 1 {name=l83 lab=vdd}
T {matches M16} 700 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 1430 0 0 {name=M18 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 1400 0 1 {name=l84 lab=idle}
C {lab_pin.sym} 1070 1430 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1110 1460 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1110 1430 0 1 {name=l87 lab=vss}
T {one unit, beats the kick mirror at ff and 1.9 V} 1030 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 1430 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 1400 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1420 1460 0 1 {name=l89 lab=idle}
T {idle follows a ramp} 1360 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1430 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 1400 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1730 1430 0 0 {name=l91 lab=idle}
C {lab_pin.sym} 1770 1460 0 1 {name=l92 lab=kick_n}
C {lab_pin.sym} 1770 1430 0 1 {name=l93 lab=vdd}
T {minimum inverter} 1690 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1430 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1400 0 1 {name=l94 lab=kick_n}
C {lab_pin.sym} 2060 1430 0 0 {name=l95 lab=idle}
C {lab_pin.sym} 2100 1460 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2100 1430 0 1 {name=l97 lab=vss}
T {minimum inverter} 2020 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2410 1430 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2410 1400 0 1 {name=l98 lab=kick_n}
C {lab_pin.sym} 2410 1460 0 1 {name=l99 lab=vss}
T {kick_n low on a ramp} 2350 1490 0 0 0.2 0.2 {}
T {Ready detector and delay} 40 1640 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1750 0 0 {name=M21 L=0.35 W=32 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1720 0 1 {name=l100 lab=detect_source}
C {lab_pin.sym} 80 1750 0 0 {name=l101 lab=loop_gate}
C {lab_pin.sym} 120 1780 0 1 {name=l102 lab=detect_mid}
C {lab_pin.sym} 120 1750 0 1 {name=l103 lab=detect_source}
T {half of M3} 40 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 1750 0 0 {name=M22 L=0.35 W=32 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 1720 0 1 {name=l104 lab=detect_mid}
C {lab_pin.sym} 410 1750 0 0 {name=l105 lab=loop_cascode}
C {lab_pin.sym} 450 1780 0 1 {name=l106 lab=detect}
C {lab_pin.sym} 450 1750 0 1 {name=l107 lab=detect_source}
T {half of M4} 370 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1750 0 0 {name=R6 W=1.41 L=185 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 1720 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 760 1780 0 1 {name=l109 lab=detect_source}
C {lab_pin.sym} 740 1750 0 0 {name=l110 lab=vss}
T {trips near 0.8 I_U} 700 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 1750 0 0 {name=M23 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 1720 0 1 {name=l111 lab=detect}
C {lab_pin.sym} 1070 1750 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 1110 1780 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1110 1750 0 1 {name=l114 lab=vss}
T {half unit sink} 1030 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1750 0 0 {name=M24 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1720 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1400 1750 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} 1440 1780 0 1 {name=l117 lab=starve}
C {lab_pin.sym} 1440 1750 0 1 {name=l118 lab=vdd}
T {about 50 nA, under the settle band} 1360 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1750 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 1720 0 1 {name=l119 lab=starve}
C {lab_pin.sym} 1730 1750 0 0 {name=l120 lab=detect}
C {lab_pin.sym} 1770 1780 0 1 {name=l121 lab=delay}
C {lab_pin.sym} 1770 1750 0 1 {name=l122 lab=vdd}
T {small switch} 1690 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1750 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1720 0 1 {name=l123 lab=delay}
C {lab_pin.sym} 2060 1750 0 0 {name=l124 lab=detect}
C {lab_pin.sym} 2100 1780 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2100 1750 0 1 {name=l126 lab=vss}
T {fast reset} 2020 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2410 1750 0 0 {name=C3 model=cap_mim_m3_1 W=9.2 L=9.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2410 1720 0 1 {name=l127 lab=delay}
C {lab_pin.sym} 2410 1780 0 1 {name=l128 lab=vss}
T {3 to 6.3 us with M24, after the bias settles} 2350 1810 0 0 0.2 0.2 {}
T {Schmitt trigger and output} 40 1960 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2070 0 0 {name=M27 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2040 0 1 {name=l129 lab=schmitt_vdd}
C {lab_pin.sym} 80 2070 0 0 {name=l130 lab=delay}
C {lab_pin.sym} 120 2100 0 1 {name=l131 lab=trigger_p}
C {lab_pin.sym} 120 2070 0 1 {name=l132 lab=vdd}
T {crowbar held by M35 and M37} 40 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 2070 0 0 {name=M28 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 2040 0 1 {name=l133 lab=trigger_p}
C {lab_pin.sym} 410 2070 0 0 {name=l134 lab=delay}
C {lab_pin.sym} 450 2100 0 1 {name=l135 lab=ready_n}
C {lab_pin.sym} 450 2070 0 1 {name=l136 lab=vdd}
T {long, low crowbar} 370 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2070 0 0 {name=M29 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 2040 0 1 {name=l137 lab=trigger_p}
C {lab_pin.sym} 740 2070 0 0 {name=l138 lab=ready_n}
C {lab_pin.sym} 780 2100 0 1 {name=l139 lab=schmitt_vss}
C {lab_pin.sym} 780 2070 0 1 {name=l140 lab=vdd}
T {hysteresis} 700 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 2070 0 0 {name=M30 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 2040 0 1 {name=l141 lab=ready_n}
C {lab_pin.sym} 1070 2070 0 0 {name=l142 lab=delay}
C {lab_pin.sym} 1110 2100 0 1 {name=l143 lab=trigger_n}
C {lab_pin.sym} 1110 2070 0 1 {name=l144 lab=vss}
T {long, low crowbar} 1030 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2070 0 0 {name=M31 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 2040 0 1 {name=l145 lab=trigger_n}
C {lab_pin.sym} 1400 2070 0 0 {name=l146 lab=delay}
C {lab_pin.sym} 1440 2100 0 1 {name=l147 lab=schmitt_vss}
C {lab_pin.sym} 1440 2070 0 1 {name=l148 lab=vss}
T {crowbar held by M35 and M37} 1360 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2070 0 0 {name=M32 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 2040 0 1 {name=l149 lab=schmitt_vdd}
C {lab_pin.sym} 1730 2070 0 0 {name=l150 lab=ready_n}
C {lab_pin.sym} 1770 2100 0 1 {name=l151 lab=trigger_n}
C {lab_pin.sym} 1770 2070 0 1 {name=l152 lab=vss}
T {hysteresis} 1690 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 2070 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 2040 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2080 2100 0 1 {name=l154 lab=ready_n}
T {ready_n follows a ramp} 2020 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2410 2070 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 2040 0 1 {name=l155 lab=ready_source}
C {lab_pin.sym} 2390 2070 0 0 {name=l156 lab=ready_n}
C {lab_pin.sym} 2430 2100 0 1 {name=l157 lab=ready}
C {lab_pin.sym} 2430 2070 0 1 {name=l158 lab=vdd}
T {starved pull-up, 0.4 us edge} 2350 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 2070 0 0 {name=M34 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 2040 0 1 {name=l159 lab=ready}
C {lab_pin.sym} 2720 2070 0 0 {name=l160 lab=ready_n}
C {lab_pin.sym} 2760 2100 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2760 2070 0 1 {name=l162 lab=vss}
T {holds ready low} 2680 2130 0 0 0.2 0.2 {}
T {Sense-node bias gate (vgb)} 40 2350 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2460 0 0 {name=MBI1 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2430 0 1 {name=l1001 lab=vdd}
C {lab_pin.sym} 80 2460 0 0 {name=l1002 lab=vbp}
C {lab_pin.sym} 120 2490 0 1 {name=l1003 lab=bi1}
C {lab_pin.sym} 120 2460 0 1 {name=l1004 lab=vdd}
T {stack of 12 sets a few nA} 40 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 2460 0 0 {name=MBI2 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 2430 0 1 {name=l1005 lab=bi1}
C {lab_pin.sym} 410 2460 0 0 {name=l1006 lab=vbp}
C {lab_pin.sym} 450 2490 0 1 {name=l1007 lab=bi2}
C {lab_pin.sym} 450 2460 0 1 {name=l1008 lab=vdd}
T {stack} 370 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2460 0 0 {name=MBI3 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 2430 0 1 {name=l1009 lab=bi2}
C {lab_pin.sym} 740 2460 0 0 {name=l1010 lab=vbp}
C {lab_pin.sym} 780 2490 0 1 {name=l1011 lab=bi3}
C {lab_pin.sym} 780 2460 0 1 {name=l1012 lab=vdd}
T {stack} 700 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1090 2460 0 0 {name=MBI4 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 2430 0 1 {name=l1013 lab=bi3}
C {lab_pin.sym} 1070 2460 0 0 {name=l1014 lab=vbp}
C {lab_pin.sym} 1110 2490 0 1 {name=l1015 lab=bi4}
C {lab_pin.sym} 1110 2460 0 1 {name=l1016 lab=vdd}
T {stack} 1030 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2460 0 0 {name=MBI5 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 2430 0 1 {name=l1017 lab=bi4}
C {lab_pin.sym} 1400 2460 0 0 {name=l1018 lab=vbp}
C {lab_pin.sym} 1440 2490 0 1 {name=l1019 lab=bi5}
C {lab_pin.sym} 1440 2460 0 1 {name=l1020 lab=vdd}
T {stack} 1360 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 2460 0 0 {name=MBI6 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 2430 0 1 {name=l1021 lab=bi5}
C {lab_pin.sym} 1730 2460 0 0 {name=l1022 lab=vbp}
C {lab_pin.sym} 1770 2490 0 1 {name=l1023 lab=bi6}
C {lab_pin.sym} 1770 2460 0 1 {name=l1024 lab=vdd}
T {stack} 1690 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2760 0 0 {name=MBI7 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2730 0 1 {name=l1025 lab=bi6}
C {lab_pin.sym} 80 2760 0 0 {name=l1026 lab=vbp}
C {lab_pin.sym} 120 2790 0 1 {name=l1027 lab=bi7}
C {lab_pin.sym} 120 2760 0 1 {name=l1028 lab=vdd}
T {stack} 40 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 2760 0 0 {name=MBI8 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 2730 0 1 {name=l1029 lab=bi7}
C {lab_pin.sym} 410 2760 0 0 {name=l1030 lab=vbp}
C {lab_pin.sym} 450 2790 0 1 {name=l1031 lab=bi8}
C {lab_pin.sym} 450 2760 0 1 {name=l1032 lab=vdd}
T {stack} 370 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2760 0 0 {name=MBI9 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 2730 0 1 {name=l1033 lab=bi8}
C {lab_pin.sym} 740 2760 0 0 {name=l1034 lab=vbp}
C {lab_pin.sym} 780 2790 0 1 {name=l1035 lab=bi9}
C {lab_pin.sym} 780 2760 0 1 {name=l1036 lab=vdd}
T {stack} 700 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1090 2760 0 0 {name=MBI10 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 2730 0 1 {name=l1037 lab=bi9}
C {lab_pin.sym} 1070 2760 0 0 {name=l1038 lab=vbp}
C {lab_pin.sym} 1110 2790 0 1 {name=l1039 lab=bi10}
C {lab_pin.sym} 1110 2760 0 1 {name=l1040 lab=vdd}
T {stack} 1030 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2760 0 0 {name=MBI11 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 2730 0 1 {name=l1041 lab=bi10}
C {lab_pin.sym} 1400 2760 0 0 {name=l1042 lab=vbp}
C {lab_pin.sym} 1440 2790 0 1 {name=l1043 lab=bi11}
C {lab_pin.sym} 1440 2760 0 1 {name=l1044 lab=vdd}
T {stack} 1360 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 2760 0 0 {name=MBI12 L=16 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 2730 0 1 {name=l1045 lab=bi11}
C {lab_pin.sym} 1730 2760 0 0 {name=l1046 lab=vbp}
C {lab_pin.sym} 1770 2790 0 1 {name=l1047 lab=vgb}
C {lab_pin.sym} 1770 2760 0 1 {name=l1048 lab=vdd}
T {stack} 1690 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3060 0 0 {name=MBR L=16 W=63 nf=150 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 3030 0 1 {name=l1049 lab=vgb}
C {lab_pin.sym} 80 3060 0 0 {name=l1050 lab=vgb}
C {lab_pin.sym} 120 3090 0 1 {name=l1051 lab=vcmi}
C {lab_pin.sym} 120 3060 0 1 {name=l1052 lab=vss}
T {150 units of the amp_core bias device, weak inversion} 40 3120 0 0 0.2 0.2 {}
T {Trigger and output supplies} 40 3200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3310 0 0 {name=M35 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 3280 0 1 {name=l2000 lab=vdd}
C {lab_pin.sym} 80 3310 0 0 {name=l2001 lab=vbp}
C {lab_pin.sym} 120 3340 0 1 {name=l2002 lab=schmitt_vdd}
C {lab_pin.sym} 120 3310 0 1 {name=l2003 lab=vdd}
T {starves the trigger, about 60 nA} 40 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 3310 0 0 {name=M36 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 3280 0 1 {name=l2004 lab=vdd}
C {lab_pin.sym} 410 3310 0 0 {name=l2005 lab=vbp}
C {lab_pin.sym} 450 3340 0 1 {name=l2006 lab=ready_source}
C {lab_pin.sym} 450 3310 0 1 {name=l2007 lab=vdd}
T {starves the ready pull-up, about 50 nA} 370 3370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 3310 0 0 {name=M37 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 3280 0 1 {name=l2008 lab=schmitt_vss}
C {lab_pin.sym} 740 3310 0 0 {name=l2009 lab=vbn}
C {lab_pin.sym} 780 3340 0 1 {name=l2010 lab=vss}
C {lab_pin.sym} 780 3310 0 1 {name=l2011 lab=vss}
T {starves the trigger, about 60 nA} 700 3370 0 0 0.2 0.2 {}
T {Mode inputs} 40 3500 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 3610 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 3580 0 1 {name=l3009 lab=vdd}
C {lab_pin.sym} 740 3610 0 0 {name=l3010 lab=pd}
C {lab_pin.sym} 780 3640 0 1 {name=l3011 lab=pd_n}
C {lab_pin.sym} 780 3610 0 1 {name=l3012 lab=vdd}
T {pd_n for the PMOS clamps} 700 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 3610 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 3580 0 1 {name=l3013 lab=pd_n}
C {lab_pin.sym} 1070 3610 0 0 {name=l3014 lab=pd}
C {lab_pin.sym} 1110 3640 0 1 {name=l3015 lab=vss}
C {lab_pin.sym} 1110 3610 0 1 {name=l3016 lab=vss}
T {inverter} 1030 3670 0 0 0.2 0.2 {}
T {Power-down} 40 5760 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 5870 0 0 {name=M49 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 5840 0 1 {name=l3145 lab=vdd}
C {lab_pin.sym} 80 5870 0 0 {name=l3146 lab=pd}
C {lab_pin.sym} 120 5900 0 1 {name=l3147 lab=kick_supply}
C {lab_pin.sym} 120 5870 0 1 {name=l3148 lab=vdd}
T {cuts the kick in power-down, long against leakage} 40 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 5870 0 0 {name=M50 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 5840 0 1 {name=l3149 lab=vdd}
C {lab_pin.sym} 410 5870 0 0 {name=l3150 lab=pd_n}
C {lab_pin.sym} 450 5900 0 1 {name=l3151 lab=loop_gate}
C {lab_pin.sym} 450 5870 0 1 {name=l3152 lab=vdd}
T {beta loop off} 370 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 5870 0 0 {name=M51 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 5840 0 1 {name=l3153 lab=vbnc}
C {lab_pin.sym} 740 5870 0 0 {name=l3154 lab=pd}
C {lab_pin.sym} 780 5900 0 1 {name=l3155 lab=vss}
C {lab_pin.sym} 780 5870 0 1 {name=l3156 lab=vss}
T {holds vbnc at vss} 700 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 5870 0 0 {name=M52 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 5840 0 1 {name=l3157 lab=vbn}
C {lab_pin.sym} 1070 5870 0 0 {name=l3158 lab=pd}
C {lab_pin.sym} 1110 5900 0 1 {name=l3159 lab=vss}
C {lab_pin.sym} 1110 5870 0 1 {name=l3160 lab=vss}
T {holds vbn at vss} 1030 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 5870 0 0 {name=M53 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 5840 0 1 {name=l3161 lab=vdd}
C {lab_pin.sym} 1400 5870 0 0 {name=l3162 lab=pd_n}
C {lab_pin.sym} 1440 5900 0 1 {name=l3163 lab=vbp}
C {lab_pin.sym} 1440 5870 0 1 {name=l3164 lab=vdd}
T {holds vbp at vdd} 1360 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 5870 0 0 {name=M54 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 5840 0 1 {name=l3165 lab=vdd}
C {lab_pin.sym} 1730 5870 0 0 {name=l3166 lab=pd_n}
C {lab_pin.sym} 1770 5900 0 1 {name=l3167 lab=vbpcas}
C {lab_pin.sym} 1770 5870 0 1 {name=l3168 lab=vdd}
T {holds vbpcas at vdd} 1690 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 5870 0 0 {name=M55 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 5840 0 1 {name=l3169 lab=vgb}
C {lab_pin.sym} 2060 5870 0 0 {name=l3170 lab=pd}
C {lab_pin.sym} 2100 5900 0 1 {name=l3171 lab=vss}
C {lab_pin.sym} 2100 5870 0 1 {name=l3172 lab=vss}
T {long, against leakage onto vgb} 2020 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2410 5870 0 0 {name=M56 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 5840 0 1 {name=l3173 lab=vdd}
C {lab_pin.sym} 2390 5870 0 0 {name=l3174 lab=pd_n}
C {lab_pin.sym} 2430 5900 0 1 {name=l3175 lab=idle}
C {lab_pin.sym} 2430 5870 0 1 {name=l3176 lab=vdd}
T {arms the kick for the wake-up} 2350 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 5870 0 0 {name=M57 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 5840 0 1 {name=l3177 lab=vdd}
C {lab_pin.sym} 2720 5870 0 0 {name=l3178 lab=pd_n}
C {lab_pin.sym} 2760 5900 0 1 {name=l3179 lab=detect}
C {lab_pin.sym} 2760 5870 0 1 {name=l3180 lab=vdd}
T {resets the delay} 2680 5930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 6170 0 0 {name=M58 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 6140 0 1 {name=l3181 lab=vdd}
C {lab_pin.sym} 80 6170 0 0 {name=l3182 lab=pd_n}
C {lab_pin.sym} 120 6200 0 1 {name=l3183 lab=ready_n}
C {lab_pin.sym} 120 6170 0 1 {name=l3184 lab=vdd}
T {holds ready low} 40 6230 0 0 0.2 0.2 {}
