saiga-chop channel gain and supply current

.include netlist/channel.spice

.param dcap=2f pdiff=0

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

* LPF preset, differential part set per pass
.ic v(outp)={0.45+pdiff/2} v(outn)={0.45-pdiff/2}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.dmp) v(xdut.dmn) v(aoutp) v(aoutn) v(outp) v(outn) i(vdd)

* Run each polarity twice. The LPF input resistor loads the amplifier, so a
* pass whose preset is wrong reads low by about 5%. The second pass, preset
* with the first pass's result, reads within a few tenths of a percent.
foreach sign 1 -1
  let bridge = $sign*2e-15
  alterparam dcap = $&bridge
  alterparam pdiff = 0
  reset
  tran 1n 6.6u 0 5n
  let vd = v(xdut.dmp)-v(xdut.dmn)
  meas tran first avg vd from=2.5u to=6.5u
  alterparam pdiff = $&first
  reset
  tran 1n 6.6u 0 5n
  let vd = v(xdut.dmp)-v(xdut.dmn)
  let va = v(aoutp)-v(aoutn)
  let vo = v(outp)-v(outn)
  let idd = -i(vdd)
  wrdata channel_{$sign}.txt vd va vo idd
end
.endc

.end
