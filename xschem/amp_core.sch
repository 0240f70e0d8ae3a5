v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_core: telescopic cascode with resistive CMFB load} -220 -420 0 0 0.6 0.6 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -250 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=vcmi}
C {ipin.sym} -200 -190 0 0 {name=p6 lab=rst}
C {opin.sym} -200 -160 0 0 {name=p7 lab=outp}
C {opin.sym} -200 -130 0 0 {name=p8 lab=outn}
C {iopin.sym} -200 -100 0 0 {name=p9 lab=cms}
C {iopin.sym} -200 -70 0 0 {name=p10 lab=cmi}
C {ipin.sym} -200 -40 0 0 {name=p11 lab=vbp}
C {ipin.sym} -200 -10 0 0 {name=p12 lab=vbpcas}
C {ipin.sym} -200 20 0 0 {name=p13 lab=vbnc}
C {ipin.sym} -200 50 0 0 {name=p14 lab=vbn}
C {ipin.sym} -200 80 0 0 {name=p15 lab=vgb}
C {ipin.sym} -200 110 0 0 {name=p16 lab=ready}
C {ipin.sym} -200 140 0 0 {name=p17 lab=lp}
T {Tail and input pair} 40 40 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=MT1 L=1 W=320 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 150 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 180 0 1 {name=l3 lab=tc}
C {lab_pin.sym} 120 150 0 1 {name=l4 lab=vdd}
T {tail, 40 units of the bias PMOS} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 150 0 0 {name=MT2 L=0.5 W=320 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 120 0 1 {name=l5 lab=tc}
C {lab_pin.sym} 410 150 0 0 {name=l6 lab=vbpcas}
C {lab_pin.sym} 450 180 0 1 {name=l7 lab=ts}
C {lab_pin.sym} 450 150 0 1 {name=l8 lab=vdd}
T {tail cascode, wide-swing} 370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 150 0 0 {name=MP1 L=0.35 W=224 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 120 0 1 {name=l9 lab=ts}
C {lab_pin.sym} 740 150 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 780 180 0 1 {name=l11 lab=dp1}
C {lab_pin.sym} 780 150 0 1 {name=l12 lab=ts}
T {Cgs+Cgd+Cgb near 500 fF, body at source} 700 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1090 150 0 0 {name=MP2 L=0.35 W=224 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 120 0 1 {name=l13 lab=ts}
C {lab_pin.sym} 1070 150 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1110 180 0 1 {name=l15 lab=dp2}
C {lab_pin.sym} 1110 150 0 1 {name=l16 lab=ts}
T {matched to MP1} 1030 210 0 0 0.2 0.2 {}
T {Cascodes and sinks} 40 360 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 470 0 0 {name=MC1 L=0.35 W=240 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 440 0 1 {name=l17 lab=dp1}
C {lab_pin.sym} 80 470 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 120 500 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 120 470 0 1 {name=l20 lab=dp1}
T {LVT keeps the pair drain low} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 430 470 0 0 {name=MC2 L=0.35 W=240 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 440 0 1 {name=l21 lab=dp2}
C {lab_pin.sym} 410 470 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 450 500 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 450 470 0 1 {name=l24 lab=dp2}
T {matched to MC1} 370 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 470 0 0 {name=MN1 L=1 W=160 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 440 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 740 470 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 780 500 0 1 {name=l27 lab=sn1}
C {lab_pin.sym} 780 470 0 1 {name=l28 lab=vss}
T {20 units, Vdsat near 0.1 V} 700 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 470 0 0 {name=MN2 L=1 W=160 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 440 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 1070 470 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 1110 500 0 1 {name=l31 lab=sn2}
C {lab_pin.sym} 1110 470 0 1 {name=l32 lab=vss}
T {matched to MN1} 1030 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 470 0 0 {name=MS1 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 440 0 1 {name=l33 lab=sn1}
C {lab_pin.sym} 1400 470 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1440 500 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1440 470 0 1 {name=l36 lab=vss}
T {sink, L 4 um for flicker} 1360 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 470 0 0 {name=MS2 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 440 0 1 {name=l37 lab=sn2}
C {lab_pin.sym} 1730 470 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1770 500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1770 470 0 1 {name=l40 lab=vss}
T {matched to MS1} 1690 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 470 0 0 {name=MSS1 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 440 0 1 {name=l41 lab=sn1}
C {lab_pin.sym} 2060 470 0 0 {name=l42 lab=vcmfs}
C {lab_pin.sym} 2100 500 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2100 470 0 1 {name=l44 lab=vss}
T {slow CMFB sink} 2020 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2410 470 0 0 {name=MSS2 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 440 0 1 {name=l45 lab=sn2}
C {lab_pin.sym} 2390 470 0 0 {name=l46 lab=vcmfs}
C {lab_pin.sym} 2430 500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2430 470 0 1 {name=l48 lab=vss}
T {matched to MSS1} 2350 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 470 0 0 {name=MF1 L=4 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 440 0 1 {name=l49 lab=sn1}
C {lab_pin.sym} 2720 470 0 0 {name=l50 lab=vcmfb}
C {lab_pin.sym} 2760 500 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2760 470 0 1 {name=l52 lab=vss}
T {fast CMFB sink, a fifth of the current} 2680 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3070 470 0 0 {name=MF2 L=4 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3090 440 0 1 {name=l53 lab=sn2}
C {lab_pin.sym} 3050 470 0 0 {name=l54 lab=vcmfb}
C {lab_pin.sym} 3090 500 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 3090 470 0 1 {name=l56 lab=vss}
T {matched to MF1} 3010 530 0 0 0.2 0.2 {}
T {Loads and CMFB sense} 40 680 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 100 790 0 0 {name=RF W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 820 0 1 {name=l57 lab=vcmfs}
C {lab_pin.sym} 100 760 0 1 {name=l58 lab=vcmfb}
C {lab_pin.sym} 80 790 0 0 {name=l59 lab=vss}
T {slow CMFB path, pole near 200 kHz on the sink gates} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 430 790 0 0 {name=RL1 W=1.41 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 430 820 0 1 {name=l60 lab=rl1_tap}
C {lab_pin.sym} 430 760 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 410 790 0 0 {name=l62 lab=vss}
T {R_L 14.1 kohm, width of R_B for gain tracking} 370 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 790 0 0 {name=RL2 W=1.41 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 820 0 1 {name=l63 lab=rl2_tap}
C {lab_pin.sym} 760 760 0 1 {name=l64 lab=outn}
C {lab_pin.sym} 740 790 0 0 {name=l65 lab=vss}
T {matched to RL1} 700 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1090 790 0 0 {name=RL1L W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1090 820 0 1 {name=l210 lab=cms}
C {lab_pin.sym} 1090 760 0 1 {name=l211 lab=rl1_tap}
C {lab_pin.sym} 1070 790 0 0 {name=l212 lab=vss}
T {low-power unit, 1.18x R_L, centres the extracted low-power gain} 1030 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 790 0 0 {name=RL2L W=1.41 L=71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 820 0 1 {name=l213 lab=cms}
C {lab_pin.sym} 1420 760 0 1 {name=l214 lab=rl2_tap}
C {lab_pin.sym} 1400 790 0 0 {name=l215 lab=vss}
T {matched to RL1L} 1360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 790 0 0 {name=MSL1 L=0.15 W=18 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 760 0 1 {name=l216 lab=rl1_tap}
C {lab_pin.sym} 1730 790 0 0 {name=l217 lab=lp_n}
C {lab_pin.sym} 1770 820 0 1 {name=l218 lab=cms}
C {lab_pin.sym} 1770 790 0 1 {name=l219 lab=vss}
T {0.9% of RL1L closed at ss_hot, at cms so its junctions sit off the outputs} 1690 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 790 0 0 {name=MSL2 L=0.15 W=18 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 760 0 1 {name=l220 lab=rl2_tap}
C {lab_pin.sym} 2060 790 0 0 {name=l221 lab=lp_n}
C {lab_pin.sym} 2100 820 0 1 {name=l222 lab=cms}
C {lab_pin.sym} 2100 790 0 1 {name=l223 lab=vss}
T {matched to MSL1} 2020 850 0 0 0.2 0.2 {}
T {CMFB error amplifier} 40 1000 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1110 0 0 {name=ME1 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1080 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 80 1110 0 0 {name=l67 lab=vbp}
C {lab_pin.sym} 120 1140 0 1 {name=l68 lab=eta}
C {lab_pin.sym} 120 1110 0 1 {name=l69 lab=vdd}
T {CMFB tail, 2 units, uncascoded for ss_cold} 40 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1110 0 0 {name=ME7 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1080 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 740 1110 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 780 1140 0 1 {name=l76 lab=etb}
C {lab_pin.sym} 780 1110 0 1 {name=l77 lab=vdd}
T {matched to ME1} 700 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 1110 0 0 {name=RDEG W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 1140 0 1 {name=l82 lab=etb}
C {lab_pin.sym} 1420 1080 0 1 {name=l83 lab=eta}
C {lab_pin.sym} 1400 1110 0 0 {name=l84 lab=vss}
T {degeneration, 40 um with RDEGL, fast loop near 4 MHz} 1360 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 1110 0 0 {name=ME3 L=1 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 1080 0 1 {name=l85 lab=eta}
C {lab_pin.sym} 1730 1110 0 0 {name=l86 lab=cmi}
C {lab_pin.sym} 1770 1140 0 1 {name=l87 lab=ed1}
C {lab_pin.sym} 1770 1110 0 1 {name=l88 lab=vdd}
T {LVT for ss_cold, body at vdd for ff_hot,
8x area: offset reaches output CM} 1690 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1110 0 0 {name=ME4 L=1 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1080 0 1 {name=l89 lab=etb}
C {lab_pin.sym} 2060 1110 0 0 {name=l90 lab=vocm}
C {lab_pin.sym} 2100 1140 0 1 {name=l91 lab=vcmfb}
C {lab_pin.sym} 2100 1110 0 1 {name=l92 lab=vdd}
T {matched to ME3} 2020 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2410 1110 0 0 {name=ME5 L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 1080 0 1 {name=l93 lab=ed1}
C {lab_pin.sym} 2390 1110 0 0 {name=l94 lab=ed1}
C {lab_pin.sym} 2430 1140 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2430 1110 0 1 {name=l96 lab=vss}
T {dummy load, matches ME6} 2350 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1110 0 0 {name=ME6 L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 1080 0 1 {name=l97 lab=vcmfb}
C {lab_pin.sym} 2720 1110 0 0 {name=l98 lab=vcmfb}
C {lab_pin.sym} 2760 1140 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2760 1110 0 1 {name=l100 lab=vss}
T {drives the sinks, 1:2 and 1:8} 2680 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3070 1110 0 0 {name=RDEGL W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3070 1140 0 1 {name=l224 lab=etb}
C {lab_pin.sym} 3070 1080 0 1 {name=l225 lab=deg_tap}
C {lab_pin.sym} 3050 1110 0 0 {name=l226 lab=vss}
T {branch opened by lp, doubling the degeneration} 3010 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1110 0 0 {name=MSDEG L=0.35 W=28 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 1080 0 1 {name=l227 lab=eta}
C {lab_pin.sym} 3380 1110 0 0 {name=l228 lab=lp}
C {lab_pin.sym} 3420 1140 0 1 {name=l229 lab=deg_tap}
C {lab_pin.sym} 3420 1110 0 1 {name=l230 lab=vdd}
T {0.96% of RDEGL closed at ss_hot} 3340 1170 0 0 0.2 0.2 {}
T {Output common-mode reference} 40 1320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1430 0 0 {name=MO1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1400 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 80 1430 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 120 1460 0 1 {name=l103 lab=oc}
C {lab_pin.sym} 120 1430 0 1 {name=l104 lab=vdd}
T {one unit for the CM reference} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 1430 0 0 {name=MO2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 1400 0 1 {name=l105 lab=oc}
C {lab_pin.sym} 410 1430 0 0 {name=l106 lab=vbpcas}
C {lab_pin.sym} 450 1460 0 1 {name=l107 lab=vhi}
C {lab_pin.sym} 450 1430 0 1 {name=l108 lab=vdd}
T {unit cascode} 370 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1430 0 0 {name=MOH L=0.35 W=12.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1400 0 1 {name=l109 lab=vhi}
C {lab_pin.sym} 740 1430 0 0 {name=l110 lab=vbpc}
C {lab_pin.sym} 780 1460 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 780 1430 0 1 {name=l112 lab=vhi}
T {replica cascode, its source sits at the pair drain} 700 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 1430 0 0 {name=MOL L=1 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 1400 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1070 1430 0 0 {name=l114 lab=vbnc}
C {lab_pin.sym} 1110 1460 0 1 {name=l115 lab=vlo}
C {lab_pin.sym} 1110 1430 0 1 {name=l116 lab=vss}
T {replica cascode, its source sits at the sink drain} 1030 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1430 0 0 {name=MOS L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 1400 0 1 {name=l117 lab=vlo}
C {lab_pin.sym} 1400 1430 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 1440 1460 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1440 1430 0 1 {name=l120 lab=vss}
T {unit sink} 1360 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1750 1430 0 0 {name=RO1 W=0.35 L=236 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1750 1460 0 1 {name=l121 lab=vocm}
C {lab_pin.sym} 1750 1400 0 1 {name=l122 lab=ro1_tap}
C {lab_pin.sym} 1730 1430 0 0 {name=l123 lab=vss}
T {CM reference 53% up the window} 1690 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 1430 0 0 {name=RO2 W=0.35 L=264 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1460 0 1 {name=l124 lab=ro2_tap}
C {lab_pin.sym} 2080 1400 0 1 {name=l125 lab=vocm}
C {lab_pin.sym} 2060 1430 0 0 {name=l126 lab=vss}
T {longer, lifts vocm off the NMOS cascodes} 2020 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2410 1430 0 0 {name=RO1L W=0.35 L=236 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2410 1460 0 1 {name=l231 lab=ro1_tap}
C {lab_pin.sym} 2410 1400 0 1 {name=l232 lab=vhi}
C {lab_pin.sym} 2390 1430 0 0 {name=l233 lab=vss}
T {low-power unit, equal to RO1 to keep the ratio} 2350 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2740 1430 0 0 {name=RO2L W=0.35 L=264 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2740 1460 0 1 {name=l234 lab=vlo}
C {lab_pin.sym} 2740 1400 0 1 {name=l235 lab=ro2_tap}
C {lab_pin.sym} 2720 1430 0 0 {name=l236 lab=vss}
T {low-power unit, equal to RO2} 2680 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3070 1430 0 0 {name=MSO1 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3090 1400 0 1 {name=l237 lab=vhi}
C {lab_pin.sym} 3050 1430 0 0 {name=l238 lab=lp}
C {lab_pin.sym} 3090 1460 0 1 {name=l239 lab=ro1_tap}
C {lab_pin.sym} 3090 1430 0 1 {name=l240 lab=vdd}
T {with MSO1N under 1% of RO1L closed} 3010 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1430 0 0 {name=MSO1N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 1400 0 1 {name=l241 lab=ro1_tap}
C {lab_pin.sym} 3380 1430 0 0 {name=l242 lab=lp_n}
C {lab_pin.sym} 3420 1460 0 1 {name=l243 lab=vhi}
C {lab_pin.sym} 3420 1430 0 1 {name=l244 lab=vss}
T {NMOS half of the vhi gate} 3340 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3730 1430 0 0 {name=MSO2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3750 1400 0 1 {name=l245 lab=vlo}
C {lab_pin.sym} 3710 1430 0 0 {name=l246 lab=lp_n}
C {lab_pin.sym} 3750 1460 0 1 {name=l247 lab=ro2_tap}
C {lab_pin.sym} 3750 1430 0 1 {name=l248 lab=vss}
T {under 1% of RO2L closed, vlo sits low} 3670 1490 0 0 0.2 0.2 {}
T {Pair drain bias replica (vbpc)} 40 1640 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1750 0 0 {name=MRT1 L=1 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1720 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 80 1750 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 120 1780 0 1 {name=l129 lab=rtc}
C {lab_pin.sym} 120 1750 0 1 {name=l130 lab=vdd}
T {replica tail, 2 units} 40 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 1750 0 0 {name=MRT2 L=0.5 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 1720 0 1 {name=l131 lab=rtc}
C {lab_pin.sym} 410 1750 0 0 {name=l132 lab=vbpcas}
C {lab_pin.sym} 450 1780 0 1 {name=l133 lab=tsr}
C {lab_pin.sym} 450 1750 0 1 {name=l134 lab=vdd}
T {replica tail cascode} 370 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1750 0 0 {name=MRP L=0.35 W=14.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 1720 0 1 {name=l135 lab=tsr}
C {lab_pin.sym} 740 1750 0 0 {name=l136 lab=vcmr}
C {lab_pin.sym} 780 1780 0 1 {name=l137 lab=dpr}
C {lab_pin.sym} 780 1750 0 1 {name=l138 lab=tsr}
T {one pair finger at the pair density} 700 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1090 1750 0 0 {name=MRC L=0.35 W=12.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 1720 0 1 {name=l139 lab=dpr}
C {lab_pin.sym} 1070 1750 0 0 {name=l140 lab=vbpc}
C {lab_pin.sym} 1110 1780 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1110 1750 0 1 {name=l142 lab=dpr}
T {replica cascode at its density} 1030 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 1750 0 0 {name=RSD W=1.41 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 1780 0 1 {name=l143 lab=xls}
C {lab_pin.sym} 1420 1720 0 1 {name=l144 lab=rsd_tap}
C {lab_pin.sym} 1400 1750 0 0 {name=l145 lab=vss}
T {pair Vsd about 0.2 V, tracks its Vdsat} 1360 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 1750 0 0 {name=MLS L=0.35 W=12.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 1720 0 1 {name=l146 lab=xls}
C {lab_pin.sym} 1730 1750 0 0 {name=l147 lab=vbpc}
C {lab_pin.sym} 1770 1780 0 1 {name=l148 lab=vbpc}
C {lab_pin.sym} 1770 1750 0 1 {name=l149 lab=xls}
T {cascode Vsg at its density} 1690 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1750 0 0 {name=MLN L=1 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1720 0 1 {name=l150 lab=vbpc}
C {lab_pin.sym} 2060 1750 0 0 {name=l151 lab=vbnc}
C {lab_pin.sym} 2100 1780 0 1 {name=l152 lab=lsn}
C {lab_pin.sym} 2100 1750 0 1 {name=l153 lab=vss}
T {unit cascode} 2020 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2410 1750 0 0 {name=MLS2 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 1720 0 1 {name=l154 lab=lsn}
C {lab_pin.sym} 2390 1750 0 0 {name=l155 lab=vbn}
C {lab_pin.sym} 2430 1780 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 2430 1750 0 1 {name=l157 lab=vss}
T {unit sink} 2350 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2740 1750 0 0 {name=RSDL W=1.41 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2740 1780 0 1 {name=l249 lab=rsd_tap}
C {lab_pin.sym} 2740 1720 0 1 {name=l250 lab=tsr}
C {lab_pin.sym} 2720 1750 0 0 {name=l251 lab=vss}
T {low-power unit, equal to RSD} 2680 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3070 1750 0 0 {name=MSSD L=0.35 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3090 1720 0 1 {name=l252 lab=tsr}
C {lab_pin.sym} 3050 1750 0 0 {name=l253 lab=lp}
C {lab_pin.sym} 3090 1780 0 1 {name=l254 lab=rsd_tap}
C {lab_pin.sym} 3090 1750 0 1 {name=l255 lab=vdd}
T {0.83% of RSDL closed at ss_hot} 3010 1810 0 0 0.2 0.2 {}
T {Sense-node bias devices, gate from the bias cell} 40 1960 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2070 0 0 {name=MBK L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2040 0 1 {name=l158 lab=vgb}
C {lab_pin.sym} 80 2070 0 0 {name=l159 lab=hold}
C {lab_pin.sym} 120 2100 0 1 {name=l160 lab=vocm}
C {lab_pin.sym} 120 2070 0 1 {name=l161 lab=vss}
T {precharge from vocm, 36 to 101 mV above vgb} 40 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 2070 0 0 {name=MBP L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 2040 0 1 {name=l162 lab=inp}
C {lab_pin.sym} 410 2070 0 0 {name=l163 lab=vgb}
C {lab_pin.sym} 450 2100 0 1 {name=l164 lab=vcmi}
C {lab_pin.sym} 450 2070 0 1 {name=l165 lab=vss}
T {1.3 Gohm at ss_cold, 0.55 at ff_hot} 370 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 2070 0 0 {name=MBN L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 2040 0 1 {name=l166 lab=inn}
C {lab_pin.sym} 740 2070 0 0 {name=l167 lab=vgb}
C {lab_pin.sym} 780 2100 0 1 {name=l168 lab=vcmi}
C {lab_pin.sym} 780 2070 0 1 {name=l169 lab=vss}
T {1.3 Gohm at ss_cold, 0.55 at ff_hot} 700 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1090 2070 0 0 {name=MBC L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 2040 0 1 {name=l170 lab=vcmr}
C {lab_pin.sym} 1070 2070 0 0 {name=l171 lab=vgb}
C {lab_pin.sym} 1110 2100 0 1 {name=l172 lab=vcmi}
C {lab_pin.sym} 1110 2070 0 1 {name=l173 lab=vss}
T {same network on the replica node} 1030 2130 0 0 0.2 0.2 {}
T {Reset, held by rst or until ready} 40 2280 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2390 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2360 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 80 2390 0 0 {name=l175 lab=rst}
C {lab_pin.sym} 120 2420 0 1 {name=l176 lab=rstb}
C {lab_pin.sym} 120 2390 0 1 {name=l177 lab=vdd}
T {reset inverter} 40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 2390 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 2360 0 1 {name=l178 lab=rstb}
C {lab_pin.sym} 410 2390 0 0 {name=l179 lab=rst}
C {lab_pin.sym} 450 2420 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 450 2390 0 1 {name=l181 lab=vss}
T {reset inverter} 370 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2390 0 0 {name=MA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 2360 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 740 2390 0 0 {name=l183 lab=ready}
C {lab_pin.sym} 780 2420 0 1 {name=l184 lab=hold}
C {lab_pin.sym} 780 2390 0 1 {name=l185 lab=vdd}
T {hold unless ready and rst low} 700 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1090 2390 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1110 2360 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1070 2390 0 0 {name=l187 lab=rstb}
C {lab_pin.sym} 1110 2420 0 1 {name=l188 lab=hold}
C {lab_pin.sym} 1110 2390 0 1 {name=l189 lab=vdd}
T {nand} 1030 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2390 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 2360 0 1 {name=l190 lab=hold}
C {lab_pin.sym} 1400 2390 0 0 {name=l191 lab=ready}
C {lab_pin.sym} 1440 2420 0 1 {name=l192 lab=na}
C {lab_pin.sym} 1440 2390 0 1 {name=l193 lab=vss}
T {nand} 1360 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2390 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 2360 0 1 {name=l194 lab=na}
C {lab_pin.sym} 1730 2390 0 0 {name=l195 lab=rstb}
C {lab_pin.sym} 1770 2420 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 1770 2390 0 1 {name=l197 lab=vss}
T {nand} 1690 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2390 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 2360 0 1 {name=l198 lab=inp}
C {lab_pin.sym} 2060 2390 0 0 {name=l199 lab=hold}
C {lab_pin.sym} 2100 2420 0 1 {name=l200 lab=vcmi}
C {lab_pin.sym} 2100 2390 0 1 {name=l201 lab=vss}
T {sense-node reset, minimum size} 2020 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2410 2390 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2430 2360 0 1 {name=l202 lab=inn}
C {lab_pin.sym} 2390 2390 0 0 {name=l203 lab=hold}
C {lab_pin.sym} 2430 2420 0 1 {name=l204 lab=vcmi}
C {lab_pin.sym} 2430 2390 0 1 {name=l205 lab=vss}
T {matched reset} 2350 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 2390 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 2360 0 1 {name=l206 lab=vcmr}
C {lab_pin.sym} 2720 2390 0 0 {name=l207 lab=hold}
C {lab_pin.sym} 2760 2420 0 1 {name=l208 lab=vcmi}
C {lab_pin.sym} 2760 2390 0 1 {name=l209 lab=vss}
T {same junction on the replica node} 2680 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3070 2390 0 0 {name=MLI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3090 2360 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} 3050 2390 0 0 {name=l257 lab=lp}
C {lab_pin.sym} 3090 2420 0 1 {name=l258 lab=lp_n}
C {lab_pin.sym} 3090 2390 0 1 {name=l259 lab=vdd}
T {lp inverter for the NMOS switches} 3010 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2390 0 0 {name=MLI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 2360 0 1 {name=l260 lab=lp_n}
C {lab_pin.sym} 3380 2390 0 0 {name=l261 lab=lp}
C {lab_pin.sym} 3420 2420 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 3420 2390 0 1 {name=l263 lab=vss}
T {lp inverter} 3340 2450 0 0 0.2 0.2 {}
