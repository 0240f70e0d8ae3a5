chop_demod charge-injection offset

.param vocm=0.45 preset=0

vdd vdd 0 {vdd}

* chopping clock pair, 200 ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 200
vclkb clkb_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclkb clkb_src clkb 200

* amplifier outputs at one common mode, with their source resistance and load
vcm cm 0 {vocm}
rsrc_p cm inp 14k
rsrc_n cm inn 14k
cload_p inp 0 1p
cload_n inn 0 1p

xdut vdd 0 clk clkb inp inn dmp dmn chop_demod

* filter as a bench load, at the lpf cell's typical values
rf_p dmp outp 240k
rf_n dmn outn 240k
cf outp outn 32.7p
cout_p outp 0 1p
cout_n outn 0 1p

* filter preset, differential part set per pass
.ic v(outp)={vocm+preset/2} v(outn)={vocm-preset/2}

* differential demodulator output
bdemod demod 0 v=v(dmp)-v(dmn)

* Tighten the step control, because the injected charge is near 1 fC, below
* the default chgtol of 10 fC, and the default tolerances move the reading by
* up to 50%. These settings read within 0.2% of a run ten times tighter.
.options method=gear reltol=1e-5 chgtol=1e-19

.control
save v(demod)

* Run twice. The filter loads the demodulator through 240 kohm, so a pass
* from a zero preset reads about 5% low. The second pass, preset with the
* first pass's reading, lands within 1% of a 150 us run.
tran 1n 2.25u 0 2n
meas tran first avg v(demod) from=1.25u to=2.25u
alterparam preset = $&first
reset
tran 1n 2.25u 0 2n
meas tran settled avg v(demod) from=1.25u to=2.25u
let offset_uv = 1e6*settled
echo "offset_uv = $&offset_uv"
.endc

.end
