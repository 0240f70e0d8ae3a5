saiga-chop channel gain and supply current in low-power mode

.include netlist/channel.spice

* low-power mode only, 500 kHz
* The first pass averages one period in place of four. It only presets the
* second, and the mismatch rows run this deck 120 times.
.param lp_level=0 tchop=1u
.control
set first_periods = 1
set modes = ( 1 )
.endc

* bridge imbalance and record name of the shared passes
.csparam magnitude=2e-15
.control
set record = channel
.endc

.include benches/channel_passes.spice

.end
