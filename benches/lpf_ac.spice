saiga-chop output filter response

* differential drive through the amplifier's output resistance
vdrive_p src_p 0 dc 0.55 ac 0.5
vdrive_n src_n 0 dc 0.55 ac 0.5 180
rsrc_p src_p inp 14k
rsrc_n src_n inn 14k

xlpf inp inn outp outn 0 lpf

* channel output loads
cload_op outp 0 1p
cload_on outn 0 1p

.control
ac dec 40 100 10meg
let response = (v(outp)-v(outn))/(v(inp)-v(inn))
let loss = -db(response)

* band loss and -3 dB corner
meas ac loss_1k find loss at=1k
meas ac corner when loss=3 rise=1
let corner_khz = 1e-3*corner
echo "band_loss_db = $&loss_1k"
echo "corner_khz = $&corner_khz"

* Take the pole from 1/H = 1 + s/wp at 2 kHz, where the resistors' own
* capacitance does not show.
let inverse_imag = imag(1/response)
meas ac fit_imag find inverse_imag at=2k
let pole_khz = 2/fit_imag
echo "pole_khz = $&pole_khz"

* attenuation at the two chopping frequencies
meas ac loss_1meg find loss at=1meg
meas ac loss_500k find loss at=500k
echo "loss_1meg_db = $&loss_1meg"
echo "loss_500k_db = $&loss_500k"
.endc

.end
