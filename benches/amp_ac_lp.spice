saiga-chop amplifier bandwidth and input capacitance in low-power mode

* low-power mode
.param lp_level=1

.include benches/amp_ac_sweep.spice

.end
