* saiga-chop channel

.subckt channel vdd vss clk clkb vm vcmi exc_a exc_b inp inn aoutp aoutn outp outn

* bridge excitation
xmod clk clkb vm exc_a exc_b vss chop_mod

* amplifier, CMFB sense tied to its input here
xamp vdd vss inp inn vcmi aoutp aoutn cms cms vbp vbpcas vbpc vbnc vbn ready amp_core

* demodulator and filter
xdemod vdd vss clk clkb aoutp aoutn dmp dmn chop_demod
xlpf dmp dmn outp outn vss lpf

* bias
xbias vdd vss vbp vbpcas vbpc vbnc vbn ready bias

* estimated wire loads
cw_exc_a exc_a vss 5f
cw_exc_b exc_b vss 5f
cw_inp inp vss 8f
cw_inn inn vss 8f
cw_aoutp aoutp vss 25f
cw_aoutn aoutn vss 25f
cw_dmp dmp vss 10f
cw_dmn dmn vss 10f
cw_cms cms vss 10f
cw_vbp vbp vss 30f
cw_vbpcas vbpcas vss 30f
cw_vbpc vbpc vss 30f
cw_vbnc vbnc vss 30f
cw_vbn vbn vss 30f
cw_ready ready vss 10f

.ends
