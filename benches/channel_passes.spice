* Channel passes at +dC and -dC, started centred

.param dcap=0 pdiff=0 vsense=0.15 vdummy=0.15 vservo=0.6 vgate=0.6

.include benches/channel_drive.spice

* filter preset, differential part set per pass
.ic v(outp)={0.55+pdiff/2} v(outn)={0.55-pdiff/2}

* sense nodes and servo preset, levels set per pass
.ic v(inp)={vsense} v(inn)={vdummy} v(xdut.xservo.int)={vservo}
.ic v(xdut.xservo.gp)={vgate} v(xdut.xservo.gn)={vgate}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.dmp) v(xdut.dmn) v(aoutp) v(aoutn) v(outp) v(outn) i(vdd) v(inp) v(inn)

* Run each mode that the deck lists in $modes, lp_level 0 at 1 MHz and 1
* at 500 kHz. Records of the low-power mode carry the suffix _lp. The
* largest time step is 1/200 of the chop period in both modes.
foreach mode $modes
  if $mode eq 1
    set tag = "_lp"
    set period = 2e-6
  else
    set tag = ""
    set period = 1e-6
  end
  let span = $period/200
  set step = "$&span"
  alterparam lp_level = $mode
  alterparam tchop = $period

  * Take the centred sense-node and servo levels from an operating point at
  * dC = 0. The servo's sensing gates sit behind 500 kohm and would otherwise
  * carry the static phase's output level into the first microseconds.
  alterparam dcap = 0
  reset
  op
  let level = v(inp)
  set centre = "$&level"
  let level = v(inn)
  set dummy_centre = "$&level"
  let level = v(xdut.xservo.int)
  set servo_level = "$&level"
  let level = v(xdut.xservo.gp)
  set gate_level = "$&level"

  * windows in chop periods, the first pass averaging $first_periods
  let span = 6.6*$period
  set window_end = "$&span"
  let span = (2.6 + $first_periods)*$period
  set first_end = "$&span"
  let span = (2.5 + $first_periods)*$period
  set first_to = "$&span"
  let span = 2.5*$period
  set window_from = "$&span"
  let span = 6.5*$period
  set window_to = "$&span"

  * Run each polarity twice. The LPF input resistor loads the amplifier, so a
  * pass whose preset is wrong reads low by about 5%, and the filter alone
  * would need about 8 time constants (165 us at ss_cold) to settle. The
  * second pass, preset with the first pass's result, reads within a few
  * tenths of a percent.
  * A static-clock start also leaves the sense node's mean off by dC*Vm/Ctot,
  * and the dummy node's by about a third of that, for about a millisecond.
  * So the second pass presets both nodes against the first pass's means, to
  * start them centred.
  foreach sign 1 -1
    let bridge = $sign*magnitude
    alterparam dcap = $&bridge
    alterparam pdiff = 0
    alterparam vsense = $centre
    alterparam vdummy = $dummy_centre
    alterparam vservo = $servo_level
    alterparam vgate = $gate_level
    reset
    tran 1n $first_end 0 $step
    let vd = v(xdut.dmp)-v(xdut.dmn)
    meas tran first avg vd from=$window_from to=$first_to
    meas tran sense_first avg v(inp) from=$window_from to=$first_to
    meas tran dummy_first avg v(inn) from=$window_from to=$first_to
    let preset = 2*$centre - sense_first
    let dummy_preset = 2*$dummy_centre - dummy_first
    alterparam pdiff = $&first
    alterparam vsense = $&preset
    alterparam vdummy = $&dummy_preset
    reset
    tran 1n $window_end 0 $step
    let vd = v(xdut.dmp)-v(xdut.dmn)
    let va = v(aoutp)-v(aoutn)
    let vo = v(outp)-v(outn)
    let idd = -i(vdd)
    wrdata {$record}{$tag}_{$sign}.txt vd va vo idd

    * centring error of the second pass
    meas tran sense_second avg v(inp) from=$window_from to=$window_to
    meas tran dummy_second avg v(inn) from=$window_from to=$window_to
    let error_uv = 1e6*(sense_second - $centre)
    let dummy_error_uv = 1e6*(dummy_second - $dummy_centre)
    if $sign eq 1
      echo "centring_plus_uv$tag = $&error_uv"
      echo "dummy_centring_plus_uv$tag = $&dummy_error_uv"
    else
      echo "centring_minus_uv$tag = $&error_uv"
      echo "dummy_centring_minus_uv$tag = $&dummy_error_uv"
    end
  end
end
.endc
