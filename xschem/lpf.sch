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
T {First section, pole near 9.7 kHz} 40 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R1 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=midp}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=vss}
T {240 kohm at 27 C} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=R2 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 1 {name=l4 lab=inn}
C {lab_pin.sym} 100 230 0 1 {name=l5 lab=midn}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=vss}
T {matched to R1} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=midp}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=midn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 -30 0 1 {name=l9 lab=midp}
C {lab_pin.sym} 550 30 0 1 {name=l10 lab=midn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l11 lab=midp}
C {lab_pin.sym} 700 30 0 1 {name=l12 lab=midn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 1 {name=l13 lab=midp}
C {lab_pin.sym} 850 30 0 1 {name=l14 lab=midn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l15 lab=midp}
C {lab_pin.sym} 1000 30 0 1 {name=l16 lab=midn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -30 0 1 {name=l17 lab=midp}
C {lab_pin.sym} 1150 30 0 1 {name=l18 lab=midn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=midp}
C {lab_pin.sym} 1300 30 0 1 {name=l20 lab=midn}
T {13 of the largest MIM, 23.7 pF} 360 50 0 0 0.2 0.2 {}
T {the second section adds its own load} 360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l21 lab=midn}
C {lab_pin.sym} 400 230 0 1 {name=l22 lab=midp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 200 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 170 0 1 {name=l23 lab=midn}
C {lab_pin.sym} 550 230 0 1 {name=l24 lab=midp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l25 lab=midn}
C {lab_pin.sym} 700 230 0 1 {name=l26 lab=midp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 200 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 170 0 1 {name=l27 lab=midn}
C {lab_pin.sym} 850 230 0 1 {name=l28 lab=midp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l29 lab=midn}
C {lab_pin.sym} 1000 230 0 1 {name=l30 lab=midp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 200 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 170 0 1 {name=l31 lab=midn}
C {lab_pin.sym} 1150 230 0 1 {name=l32 lab=midp}
T {half flipped to balance the plates} 360 250 0 0 0.2 0.2 {}
T {Second section, pole near 23 kHz} 40 300 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=R3 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 1 {name=l33 lab=midp}
C {lab_pin.sym} 100 430 0 1 {name=l34 lab=chainp1}
C {lab_pin.sym} 80 400 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=R8 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 1 {name=l36 lab=midn}
C {lab_pin.sym} 100 630 0 1 {name=l37 lab=chainn1}
C {lab_pin.sym} 80 600 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 400 0 0 {name=R4 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 370 0 1 {name=l39 lab=chainp1}
C {lab_pin.sym} 250 430 0 1 {name=l40 lab=chainp2}
C {lab_pin.sym} 230 400 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 600 0 0 {name=R9 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 570 0 1 {name=l42 lab=chainn1}
C {lab_pin.sym} 250 630 0 1 {name=l43 lab=chainn2}
C {lab_pin.sym} 230 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R5 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l45 lab=chainp2}
C {lab_pin.sym} 400 430 0 1 {name=l46 lab=chainp3}
C {lab_pin.sym} 380 400 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R10 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l48 lab=chainn2}
C {lab_pin.sym} 400 630 0 1 {name=l49 lab=chainn3}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 400 0 0 {name=R6 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 370 0 1 {name=l51 lab=chainp3}
C {lab_pin.sym} 550 430 0 1 {name=l52 lab=chainp4}
C {lab_pin.sym} 530 400 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 600 0 0 {name=R11 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 570 0 1 {name=l54 lab=chainn3}
C {lab_pin.sym} 550 630 0 1 {name=l55 lab=chainn4}
C {lab_pin.sym} 530 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=R7 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 370 0 1 {name=l57 lab=chainp4}
C {lab_pin.sym} 700 430 0 1 {name=l58 lab=outp}
C {lab_pin.sym} 680 400 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=R12 W=0.69 L=508 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 570 0 1 {name=l60 lab=chainn4}
C {lab_pin.sym} 700 630 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 680 600 0 0 {name=l62 lab=vss}
T {five units of R1 in series, 1.2 Mohm} 60 450 0 0 0.2 0.2 {}
T {ten would add 14 nV/rtHz at the input} 60 470 0 0 0.2 0.2 {}
T {matched to R3 to R7} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 1000 430 0 1 {name=l64 lab=outn}
T {2 units, 3.6 pF, with the 1 pF load of each output} 960 450 0 0 0.2 0.2 {}
T {the pole spread of 2.4 is the least that R2/R1 = 5 allows} 960 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1000 630 0 1 {name=l66 lab=outp}
T {flipped} 960 650 0 0 0.2 0.2 {}
