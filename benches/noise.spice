saiga-chop chopped input-referred noise, estimate from .noise

* normal mode, 1 MHz chopping
.param lp_level=0
.csparam fchop=1e6

.include benches/noise_phases.spice

.end
