v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bridge excitation chopper} -240 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=clkb}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vm}
C {opin.sym} -100 -110 0 0 {name=p4 lab=exc_a}
C {opin.sym} -100 -80 0 0 {name=p5 lab=exc_b}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=exc_a}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vm}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {twice the min dummy W, settles in 3 ns} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M2 L=0.45 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=exc_a}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=vss}
T {long L slows the fall to match the vm rise} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=exc_a}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=exc_a}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {half size, cancels injection} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.45 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=exc_a}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=exc_a}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
T {half size, cancels injection} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=exc_b}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=vm}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=vss}
T {twice the min dummy W, settles in 3 ns} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M6 L=0.45 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=exc_b}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vss}
T {long L slows the fall to match the vm rise} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=exc_b}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=exc_b}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=vss}
T {half size, cancels injection} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M8 L=0.45 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l29 lab=exc_b}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 1020 230 0 1 {name=l31 lab=exc_b}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=vss}
T {half size, cancels injection} 960 250 0 0 0.2 0.2 {}
