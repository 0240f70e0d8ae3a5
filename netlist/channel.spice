* saiga-chop channel

.subckt channel vdd vss clk clkb vm vcmi rst lp pd ready exc_a exc_b inp inn aoutp aoutn outp outn

* bridge excitation
xmod clk clkb vm exc_a exc_b vss chop_mod

* amplifier, CMFB sense tied to its input here
xamp vdd vss inp inn vcmi rst lp aoutp aoutn cms cms vbp vbpcas vbnc vbn vgb ready amp_core

* offset servo, sensing and correcting at the amplifier outputs
xservo vdd vss aoutp aoutn aoutp aoutn vbp vbnc vbn pd servo

* demodulator and filter
xdemod vdd vss clk clkb aoutp aoutn dmp dmn chop_demod
xlpf dmp dmn outp outn vss lpf

* bias
xbias vdd vss vcmi vbp vbpcas vbnc vbn vgb ready lp pd bias

* estimated wire loads of the cells still schematic
cw_aoutp aoutp vss 25f
cw_aoutn aoutn vss 25f
cw_vbp vbp vss 30f
cw_vbpcas vbpcas vss 30f
cw_vbnc vbnc vss 30f
cw_vbn vbn vss 30f
cw_vgb vgb vss 10f
cw_ready ready vss 10f

.ends
