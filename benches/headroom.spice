saiga-chop stack headroom, schematic device probes

.include netlist/channel.spice

* normal mode, 1 MHz clocks
.param lp_level=0 tchop=1u
.csparam tchop=1e-6

.include benches/headroom_margins.spice

.end
