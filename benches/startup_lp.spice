saiga-chop bias start-up after a supply ramp in low-power mode

* lp high from the start
.param lp_level=1

.include benches/startup_ramp.spice

.end
