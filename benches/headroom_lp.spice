saiga-chop stack headroom in low-power mode, schematic device probes

.include netlist/channel.spice

* low-power mode, 500 kHz clocks
.param lp_level=1 tchop=2u
.csparam tchop=2e-6

.include benches/headroom_margins.spice

.end
