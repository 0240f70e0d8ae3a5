saiga-chop bridge-end settling

* drive vm and the clock pair through their source impedances
vvm vm_src 0 0.6
rvm vm_src vm 50
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 200
vclkb clkb_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclkb clkb_src clkb 200

xdut clk clkb vm exc_a exc_b 0 chop_mod

* load each end through its sensor arm into one sense node
* The extracted cell carries its own wiring, so no wire load is added here.
carm_a exc_a sense 100f
carm_b exc_b sense 100f
cpar sense 0 300f
camp sense 0 500f
* Give the sense node a DC path so that the operating point converges.
* At 1 Gohm its time constant is near 1 ms and does not touch the edges.
rsense sense 0 1g

.control
save v(clk) v(exc_a) v(exc_b)
tran 0.05n 2.5u 1.4u 0.05n

* find the clock edges of the second period at half the clock level
meas tran clk_high find v(clk) at=1.99u
let half = clk_high/2
meas tran t_rise when v(clk)=$&half rise=1 from=1.45u to=1.6u
meas tran t_fall when v(clk)=$&half fall=1 from=1.95u to=2.1u

* take the settled levels just before the next edge
meas tran a_after_rise find v(exc_a) at=1.995u
meas tran a_after_fall find v(exc_a) at=2.495u
meas tran b_after_rise find v(exc_b) at=1.995u
meas tran b_after_fall find v(exc_b) at=2.495u
* set the band at 1% of each end's swing
let band_a = 0.01*abs(a_after_rise - a_after_fall)
let band_b = 0.01*abs(b_after_rise - b_after_fall)

* find the last exit from the band after each edge
let error = abs(v(exc_a) - a_after_rise)
meas tran a_rise_last when error=$&band_a cross=last from=1.45u to=1.995u
let error = abs(v(exc_a) - a_after_fall)
meas tran a_fall_last when error=$&band_a cross=last from=1.95u to=2.495u
let error = abs(v(exc_b) - b_after_rise)
meas tran b_rise_last when error=$&band_b cross=last from=1.45u to=1.995u
let error = abs(v(exc_b) - b_after_fall)
meas tran b_fall_last when error=$&band_b cross=last from=1.95u to=2.495u

* report the worst over both ends and both edges
let settle_a_rise = (a_rise_last - t_rise)*1e9
let settle_a_fall = (a_fall_last - t_fall)*1e9
let settle_b_rise = (b_rise_last - t_rise)*1e9
let settle_b_fall = (b_fall_last - t_fall)*1e9
let settle_ns = max(max(settle_a_rise, settle_a_fall), max(settle_b_rise, settle_b_fall))
print settle_a_rise settle_a_fall settle_b_rise settle_b_fall
print settle_ns
.endc

.end
