saiga-chop chopped input-referred noise in low-power mode, estimate from .noise

* low-power mode, 500 kHz chopping
.param lp_level=1
.csparam fchop=500e3

.include benches/noise_phases.spice

.end
