saiga-chop chopped input-referred noise, estimate from .noise

.include benches/core_loads.spice

xamp vdd 0 inp inn vcmi aoutp aoutn cms cms vbp vbpcas vbpc vbnc vbn ready amp_core

* sensor capacitances, stimulus through one bridge arm
vstimulus exc_a 0 dc 0 ac 1
cbridge_a exc_a inp 100f
cbridge_b inp 0 100f
cpar inp 0 300f
cdummy inn 0 500f
cw_inp inp 0 8f
cw_inn inn 0 8f

.control
set wr_singlescale
set wr_vecnames

* core gain from the sense nodes and its bandwidth
ac dec 40 10k 1g
let core = db((v(aoutp)-v(aoutn))/(v(inp)-v(inn)))
meas ac core_db find core at=100k
let corner = core_db - 3
meas ac bandwidth when core=corner fall=1
echo "core_gain_db = $&core_db"
echo "bandwidth_hz = $&bandwidth"

* gain at the chopping frequency and its odd harmonics
ac lin 7 1meg 7meg
let gain = mag((v(aoutp)-v(aoutn))/(v(inp)-v(inn)))
wrdata noise_gain.txt gain

* device densities at the amplifier output, spectrum plot kept
noise v(aoutp,aoutn) vstimulus lin 7 1meg 7meg 1
destroy $curplot
wrdata noise_core.txt all

* filter resistors in the signal band, at the channel output
noise v(outp,outn) vstimulus lin 2 1k 2k 1
destroy $curplot
wrdata noise_filter.txt all
.endc

.end
