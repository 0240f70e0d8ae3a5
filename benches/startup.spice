saiga-chop bias start-up after a supply ramp

* normal mode
.param lp_level=0

.include benches/startup_ramp.spice

.end
