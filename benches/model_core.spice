saiga-chop core parameters for the model

.param lp_level=0
.include benches/core_loads.spice

* differential drive at the sense nodes, the negative side mirrored
vcm cm 0 0.15
vdiff inp cm dc 0 ac 0.5
emirror cm inn inp cm 1

xamp vdd 0 inp inn vcmi rst lp aoutp aoutn cms cms vbp vbpcas vbnc vbn vgb ready amp_core

* servo integrator hold, open until the operating point is known
.param hold_ohm=1e15 hold_level=0
rhold xservo.int held {hold_ohm}
vhold held 0 dc {hold_level}

* Sweep points fall back to gmin stepping, which with the integrator held
* fails at some points. The sense nodes are driven here, so a 1e12 ohm
* shunt on every node, ten times stronger than the channel's, changes no
* level and lets every point converge.
.options itl2=200 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* output common mode
op
let cm_out = (v(aoutp)+v(aoutn))/2
echo "output_cm = $&cm_out"

* Hold the servo integrator at its operating point for the sweep and the
* AC run, because below its unity-gain frequency the servo cancels the
* core gain that the model needs.
let level = v(xservo.int)
alterparam hold_level = $&level
alterparam hold_ohm = 1
reset

* static transfer over the sense-node swing
dc vdiff -2m 2m 0.125m
let amplifier = v(aoutp)-v(aoutn)
let input = v(inp)-v(inn)
wrdata model_transfer.txt input amplifier

* Read the gain at 100 Hz, below the filter pole, because the filter
* capacitor holds the demodulated level and draws no current on average.
* Read the delay at the chopping frequency, where that capacitor is a
* short, and the input capacitance at 100 Hz, where the Miller part sees
* the gain that the settled sense node sees.
ac dec 40 100 1g
let through = (v(dmp)-v(dmn))/(v(inp)-v(inn))
let response = real(through)
meas ac dc_gain find response at=100
let phase = cph(through)
meas ac phase_1m find phase at=1meg
let cin = imag(-i(vdiff))/(2*pi*frequency*0.5)
meas ac cin_low find cin at=100
let filter = db((v(outp)-v(outn))/(v(dmp)-v(dmn)))
meas ac filter_corner when filter=-3 fall=1
let core_db = db((v(aoutp)-v(aoutn))/(v(inp)-v(inn)))
let core_phase = 180/pi*cph((v(aoutp)-v(aoutn))/(v(inp)-v(inn)))
wrdata model_ac.txt core_db core_phase
echo "dc_gain = $&dc_gain"
echo "phase_1m = $&phase_1m"
echo "cin_low = $&cin_low"
echo "filter_corner = $&filter_corner"
.endc

.end
