* Channel drive and loads

* supply and references through their source impedances
vdd vdd 0 {vdd}
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k
vvm vm_src 0 0.6
rvm vm_src vm 50

* chopping clock pair, 200 ohm, 2 ns edges, period tchop from the deck
vclk clk_src 0 pulse(0 {vdd} {tchop/2} 2n 2n {tchop/2-2n} {tchop})
rclk clk_src clk 200
vclkb clkb_src 0 pulse({vdd} 0 {tchop/2} 2n 2n {tchop/2-2n} {tchop})
rclkb clkb_src clkb 200

* reset input, released
vrst rst_src 0 0
rrst rst_src rst 1k

* mode inputs, lp_level from the deck, powered up
vlp lp_src 0 {lp_level*vdd}
rlp lp_src lp 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* sensor half-bridge and dummy
cbridge_a exc_a inp {100f+dcap}
cbridge_b exc_b inp {100f-dcap}
cpar inp 0 300f
cdummy inn 0 500f

xdut vdd 0 clk clkb vm vcmi rst lp pd ready exc_a exc_b inp inn aoutp aoutn outp outn channel

* output loads
cload_ap aoutp 0 1p
cload_an aoutn 0 1p
cload_op outp 0 1p
cload_on outn 0 1p
cload_ready ready 0 50f
