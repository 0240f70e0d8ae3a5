saiga-chop wake-up into normal mode

.param lp_start=0
.include benches/wake_body.spice

.end
