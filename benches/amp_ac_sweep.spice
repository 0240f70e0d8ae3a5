* Amplifier AC sweep into the channel's next stage

.include benches/core_loads.spice

* differential drive at the sense nodes
vsense_p inp 0 dc 0.15 ac 0.5
vsense_n inn 0 dc 0.15 ac -0.5

xamp vdd 0 inp inn vcmi rst lp aoutp aoutn cms cms vbp vbpcas vbnc vbn vgb ready amp_core

* servo integrator held at its operating point, so that the reference
* gain at 10 kHz is the core's own
chold xservo.int 0 1

.control
ac dec 40 10k 1g
let gain = db(v(aoutp)-v(aoutn))
meas ac dc_gain find gain at=10k
let corner = dc_gain - 3
meas ac bandwidth when gain=corner fall=1

* input capacitance of one side from its source current at 1 MHz
let cin = imag(-i(vsense_p))/(2*pi*frequency*0.5)
meas ac cin_1m find cin at=1meg

let bw_mhz = bandwidth/1e6
let cin_ff = cin_1m*1e15
echo "bw_mhz = $&bw_mhz"
echo "cin_ff = $&cin_ff"
echo "amp_gain_db = $&dc_gain"
.endc
