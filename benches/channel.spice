saiga-chop channel gain and supply current

.include netlist/channel.spice

* bridge imbalance and record name of the shared passes
.csparam magnitude=2e-15
.control
set record = channel
.endc

.include benches/channel_passes.spice

.end
