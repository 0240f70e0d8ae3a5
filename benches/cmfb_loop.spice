saiga-chop common-mode feedback loop

* normal mode
.param lp_level=0

.include benches/cmfb_loop_probe.spice

.end
