* lp changed while running, from centred operation at +2 fF

* The deck sets lp_start and lp_end. Every run presets the filter, the
* sense nodes and the servo, as the channel passes do, so that the channel
* runs centred in lp_before from the start.
.include netlist/channel.spice

.param dcap=2f t_change=10.4u lp_before=0 lp_after=0
.csparam change_time={t_change} stop_time={t_change+300u}
.param pdiff=0 vsense=0.15 vdummy=0.15 vservo=0.6 vgate=0.6

vdd vdd 0 {vdd}
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k
vvm vm_src 0 0.6
rvm vm_src vm 50

* lp changes at t_change, 0.1 us before a rising edge of both clock rates
vlp lp_src 0 pwl(0 {lp_before*vdd} {t_change} {lp_before*vdd} {t_change+2n} {lp_after*vdd})
rlp lp_src lp 1k
vpd pd_src 0 0
rpd pd_src pd 1k
vrst rst_src 0 0
rrst rst_src rst 1k

* Clock pair at 1 MHz or 500 kHz as lp selects. Both rates rise at 0.5 us
* and every 2 us after, and are low just before, so the change is free of
* glitches.
vfast fast 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vslow slow 0 pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
bclk clk_src 0 v = (time < {t_change} ? {lp_before} : {lp_after}) ? v(slow) : v(fast)
bclkb clkb_src 0 v = {vdd} - ((time < {t_change} ? {lp_before} : {lp_after}) ? v(slow) : v(fast))
rclk clk_src clk 200
rclkb clkb_src clkb 200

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

* filter, sense nodes and servo preset, levels set per pass
.ic v(outp)={0.55+pdiff/2} v(outn)={0.55-pdiff/2}
.ic v(inp)={vsense} v(inn)={vdummy} v(xdut.xservo.int)={vservo}
.ic v(xdut.xservo.gp)={vgate} v(xdut.xservo.gn)={vgate}

.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(xdut.dmp) v(xdut.dmn) v(outp) v(outn) v(inp) v(inn)

* the change and the end of the change run, for the post script
set stop = "$&stop_time"
let span = 1e6*change_time
echo "change_at_us = $&span"
let span = 1e6*stop_time
echo "stop_us = $&span"

* Run stage 0, the settled reference in lp_end, then stage 1, the change
* from lp_start. Each stage takes its centred levels from an operating
* point at dC = 0, runs a first pass that averages four chop periods from
* the third rising edge, and presets the second pass from it (see
* channel_passes.spice).
foreach stage 0 1
  if $stage eq 0
    set mode = $lp_end
    set record = reference
  else
    set mode = $lp_start
    set record = change
  end
  if $mode eq 1
    set period = 2e-6
  else
    set period = 1e-6
  end
  alterparam lp_before = $mode
  alterparam lp_after = $mode

  alterparam dcap = 0
  alterparam pdiff = 0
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

  let span = 0.5e-6 + 2*$period
  set window_from = "$&span"
  let span = 0.5e-6 + 6*$period
  set window_to = "$&span"
  let span = 0.5e-6 + 6.1*$period
  set first_end = "$&span"

  alterparam dcap = 2f
  alterparam vsense = $centre
  alterparam vdummy = $dummy_centre
  alterparam vservo = $servo_level
  alterparam vgate = $gate_level
  reset
  tran 10n $first_end 0 10n
  let vd = v(xdut.dmp)-v(xdut.dmn)
  meas tran first avg vd from=$window_from to=$window_to
  meas tran sense_first avg v(inp) from=$window_from to=$window_to
  meas tran dummy_first avg v(inn) from=$window_from to=$window_to
  let preset = 2*$centre - sense_first
  let dummy_preset = 2*$dummy_centre - dummy_first
  alterparam pdiff = $&first
  alterparam vsense = $&preset
  alterparam vdummy = $&dummy_preset
  reset
  tran 10n $first_end 0 10n
  let vd = v(xdut.dmp)-v(xdut.dmn)
  meas tran second avg vd from=$window_from to=$window_to
  meas tran sense_second avg v(inp) from=$window_from to=$window_to
  let error_uv = 1e6*(sense_second - $centre)
  echo "centring_{$record}_uv = $&error_uv"

  * The filter's input resistors load the amplifier, so the demodulated
  * mean of the second pass, whose filter starts within about 5% of its
  * level, is within a few tenths of a percent of the settled output. A
  * third pass preset with it gives the reference, and the change run
  * starts from it.
  alterparam pdiff = $&second
  if $stage eq 0
    reset
    tran 10n $first_end 0 10n
    let vd = v(xdut.dmp)-v(xdut.dmn)
    wrdata {$record}.txt vd
  else
    alterparam lp_after = $lp_end
    reset
    tran 10n $stop 0 10n
    linearize v(outp) v(outn)
    let vo = v(outp)-v(outn)
    wrdata {$record}.txt vo
  end
end
.endc
