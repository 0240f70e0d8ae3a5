* Sense-node operating point and its recovery from steps on one node

.include benches/core_loads.spice

xamp vdd 0 inp inn vcmi rst lp aoutp aoutn cms cms vbp vbpcas vbnc vbn vgb ready amp_core

* bridge excitation with the clock static, so exc_a follows vm
vvm vm_src 0 pwl(0 0 1m 0 1.0001m 0.6 12m 0.6 12.0001m 0)
rvm vm_src vm 50
xmod clk clkb vm exc_a exc_b 0 chop_mod

* sensor capacitances and wiring
cbridge_a exc_a inp 100f
cbridge_b exc_b inp 100f
cpar inp 0 300f
cdummy inn 0 500f
cw_inp inp 0 8f
cw_inn inn 0 8f

.control
* operating point against vcmi
op
let dc_error_mv = 1000*(0.5*(v(inp)+v(inn))-v(vcmi))
let dc_diff_mv = 1000*(v(inp)-v(inn))
let rest = v(inp)
echo "dc_error_mv = $&dc_error_mv"
echo "dc_diff_mv = $&dc_diff_mv"

* vm steps up at 1 ms and down at 12 ms, moving inp by 60 to 90 mV
save v(inp)
tran 2u 23m 0 20u
let error = v(inp) - op1.rest
meas tran step_up max error from=1m to=1.1m
meas tran step_down min error from=12m to=12.1m
meas tran back_up when error=1m fall=last from=1m to=12m
meas tran back_down when error=-1m rise=last from=12m to=23m
let recovery_up_ms = 1000*(back_up - 1m)
let recovery_down_ms = 1000*(back_down - 12m)
let step_up_mv = 1000*step_up
let step_down_mv = 1000*step_down
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "recovery_up_ms = $&recovery_up_ms"
echo "recovery_down_ms = $&recovery_down_ms"
let recovery_ms = max(recovery_up_ms, recovery_down_ms)
echo "recovery_ms = $&recovery_ms"
.endc
