* Wake-up from power-down

.include netlist/channel.spice

.param dcap=2f t_wake=30u tchop={(1+lp_start)*1u}
.csparam wake_time={t_wake} stop_time={t_wake+200.5u}

* supply ramp of 10 us from 1 us with pd held high
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k
vvm vm_src 0 0.6
rvm vm_src vm 50

* pd falls at t_wake, lp is held at lp_start
vpd pd_src 0 pwl(0 0 1u 0 11u {vdd} {t_wake} {vdd} {t_wake+2n} 0)
rpd pd_src pd 1k
vlp lp_src 0 pwl(0 0 1u 0 11u {lp_start*vdd})
rlp lp_src lp 1k
vrst rst_src 0 0
rrst rst_src rst 1k

* clock pair at 1 MHz, or 500 kHz with lp high, rising at 0.5 us
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n {tchop/2-2n} {tchop})
vclkb clkb_src 0 pulse({vdd} 0 0.5u 2n 2n {tchop/2-2n} {tchop})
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

.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(aoutp) v(aoutn) v(ready) i(vdd)

* the wake-up and the end of the run, for the post script
let span = 1e6*wake_time
echo "wake_at_us = $&span"
let span = 1e6*stop_time
echo "stop_us = $&span"
set stop = "$&stop_time"
tran 10n $stop 0 10n

* power-down levels while pd is high
meas tran pd_idd avg i(vdd) from=20u to=29u
meas tran pd_outp avg v(outp) from=20u to=29u
meas tran pd_outn avg v(outn) from=20u to=29u
meas tran pd_aoutp avg v(aoutp) from=20u to=29u
meas tran pd_ready avg v(ready) from=20u to=29u
let pd_idd_na = -1e9*pd_idd
echo "pd_idd_na = $&pd_idd_na"
echo "pd_outp_v = $&pd_outp"
echo "pd_outn_v = $&pd_outn"
echo "pd_aoutp_v = $&pd_aoutp"
echo "pd_ready_v = $&pd_ready"
meas tran wake_ready when v(ready)=0.9 rise=1 from=30u
let wake_ready_us = 1e6*wake_ready - 30
echo "wake_ready_us = $&wake_ready_us"

* channel output, resampled at 10 ns
linearize v(outp) v(outn)
let vo = v(outp)-v(outn)
wrdata wake.txt vo
.endc
