saiga-chop channel gain at full scale

.include netlist/channel.spice

.param dcap=5f pdiff=0

.include benches/channel_drive.spice

* filter preset, differential part set per pass
.ic v(outp)={0.55+pdiff/2} v(outn)={0.55-pdiff/2}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.dmp) v(xdut.dmn) v(outp) v(outn)

* Run each polarity twice, as the channel bench does, and preset the
* second pass with the first pass's result. Without a preset the filter
* would need about 8 time constants, 165 us at ss_cold, to settle.
foreach sign 1 -1
  let bridge = $sign*5e-15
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
  let vo = v(outp)-v(outn)
  wrdata fullscale_{$sign}.txt vd vo
end
.endc

.end
