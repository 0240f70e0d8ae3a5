* Core with its next stage, clock static

* supply and references
vdd vdd 0 {vdd}
vvcmi vcmi_src 0 0.15
rvcmi vcmi_src vcmi 10k

* static clock, demodulator passing straight
vclk clk_src 0 {vdd}
rclk clk_src clk 200
vclkb clkb_src 0 0
rclkb clkb_src clkb 200

* reset input, released
vrst rst_src 0 0
rrst rst_src rst 1k

* mode input, lp_level from the deck, powered up
vlp lp_src 0 {lp_level*vdd}
rlp lp_src lp 1k
xbias vdd 0 vcmi vbp vbpcas vbnc vbn vgb ready lp 0 bias
xdemod vdd 0 clk clkb aoutp aoutn dmp dmn chop_demod
xlpf dmp dmn outp outn 0 lpf

* offset servo, its sense inputs behind the loop probe's sources
vservo_p aoutp sensep dc 0 ac 0
vservo_n aoutn sensen dc 0 ac 0
xservo vdd 0 sensep sensen aoutp aoutn vbp vbnc vbn 0 servo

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
