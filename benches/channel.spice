saiga-chop channel gain and supply current

.include netlist/channel.spice

.param dcap=2f pdiff=0

.include benches/channel_drive.spice

* filter preset, differential part set per pass
.ic v(outp)={0.55+pdiff/2} v(outn)={0.55-pdiff/2}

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
