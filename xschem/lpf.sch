v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential low-pass} -240 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -100 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -100 -110 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
T {One section, pole near 10 kHz} 40 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R1 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=outp}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=vss}
T {240 kohm at 27 C, 1 kHz loss under 0.1 dB} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=R2 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 1 {name=l4 lab=inn}
C {lab_pin.sym} 100 230 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=vss}
T {matched to R1} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=outn}
T {30 x 30 is the largest MIM, 18 give 32.7 pF} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 550 30 0 1 {name=l10 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 700 30 0 1 {name=l12 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 850 30 0 1 {name=l14 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l15 lab=outp}
C {lab_pin.sym} 1000 30 0 1 {name=l16 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1150 30 0 1 {name=l18 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1300 30 0 1 {name=l20 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1450 30 0 1 {name=l22 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1600 30 0 1 {name=l24 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 400 230 0 1 {name=l26 lab=outp}
T {half flipped to balance the plates} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 200 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 170 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 550 230 0 1 {name=l28 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 700 230 0 1 {name=l30 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 200 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 170 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 850 230 0 1 {name=l32 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1000 230 0 1 {name=l34 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 200 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 170 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1150 230 0 1 {name=l36 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 1300 230 0 1 {name=l38 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 200 0 0 {name=C17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 170 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 1450 230 0 1 {name=l40 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 1600 230 0 1 {name=l42 lab=outp}
