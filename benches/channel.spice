saiga-chop channel gain and supply current

.include netlist/channel.spice

.param dcap=2f pdiff=0 vsense=0.15 vdummy=0.15

.include benches/channel_drive.spice

* filter preset, differential part set per pass
.ic v(outp)={0.55+pdiff/2} v(outn)={0.55-pdiff/2}

* sense nodes preset, levels set per pass
.ic v(inp)={vsense} v(inn)={vdummy}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.dmp) v(xdut.dmn) v(aoutp) v(aoutn) v(outp) v(outn) i(vdd) v(inp) v(inn)

* take the centred sense-node levels from an operating point at dC = 0
alterparam dcap = 0
reset
op
let level = v(inp)
set centre = "$&level"
let level = v(inn)
set dummy_centre = "$&level"

* Run each polarity twice. The LPF input resistor loads the amplifier, so a
* pass whose preset is wrong reads low by about 5%. The second pass, preset
* with the first pass's result, reads within a few tenths of a percent.
* A static-clock start also leaves the sense node's mean off by dC*Vm/Ctot,
* and the dummy node's by about a third of that, for about a millisecond.
* So the second pass presets both nodes against the first pass's means, to
* start them centred.
foreach sign 1 -1
  let bridge = $sign*2e-15
  alterparam dcap = $&bridge
  alterparam pdiff = 0
  alterparam vsense = $centre
  alterparam vdummy = $dummy_centre
  reset
  tran 1n 6.6u 0 5n
  let vd = v(xdut.dmp)-v(xdut.dmn)
  meas tran first avg vd from=2.5u to=6.5u
  meas tran sense_first avg v(inp) from=2.5u to=6.5u
  meas tran dummy_first avg v(inn) from=2.5u to=6.5u
  let preset = 2*$centre - sense_first
  let dummy_preset = 2*$dummy_centre - dummy_first
  alterparam pdiff = $&first
  alterparam vsense = $&preset
  alterparam vdummy = $&dummy_preset
  reset
  tran 1n 6.6u 0 5n
  let vd = v(xdut.dmp)-v(xdut.dmn)
  let va = v(aoutp)-v(aoutn)
  let vo = v(outp)-v(outn)
  let idd = -i(vdd)
  wrdata channel_{$sign}.txt vd va vo idd

  * centring error of the second pass
  meas tran sense_second avg v(inp) from=2.5u to=6.5u
  meas tran dummy_second avg v(inn) from=2.5u to=6.5u
  let error_uv = 1e6*(sense_second - $centre)
  let dummy_error_uv = 1e6*(dummy_second - $dummy_centre)
  if $sign eq 1
    echo "centring_plus_uv = $&error_uv"
    echo "dummy_centring_plus_uv = $&dummy_error_uv"
  else
    echo "centring_minus_uv = $&error_uv"
    echo "dummy_centring_minus_uv = $&dummy_error_uv"
  end
end
.endc

.end
