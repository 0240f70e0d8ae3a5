saiga-chop residual input offset, gain under mismatch

.include netlist/channel.spice

.param dcap=2f pdiff=0

.include benches/channel_drive.spice

* LPF preset, differential part set per pass
.ic v(outp)={0.55+pdiff/2} v(outn)={0.55-pdiff/2}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.dmp) v(xdut.dmn)

* Run each polarity twice on one mismatch draw, as the channel bench does,
* so that gain and offset come from the same settled transients.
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
  wrdata offset_{$sign}.txt vd
end
.endc

.end
