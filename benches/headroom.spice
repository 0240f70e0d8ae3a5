saiga-chop stack headroom, schematic device probes

.include netlist/channel.spice

.param dcap=5f

* supply and references through their source impedances
vdd vdd 0 {vdd}
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k
vvm vm_src 0 0.6
rvm vm_src vm 50

* chopping clock pair, 200 ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 200
vclkb clkb_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclkb clkb_src clkb 200

* sensor half-bridge and dummy
cbridge_a exc_a inp {100f+dcap}
cbridge_b exc_b inp {100f-dcap}
cpar inp 0 300f
cdummy inn 0 500f

xdut vdd 0 clk clkb vm vcmi exc_a exc_b inp inn aoutp aoutn outp outn channel

* output loads
cload_ap aoutp 0 1p
cload_an aoutn 0 1p
cload_op outp 0 1p
cload_on outn 0 1p

.ic v(outp)=0.45 v(outn)=0.45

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
tran 1n 6.6u 0 5n

* margin of each stack device over whole clock periods
let worst = 10
let margin = abs(@m.xdut.xamp.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mt1 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mt1)
let margin = abs(@m.xdut.xamp.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mt2 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mt2)
let margin = abs(@m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mp1 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mp1)
let margin = abs(@m.xdut.xamp.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
meas tran margin_mp2 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mp2)
let margin = abs(@m.xdut.xamp.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mc1 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mc1)
let margin = abs(@m.xdut.xamp.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mc2 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mc2)
let margin = abs(@m.xdut.xamp.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mn1 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mn1)
let margin = abs(@m.xdut.xamp.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mn2 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mn2)
let margin = abs(@m.xdut.xamp.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xms1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_ms1 min margin from=2.5u to=6.5u
let worst = min(worst, margin_ms1)
let margin = abs(@m.xdut.xamp.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xms2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_ms2 min margin from=2.5u to=6.5u
let worst = min(worst, margin_ms2)
let margin = abs(@m.xdut.xamp.xmf1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmf1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mf1 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mf1)
let margin = abs(@m.xdut.xamp.xmf2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmf2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran margin_mf2 min margin from=2.5u to=6.5u
let worst = min(worst, margin_mf2)
let stack_margin_mv = 1000*worst
echo "stack_margin_mv = $&stack_margin_mv"
.endc

.end
