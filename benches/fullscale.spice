saiga-chop channel gain at full scale

.include netlist/channel.spice

* bridge imbalance and record name of the shared passes
.csparam magnitude=5e-15
.control
set record = fullscale
.endc

.include benches/channel_passes.spice

.end
