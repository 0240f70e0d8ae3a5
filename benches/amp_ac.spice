saiga-chop amplifier bandwidth and input capacitance

* supply and references
vdd vdd 0 {vdd}
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k

* static clock, demodulator passing straight
vclk clk_src 0 {vdd}
rclk clk_src clk 200
vclkb clkb_src 0 0
rclkb clkb_src clkb 200

* differential drive at the sense nodes
vsense_p inp 0 dc 0.15 ac 0.5
vsense_n inn 0 dc 0.15 ac -0.5

xbias vdd 0 vbp vbpcas vbpc vbnc vbn ready bias
xamp vdd 0 inp inn vcmi aoutp aoutn cms cms vbp vbpcas vbpc vbnc vbn ready amp_core
xdemod vdd 0 clk clkb aoutp aoutn dmp dmn chop_demod
xlpf dmp dmn outp outn 0 lpf

* loads and wire estimates as in the channel
cload_ap aoutp 0 1p
cload_an aoutn 0 1p
cload_op outp 0 1p
cload_on outn 0 1p
cw_aoutp aoutp 0 25f
cw_aoutn aoutn 0 25f
cw_dmp dmp 0 10f
cw_dmn dmn 0 10f
cw_cms cms 0 10f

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

.end
