saiga-chop late bridge excitation after the sense-node reset

.include netlist/channel.spice

.param dcap=0

* supply ramp, then vm 15 us after the reset has let go
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k
vvm vm_src 0 pwl(0 0 30u 0 30.1u 0.6)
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

.option method=gear

.control
save v(inp) v(inn) v(aoutp) v(aoutn) v(xdut.ready)
tran 10n 60u 0 10n
meas tran ready_time when v(xdut.ready)=0.9 rise=1
let sense = v(inp)-v(inn)
let output = v(aoutp)-v(aoutn)
meas tran sense_diff avg sense from=50u to=60u
meas tran output_diff avg output from=50u to=60u
let ready_us = 1e6*ready_time
let sense_diff_mv = 1000*sense_diff
echo "ready_us = $&ready_us"
echo "sense_diff_mv = $&sense_diff_mv"
echo "output_diff_v = $&output_diff"
.endc

.end
