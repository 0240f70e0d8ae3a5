saiga-chop power-up with each source arriving last

.include netlist/channel.spice

.param dcap=2f t_vm=11u t_clk=11u t_vcmi=11u t_rst=45u

* supply ramp, then the sources at their own times
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vvm vm_src 0 pwl(0 0 {t_vm} 0 {t_vm+100n} 0.6)
rvm vm_src vm 50
vvcmi vcmi_src 0 pwl(0 0 {t_vcmi} 0 {t_vcmi+100n} 0.15)
rvcmi vcmi_src vcmi 10k

* clock pair held low until it starts, 200 ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} {t_clk} 2n 2n 498n 1u)
rclk clk_src clk 200
vclkb clkb_src 0 pulse(0 {vdd} {t_clk+0.5u} 2n 2n 498n 1u)
rclkb clkb_src clkb 200

* reset held with the supply and released 5 us after the last source
vrst rst_src 0 pwl(0 0 1u 0 11u {vdd} {t_rst} {vdd} {t_rst+2n} 0)
rrst rst_src rst 1k

* sensor half-bridge and dummy
cbridge_a exc_a inp {100f+dcap}
cbridge_b exc_b inp {100f-dcap}
cpar inp 0 300f
cdummy inn 0 500f

xdut vdd 0 clk clkb vm vcmi rst exc_a exc_b inp inn aoutp aoutn outp outn channel

* output loads
cload_ap aoutp 0 1p
cload_an aoutn 0 1p
cload_op outp 0 1p
cload_on outn 0 1p

.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(aoutp) v(aoutn)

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
.endc

.end
