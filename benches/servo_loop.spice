saiga-chop offset servo loop

* normal mode
.param lp_level=0

.include benches/servo_loop_probe.spice

.end
