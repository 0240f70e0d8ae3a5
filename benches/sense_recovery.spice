saiga-chop sense-node bias and its recovery

* normal mode
.param lp_level=0

.include benches/sense_steps.spice

.end
