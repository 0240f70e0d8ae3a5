Crossings
=========

The locked corners bound each range at one end. The crossings below combine
the ends that the corners leave out, and each block's shortest bench runs
once at each of them, without mismatch, on the schematics with chop_mod and
chop_demod extracted. You run them with ``make crossings``, which calls
``signoff sim crossings/channel.toml channel startup amp_ac cmfb_loop
sense_recovery --corner C --samples 0`` and ``signoff sim
crossings/probes.toml headroom --corner C --samples 0`` for each crossing and
keeps the logs in build/crossings/. The figures here are from that run.

====================  =======  ===  =====  ===========
Crossing              Process  Vdd  Temp   Res and cap
====================  =======  ===  =====  ===========
ss_cold_hv            ss       1.9  -40 C  high
ff_hot_lv             ff       1.7  85 C   low
ff_cold_high          ff       1.9  -40 C  high
tt_cold               tt       1.8  -40 C  nominal
tt_hot                tt       1.8  85 C   nominal
====================  =======  ===  =====  ===========

==============================  ==========  ==========  ============  ===========  ===========
Figure                          ss_cold_hv  ff_hot_lv   ff_cold_high  tt_cold      tt_hot
==============================  ==========  ==========  ============  ===========  ===========
Channel gain (dB)               25.99       25.74       25.99         25.87        25.93
Supply current (uA)             194.6       346.4       189.8         218.9        296.2
Least stack margin (mV)         68.6        69.6        70.1          66.0         75.1
Bandwidth (MHz)                 9.07        10.88       9.03          10.20        9.45
Input capacitance (fF)          491         461         489           497          450
CMFB phase margin (deg)         64.9        62.7        65.7          64.8         64.6
Start-up settling (us)          6.20        2.41        5.27          4.41         4.47
Sense-node CM after ramp (mV)   -2.03       -2.06       -1.59         -1.70        -2.07
Sense operating point (mV)      -0.34       -0.47       -0.20         -0.24        -0.63
Sense recovery up / down (ms)   5.17 / 2.63 2.36 / 1.48 3.01 / 1.52   3.61 / 1.84  3.16 / 1.98
==============================  ==========  ==========  ============  ===========  ===========

Every figure meets its row. The supply current is bound at tt only, so the
346 uA at ff_hot_lv is no miss. The input capacitance at tt_hot sits 0.4 fF
above its 450 fF floor.

An earlier run of the same target found two failures, which were mended and
are kept as these crossings:

- At ff_cold_high the channel read 32.0 dB and 482 uA, and the start-up bench
  reported a bias that never settled. The bias cell's start-up kick mirror,
  an LVT device with its gate at ground, out-drove the half-unit device that
  should switch it off, so the kick latched on and the beta multiplier ran at
  a second, higher current. The switch-off device is now a whole unit.
- At tt_cold the amp_ac bench read -16.9 dB with 631 fF and the
  sense_recovery bench found no recovery. That run came before the
  operating point got 500 Newton iterations and before the bias-gate replica
  moved into the bias cell. The cause was not isolated, and every later run
  at tt_cold holds.
