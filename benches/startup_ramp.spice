* Bias start-up from a supply ramp, forced-start reference first

.param start_level=0

* gear integration, because trapezoidal steps ring in the currents of the supply-coupled capacitors
.option method=gear

* supply ramp of 10 us from 1 us, or flat for the forced-start point
vdd vdd 0 pwl(0 {start_level*vdd} 1u {start_level*vdd} 11u {vdd})
vsense_bias vdd bias_supply 0
vsense_amp vdd amp_supply 0
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k

* clocks held low
vclk clk_src 0 0
rclk clk_src clk 200
vclkb clkb_src 0 0
rclkb clkb_src clkb 200

* low-power input, high from the start when lp_level is 1
elp lp_src 0 vdd 0 {lp_level}
rlp lp_src lp 1k

* reset input, released
vrst rst_src 0 0
rrst rst_src rst 1k

* sensor capacitances, bridge ends held at ground
cbridge_a inp 0 100f
cbridge_b inp 0 100f
cpar inp 0 300f
cdummy inn 0 500f
cw_inp inp 0 8f
cw_inn inn 0 8f

xbias bias_supply 0 vcmi vbp vbpcas vbnc vbn vgb ready lp 0 bias
xamp amp_supply 0 inp inn vcmi rst lp aoutp aoutn cms cms vbp vbpcas vbnc vbn vgb ready amp_core
xdemod vdd 0 clk clkb aoutp aoutn dmp dmn chop_demod
xlpf dmp dmn outp outn 0 lpf

* loads and wire estimates as in the channel
cload_ap aoutp 0 1p
cload_an aoutn 0 1p
cload_op outp 0 1p
cload_on outn 0 1p
cw_aoutp aoutp 0 25f
cw_aoutn aoutn 0 25f
cw_dmp dmp 0 10f
cw_dmn dmn 0 10f
cw_cms cms 0 10f
cw_vbp vbp 0 30f
cw_vbpcas vbpcas 0 30f
cw_vbnc vbnc 0 30f
cw_vbn vbn 0 30f
cw_ready ready 0 10f

* started state of the bias loop, used only by the forced-start point
.nodeset v(vbp)={vdd-1.15} v(vbn)=0.7

.control
set wr_singlescale
set wr_vecnames

* forced-start reference at the full supply
alterparam start_level = 1
reset
op
let reference_bias_ua = 1e6*i(vsense_bias)
let reference_amp_ua = 1e6*i(vsense_amp)
echo "reference_bias_ua = $&reference_bias_ua"
echo "reference_amp_ua = $&reference_amp_ua"

* ramp from zero
alterparam start_level = 0
reset
save i(vsense_bias) i(vsense_amp) v(vdd) v(inp) v(inn) v(vcmi) v(ready)
tran 10n 31u 0 20n
let bias_ua = 1e6*i(vsense_bias)
let amp_ua = 1e6*i(vsense_amp)
let sense_cm = 0.5*(v(inp)+v(inn))-v(vcmi)
meas tran sense_cm_error find sense_cm at=21u
let sense_cm_mv = 1000*sense_cm_error
echo "sense_cm_mv = $&sense_cm_mv"
* a bias that never starts never asserts ready, and reads -1
let ready_time = -1e-6
meas tran ready_time when v(ready)=0.9 rise=1
let ready_us = 1e6*ready_time
echo "ready_us = $&ready_us"
meas tran ready_end find v(ready) at=31u
echo "ready_end_v = $&ready_end"
let supply = v(vdd)
let ready = v(ready)
let sense_cm_trace = 1000*sense_cm
wrdata startup.txt bias_ua amp_ua supply ready sense_cm_trace
.endc
