saiga-chop power-up with each source arriving last

.include netlist/channel.spice

* start levels (0 for a power-up, the running level for the reference),
* arrival times and LPF preset
.param dcap=2f v0=0 m0=0 c0=0 r1=1 kb=0 t_vm=11u t_clk=11u t_vcmi=11u t_rst=45u pcm=0 pdiff=0

* supply ramp, then the sources at their own times
vdd vdd 0 pwl(0 {v0*vdd} 1u {v0*vdd} 11u {vdd})
vvm vm_src 0 pwl(0 {m0} {t_vm} {m0} {t_vm+100n} 0.6)
rvm vm_src vm 50
vvcmi vcmi_src 0 pwl(0 {c0} {t_vcmi} {c0} {t_vcmi+100n} 0.15)
rvcmi vcmi_src vcmi 10k

* clock pair held low until it starts, 200 ohm, 2 ns edges; the reference
* starts clkb high, as the channel bench does
vclk clk_src 0 pulse(0 {vdd} {t_clk} 2n 2n 498n 1u)
rclk clk_src clk 200
vclkb clkb_src 0 pulse({kb*vdd} {vdd-kb*vdd} {t_clk+0.5u-kb*0.5u} 2n 2n 498n 1u)
rclkb clkb_src clkb 200

* reset held with the supply and released 5 us after the last source
vrst rst_src 0 pwl(0 0 1u 0 11u {r1*vdd} {t_rst} {r1*vdd} {t_rst+2n} 0)
rrst rst_src rst 1k

* normal mode, powered up
vlp lp_src 0 0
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

* filter preset, used by the reference only
.ic v(outp)={pcm+pdiff/2} v(outn)={pcm-pdiff/2}

.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(aoutp) v(aoutn) v(xdut.dmp) v(xdut.dmn)

* all sources together (0), then vm (1), the clocks (2) and vcmi (3) each 29 us late
foreach order 0 1 2 3
  let late = 11e-6 + 29e-6*($order eq 1)
  alterparam t_vm = $&late
  let late = 11e-6 + 29e-6*($order eq 2)
  alterparam t_clk = $&late
  let late = 11e-6 + 29e-6*($order eq 3)
  alterparam t_vcmi = $&late
  foreach sign 1 -1
    let bridge = $sign*2e-15
    alterparam dcap = $&bridge
    reset
    tran 5n 75u 0 10n
    let va = v(aoutp)-v(aoutn)
    wrdata order_{$order}_{$sign}.txt va
  end
end

* reference as the channel bench reads it: every source running from the
* start, the reset low, the LPF preset and each polarity run twice
alterparam v0 = 1
alterparam m0 = 0.6
alterparam c0 = 0.15
alterparam r1 = 0
alterparam kb = 1
alterparam t_vm = 1u
alterparam t_vcmi = 1u
alterparam t_clk = 0.5u
alterparam pcm = 0.55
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
  wrdata reference_{$sign}.txt vd
end
.endc

.end
