saiga-chop residual input offset

.include netlist/channel.spice

.param dcap=2f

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

* LPF preset to zero
.ic v(outp)=0.45 v(outn)=0.45

.control
set wr_singlescale
set wr_vecnames
save v(xdut.dmp) v(xdut.dmn)

* run +2 fF, then -2 fF on the same draw: alter only, no reset
tran 1n 6.6u 0 5n
let draw = @m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[delvto]
set plus_plot = $curplot
let vd = v(xdut.dmp)-v(xdut.dmn)
wrdata offset_1.txt vd
alter cbridge_a = 98f
alter cbridge_b = 102f
tran 1n 6.6u 0 5n
let draw = @m.xdut.xamp.xmp1.msky130_fd_pr__pfet_01v8[delvto]
let vd = v(xdut.dmp)-v(xdut.dmn)
wrdata offset_-1.txt vd

* check that both transients saw one mismatch draw
let draw_change_uv = 1e6*(draw - {$plus_plot}.draw)
echo "draw_change_uv = $&draw_change_uv"
.endc

.end
