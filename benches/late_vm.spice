saiga-chop late bridge excitation after the sense-node reset

.include netlist/channel.spice

.param dcap=0

.include benches/channel_drive.spice

.option method=gear

.control
* ramp the supply from zero, then bring vm 15 us after the reset has let go
op
let supply = v(vdd)
alter @vdd[dc] = 0
alter @vdd[pwl] = [ 0 0 1u 0 11u $&supply ]
alter @vvm[dc] = 0
alter @vvm[pwl] = [ 0 0 30u 0 30.1u 0.6 ]
save v(inp) v(inn) v(aoutp) v(aoutn) v(xdut.ready)
tran 10n 60u 0 10n
meas tran ready_time when v(xdut.ready)=0.9 rise=1
let sense = v(inp)-v(inn)
let output = v(aoutp)-v(aoutn)
meas tran sense_diff avg sense from=50u to=60u
meas tran output_diff avg output from=50u to=60u
let ready_us = 1e6*ready_time
let sense_diff_mv = 1000*sense_diff
echo "ready_us = $&ready_us"
echo "sense_diff_mv = $&sense_diff_mv"
echo "output_diff_v = $&output_diff"
.endc

.end
