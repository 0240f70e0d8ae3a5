saiga-chop sense-node bias and its recovery in low-power mode

* lp high
.param lp_level=1

.include benches/sense_steps.spice

.end
