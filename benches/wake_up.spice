saiga-chop wake-up into normal mode and change to low-power mode

.param lp_start=0
.include benches/wake_body.spice

.end
