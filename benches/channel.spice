saiga-chop channel gain and supply current

.include netlist/channel.spice

* modes to run, 0 normal at 1 MHz, 1 low-power at 500 kHz
.param lp_level=0 tchop=1u
.control
set first_periods = 4
set modes = ( 0 )
.endc

* bridge imbalance and record name of the shared passes
.csparam magnitude=2e-15
.control
set record = channel
.endc

.include benches/channel_passes.spice

.end
