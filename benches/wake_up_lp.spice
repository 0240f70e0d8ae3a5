saiga-chop wake-up into low-power mode and change to normal mode

.param lp_start=1
.include benches/wake_body.spice

.end
