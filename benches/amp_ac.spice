saiga-chop amplifier bandwidth and input capacitance

* normal mode
.param lp_level=0

.include benches/amp_ac_sweep.spice

.end
