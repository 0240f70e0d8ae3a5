saiga-chop wake-up into low-power mode

.param lp_start=1
.include benches/wake_body.spice

.end
