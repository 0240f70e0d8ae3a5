saiga-chop common-mode feedback loop in low-power mode

* low-power mode
.param lp_level=1

.include benches/cmfb_loop_probe.spice

.end
