* Offset servo loop opened by a probe

.include benches/core_loads.spice

.param offset=0

* sense nodes at the input common mode, apart by a forced offset
vsense_p inp 0 dc {0.15+offset/2}
vsense_n inn 0 dc {0.15-offset/2}

xamp vdd 0 inp inn vcmi rst lp aoutp aoutn cms cms vbp vbpcas vbnc vbn vgb ready amp_core

.control
* output offset with and without 1 mV forced at the input
op
let quiet = v(aoutp)-v(aoutn)
set quiet = "$&quiet"
alterparam offset = 1e-3
reset
op
let forced_out_uv = 1e6*(v(aoutp)-v(aoutn)-$quiet)
echo "forced_out_uv = $&forced_out_uv"
alterparam offset = 0
reset

* differential injection between the outputs and the servo's sense inputs
alter vservo_p acmag = 0.5
alter vservo_n acmag = 0.5
alter vservo_n acphase = 180
ac dec 40 1 10meg
let loop = -(v(aoutp)-v(aoutn))/(v(sensep)-v(sensen))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_loop_gain find loop_db at=1
meas ac phase_dc find loop_phase at=1

* defaults for a loop with no crossover
let crossover = 0
let phase_at_crossover = 0
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1

* A loop that is positive at 1 Hz or never crosses reads -1.
let lag = phase_at_crossover
let lag = lag - 360*(lag gt 0)
let pm_deg = 180 + lag
let unjudged = (crossover eq 0) + (abs(phase_dc) gt 90)
if unjudged gt 0
  let pm_deg = -1
end
let unity_khz = crossover/1e3
echo "servo_unity_khz = $&unity_khz"
echo "servo_pm_deg = $&pm_deg"
echo "loop_gain_db = $&dc_loop_gain"
.endc
