Crossings
=========

The locked corners bound each range at one end. The crossings below combine
the ends that the corners leave out, and each block's shortest bench runs
once at each of them, on the schematics with chop_mod and chop_demod
extracted, without mismatch. You run them with ``make crossings``, which
calls ``signoff sim crossings/channel.toml channel headroom startup amp_ac
cmfb_loop sense_recovery --corner C --samples 0`` for each crossing and keeps
the logs in build/crossings/. The figures here are from that run.

====================  =======  ===  =====  ===========
Crossing              Process  Vdd  Temp   Res and cap
====================  =======  ===  =====  ===========
ss_cold_hv            ss       1.9  -40 C  high
ff_hot_lv             ff       1.7  85 C   low
ff_cold_high          ff       1.9  -40 C  high
tt_cold               tt       1.8  -40 C  nominal
tt_hot                tt       1.8  85 C   nominal
====================  =======  ===  =====  ===========

==============================  ==========  ==========  ============  ==========  ==========
Figure                          ss_cold_hv  ff_hot_lv   ff_cold_high  tt_cold     tt_hot
==============================  ==========  ==========  ============  ==========  ==========
Channel gain (dB)               25.76       25.62       25.83         25.56       25.79
Supply current (uA)             194.6       346.4       189.8         218.7       296.1
Least stack margin (mV)         65.0        82.2        79.8          68.9        99.2
Bandwidth (MHz)                 9.14        10.90       9.09          21.28 (1)   9.49
Input capacitance (fF)          504         467         541           631 (1)     457
CMFB phase margin (deg)         65.3        64.7        75.3          65.3        65.8
Start-up settling (us)          6.06        2.34        never (2)     4.20        4.39
Sense-node CM after ramp (mV)   -2.14       -2.28       -1.72         -1.85       -2.30
Sense recovery up / down (ms)   5.20 / 2.68 2.36 / 1.48 1.57 / 0.85   none (1)    3.18 / 2.00
==============================  ==========  ==========  ============  ==========  ==========

Every figure that the table does not mark meets its row. The supply current
is bound at tt only, so the ff_hot_lv figure is no miss.

(1) At tt and -40 C the amp_ac bench reads a gain of -16.9 dB with 631 fF,
which the channel bench at the same point (25.56 dB) contradicts, and the
sense_recovery bench finds no return to 1 mV. These are not analysed yet and
stand in signoff/pending.

(2) At ff, -40 C and 1.9 V with high resistors, the start-up bench reports a
bias current that never enters its 1% band. This is not analysed yet and
stands in signoff/pending.
