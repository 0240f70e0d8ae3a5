v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_core: telescopic cascode with resistive CMFB load} -400 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=vcmi}
C {opin.sym} -400 -50 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -20 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 10 0 0 {name=p8 lab=cms}
C {iopin.sym} -400 40 0 0 {name=p9 lab=cmi}
C {ipin.sym} -400 70 0 0 {name=p10 lab=vbp}
C {ipin.sym} -400 100 0 0 {name=p11 lab=vbpcas}
C {ipin.sym} -400 130 0 0 {name=p12 lab=vbpc}
C {ipin.sym} -400 160 0 0 {name=p13 lab=vbnc}
C {ipin.sym} -400 190 0 0 {name=p14 lab=vbn}
C {ipin.sym} -400 220 0 0 {name=p15 lab=ready}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT1 W=320 L=1 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail, 40 bias units, 210 uA} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MT2 W=320 L=0.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tc}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vbpcas}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=ts}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {tail cascode, wide-swing} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 W=320 L=0.35 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=ts}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=dp1}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=ts}
T {Cgs+Cgb+Cgd near 500 fF at 105 uA, body at source} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP2 W=320 L=0.35 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 370 0 1 {name=l13 lab=ts}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 420 430 0 1 {name=l15 lab=dp2}
C {lab_pin.sym} 420 400 0 1 {name=l16 lab=ts}
T {matched to MP1} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MC1 W=160 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=dp1}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=dp1}
T {LVT keeps pair drain below vcmi+Vtp} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MC2 W=160 L=0.35 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=dp2}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=dp2}
T {LVT keeps pair drain below vcmi+Vtp} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN1 W=160 L=1 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l25 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 20 830 0 1 {name=l27 lab=sn1}
C {lab_pin.sym} 20 800 0 1 {name=l28 lab=vss}
T {cascode, 20 units} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN2 W=160 L=1 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 380 800 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 420 830 0 1 {name=l31 lab=sn2}
C {lab_pin.sym} 420 800 0 1 {name=l32 lab=vss}
T {cascode, 20 units} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MS1 W=128 L=4 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l33 lab=sn1}
C {lab_pin.sym} -20 1000 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 20 1030 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l36 lab=vss}
T {fixed sink, 16 units, L 4 um for flicker} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MS2 W=128 L=4 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 970 0 1 {name=l37 lab=sn2}
C {lab_pin.sym} 380 1000 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 420 1030 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l40 lab=vss}
T {fixed sink, 16 units} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MF1 W=32 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=sn1}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=vcmfb}
C {lab_pin.sym} 20 1230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=vss}
T {CMFB sink, 4 units} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MF2 W=32 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 1 {name=l45 lab=sn2}
C {lab_pin.sym} 380 1200 0 0 {name=l46 lab=vcmfb}
C {lab_pin.sym} 420 1230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l48 lab=vss}
T {CMFB sink, 4 units} 460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RL1 W=1.41 L=60 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 800 630 0 1 {name=l50 lab=cms}
C {lab_pin.sym} 780 600 0 0 {name=l51 lab=vss}
T {R_L 14.1 kohm, width of R_B for gain tracking} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=RL2 W=1.41 L=60 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 800 830 0 1 {name=l53 lab=cms}
C {lab_pin.sym} 780 800 0 0 {name=l54 lab=vss}
T {R_L 14.1 kohm} 860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=ME1 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l57 lab=eca}
C {lab_pin.sym} 1220 0 0 1 {name=l58 lab=vdd}
T {CMFB tail, 2 units} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=ME2 W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l59 lab=eca}
C {lab_pin.sym} 1180 200 0 0 {name=l60 lab=vbpcas}
C {lab_pin.sym} 1220 230 0 1 {name=l61 lab=eta}
C {lab_pin.sym} 1220 200 0 1 {name=l62 lab=vdd}
T {CMFB tail cascode} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=ME7 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 1620 30 0 1 {name=l65 lab=ecb}
C {lab_pin.sym} 1620 0 0 1 {name=l66 lab=vdd}
T {CMFB tail, 2 units} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=ME8 W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 1 {name=l67 lab=ecb}
C {lab_pin.sym} 1580 200 0 0 {name=l68 lab=vbpcas}
C {lab_pin.sym} 1620 230 0 1 {name=l69 lab=etb}
C {lab_pin.sym} 1620 200 0 1 {name=l70 lab=vdd}
T {CMFB tail cascode} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RDEG W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l71 lab=eta}
C {lab_pin.sym} 1200 430 0 1 {name=l72 lab=etb}
C {lab_pin.sym} 1180 400 0 0 {name=l73 lab=vss}
T {degeneration, holds CM loop near 4 MHz for 70 deg} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=ME3 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 1 {name=l74 lab=eta}
C {lab_pin.sym} 1180 600 0 0 {name=l75 lab=cmi}
C {lab_pin.sym} 1220 630 0 1 {name=l76 lab=ed1}
C {lab_pin.sym} 1220 600 0 1 {name=l77 lab=eta}
T {LVT senses the output common mode at ss_cold} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=ME4 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 570 0 1 {name=l78 lab=etb}
C {lab_pin.sym} 1580 600 0 0 {name=l79 lab=vocm}
C {lab_pin.sym} 1620 630 0 1 {name=l80 lab=vcmfb}
C {lab_pin.sym} 1620 600 0 1 {name=l81 lab=etb}
T {matched to ME3} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=ME5 W=16 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 1 {name=l82 lab=ed1}
C {lab_pin.sym} 1180 800 0 0 {name=l83 lab=ed1}
C {lab_pin.sym} 1220 830 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l85 lab=vss}
T {dummy load, matches ME6} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=ME6 W=16 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 770 0 1 {name=l86 lab=vcmfb}
C {lab_pin.sym} 1580 800 0 0 {name=l87 lab=vcmfb}
C {lab_pin.sym} 1620 830 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l89 lab=vss}
T {2 units, mirrors 1:2 into CMFB sinks} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MO1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 2020 30 0 1 {name=l92 lab=oc}
C {lab_pin.sym} 2020 0 0 1 {name=l93 lab=vdd}
T {one unit for the CM reference} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MO2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 170 0 1 {name=l94 lab=oc}
C {lab_pin.sym} 1980 200 0 0 {name=l95 lab=vbpcas}
C {lab_pin.sym} 2020 230 0 1 {name=l96 lab=vocm}
C {lab_pin.sym} 2020 200 0 1 {name=l97 lab=vdd}
T {unit cascode} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=RO W=1.41 L=370 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l98 lab=vocm}
C {lab_pin.sym} 2000 430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l100 lab=vss}
T {about 0.45 V, rises with temperature like vbpc} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 1 {name=l101 lab=vcmi}
C {lab_pin.sym} 2380 0 0 0 {name=l102 lab=mb1}
C {lab_pin.sym} 2420 30 0 1 {name=l103 lab=mb1}
C {lab_pin.sym} 2420 0 0 1 {name=l104 lab=mb1}
T {pseudo-resistor, above 1 Gohm near zero bias} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 170 0 1 {name=l105 lab=inp}
C {lab_pin.sym} 2380 200 0 0 {name=l106 lab=inp}
C {lab_pin.sym} 2420 230 0 1 {name=l107 lab=mb1}
C {lab_pin.sym} 2420 200 0 1 {name=l108 lab=inp}
T {pseudo-resistor} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MB3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l109 lab=vcmi}
C {lab_pin.sym} 2780 0 0 0 {name=l110 lab=mb2}
C {lab_pin.sym} 2820 30 0 1 {name=l111 lab=mb2}
C {lab_pin.sym} 2820 0 0 1 {name=l112 lab=mb2}
T {pseudo-resistor} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MB4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 170 0 1 {name=l113 lab=inn}
C {lab_pin.sym} 2780 200 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 2820 230 0 1 {name=l115 lab=mb2}
C {lab_pin.sym} 2820 200 0 1 {name=l116 lab=inn}
T {pseudo-resistor} 2860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l118 lab=ready}
C {lab_pin.sym} 2420 630 0 1 {name=l119 lab=rst}
C {lab_pin.sym} 2420 600 0 1 {name=l120 lab=vdd}
T {reset driver} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 770 0 1 {name=l121 lab=rst}
C {lab_pin.sym} 2380 800 0 0 {name=l122 lab=ready}
C {lab_pin.sym} 2420 830 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l124 lab=vss}
T {reset driver} 2460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 570 0 1 {name=l125 lab=inp}
C {lab_pin.sym} 2780 600 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 2820 630 0 1 {name=l127 lab=vcmi}
C {lab_pin.sym} 2820 600 0 1 {name=l128 lab=vss}
T {sense-node reset, minimum size for little injection} 2860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 770 0 1 {name=l129 lab=inn}
C {lab_pin.sym} 2780 800 0 0 {name=l130 lab=rst}
C {lab_pin.sym} 2820 830 0 1 {name=l131 lab=vcmi}
C {lab_pin.sym} 2820 800 0 1 {name=l132 lab=vss}
T {matched reset on the dummy side} 2860 780 0 0 0.2 0.2 {}
