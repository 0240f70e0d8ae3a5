* Stack and loop device margins with the clocks running

.param dcap=5f

.include benches/channel_drive.spice

* filter preset
.ic v(outp)=0.55 v(outn)=0.55

.control
* device probes name schematic devices, so this bench runs on the schematic only
save @m.xdut.xamp.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xamp.xmt1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xamp.xmt2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xamp.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xamp.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xamp.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xamp.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xms1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xms1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xms2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xms2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xmf1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xmf1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xamp.xmf2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.xmf2.msky130_fd_pr__nfet_01v8[vdsat]

* output common mode and the vgb precharge gap
save aoutp aoutn xdut.cms xdut.xamp.vocm xdut.vgb

* CMFB pair and tails, bias cascodes
save @m.xdut.xamp.xme1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xamp.xme1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xamp.xme7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xamp.xme7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xamp.xme3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xme3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xamp.xme4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xme4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbias.xm2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xm14.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm14.msky130_fd_pr__nfet_01v8[vdsat]

* windows in chop periods
let span = 6.6*tchop
set window_end = "$&span"
let span = 2.5*tchop
set window_from = "$&span"
let span = 6.5*tchop
set window_to = "$&span"

tran 1n $window_end 0 5n

* margin of each stack device over whole clock periods
let worst = 10
let margin = abs(@m.xdut.xamp.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mt1 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mt1)
let margin = abs(@m.xdut.xamp.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mt2 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mt2)
let margin = abs(@m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mp1 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mp1)
let margin = abs(@m.xdut.xamp.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mp2 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mp2)
let margin = abs(@m.xdut.xamp.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mc1 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mc1)
let margin = abs(@m.xdut.xamp.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mc2 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mc2)
let margin = abs(@m.xdut.xamp.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mn1 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mn1)
let margin = abs(@m.xdut.xamp.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mn2 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mn2)
let margin = abs(@m.xdut.xamp.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xms1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_ms1 min margin from=$window_from to=$window_to
let worst = min(worst, margin_ms1)
let margin = abs(@m.xdut.xamp.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xms2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_ms2 min margin from=$window_from to=$window_to
let worst = min(worst, margin_ms2)
let margin = abs(@m.xdut.xamp.xmf1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmf1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mf1 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mf1)
let margin = abs(@m.xdut.xamp.xmf2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmf2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mf2 min margin from=$window_from to=$window_to
let worst = min(worst, margin_mf2)
let stack_margin_mv = 1000*worst
echo "stack_margin_mv = $&stack_margin_mv"

* margin of the loop devices over the same periods
let loop_worst = 10
let margin = abs(@m.xdut.xamp.xme1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xme1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_me1 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_me1)
let margin = abs(@m.xdut.xamp.xme7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xme7.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_me7 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_me7)
let margin = abs(@m.xdut.xamp.xme3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xme3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_me3 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_me3)
let margin = abs(@m.xdut.xamp.xme4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xme4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_me4 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_me4)
let margin = abs(@m.xdut.xbias.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xm2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_m2 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_m2)
let margin = abs(@m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_m4 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_m4)
let margin = abs(@m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_m10 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_m10)
let margin = abs(@m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_m5 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_m5)
let margin = abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_m7 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_m7)
let margin = abs(@m.xdut.xbias.xm14.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm14.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_m14 min margin from=$window_from to=$window_to
let loop_worst = min(loop_worst, margin_m14)
let loop_margin_mv = 1000*loop_worst
echo "loop_margin_mv = $&loop_margin_mv"

* output common-mode error and vocm above vgb, averaged over the same periods
let cm_error = v(xdut.cms)-v(xdut.xamp.vocm)
meas tran cm_error_avg avg cm_error from=$window_from to=$window_to
let cm_error_mv = 1000*cm_error_avg
echo "cm_error_mv = $&cm_error_mv"
let precharge_gap = v(xdut.xamp.vocm)-v(xdut.vgb)
meas tran precharge_gap_avg avg precharge_gap from=$window_from to=$window_to
let precharge_gap_mv = 1000*precharge_gap_avg
echo "precharge_gap_mv = $&precharge_gap_mv"
.endc
