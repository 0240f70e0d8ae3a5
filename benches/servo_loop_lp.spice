saiga-chop offset servo loop in low-power mode

* low-power mode
.param lp_level=1

.include benches/servo_loop_probe.spice

.end
