* Common-mode loop opened by a probe

.include benches/core_loads.spice

* sense nodes held at the input common mode
vsense_p inp 0 0.15
vsense_n inn 0 0.15

* CMFB sense and input apart, for the probe
xamp vdd 0 inp inn vcmi rst lp aoutp aoutn cms cmi vbp vbpcas vbnc vbn vgb ready amp_core

* loop-gain probe between the sense midpoint and the CMFB input
vprobe cmi cms dc 0 ac 1
iprobe 0 cmi dc 0 ac 0

.control
* voltage injection, then current injection, combined after Tian
ac dec 40 10 1g
let return_v = v(cms)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let tv = -{$voltage_plot}.return_v/(1+{$voltage_plot}.return_v)
let ti = i(vprobe)/(1-i(vprobe))
let loop = (tv*ti-1)/(2+tv+ti)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_loop_gain find loop_db at=10
meas ac phase_dc find loop_phase at=10

* defaults for a latched loop, which has no crossover
let crossover = 0
let phase_at_crossover = 0
let phase_peak = 0
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
meas ac phase_peak max loop_phase from=10 to=crossover

* Wrap the crossover phase into one turn of lag. A loop that is positive
* at 10 Hz, or whose phase climbs by more than a single zero can give, is
* not judged by its margin and reads -1.
let lag = phase_at_crossover
let lag = lag - 360*(lag gt 0)
let pm_deg = 180 + lag
let rises = phase_peak gt 90
let positive = abs(phase_dc) gt 90
let unjudged = (crossover eq 0) + rises + positive
if unjudged gt 0
  let pm_deg = -1
end
let ugf_mhz = crossover/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_loop_gain"
.endc
