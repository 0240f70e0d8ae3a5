Error budget
============

This budget splits the specification's supply current, chopped input-referred
noise, residual offset and gain window across the five cells. The planned
column is the allocation that the cells were sized to. The measured column
comes from the first-cut schematics at the typical corner (tt, 1.8 V, 27 C),
and each figure names the bench that made it. Every bench was run with
``signoff run signoff/channel.toml``, which also gives the slow-cold and
fast-hot figures quoted under each table.

Signal and gain
---------------

A capacitance imbalance dC moves the sense node by a square wave of amplitude

    Vs = dC Vm / Ctot,   Ctot = 2 C0 + Cp + Cin

which is 0.6 mV for each fF when Ctot is 1 pF. The specification refers the
gain to Vsense / 2 with Cin = 500 fF, so 1.2 mV for 2 fF. The channel gain is
then the product of three factors:

    G = gm R_L  x  (1 pF / Ctot)  x  (1 - 4 tau / T)

The middle factor is the capacitive division with the measured Cin. The last
is the settling loss of a first-order amplifier of time constant tau in each
half period T / 2 of the 1 us chopping period, averaged by the demodulator.

====================  ========  ==========================================
Term                  Planned   Measured at tt
====================  ========  ==========================================
gm R_L                +27 dB    +26.64 dB (amp_ac, low-frequency gain)
Cin                   600 fF    629 fF a side (amp_ac, ``cin_ff``)
Capacitive division   -0.8 dB   -1.05 dB (1 pF against 1.129 pF)
Bandwidth             9 MHz     9.62 MHz (amp_ac, ``bw_mhz``)
Settling loss         -0.6 dB   -0.60 dB (4 tau / T = 0.066)
Demodulator and LPF   -0.2 dB   -0.01 dB (channel, ``gain_db`` against
                                ``amp_gain_db``)
Predicted channel     25.3 dB   24.99 dB from the terms above
Channel gain          22-28 dB  25.12 dB (channel, ``gain_db``)
====================  ========  ==========================================

The measured channel gain lies 0.13 dB above the product of the terms, which
is within what the first-order settling model can claim. Over corners the
gain row reads 25.10 dB at ss_cold and 24.32 dB at ff_hot. The bandwidth is
8.54 MHz at ss_cold and 11.16 MHz at ff_hot, and Cin is 628 fF and 662 fF.

Supply current
--------------

The clock pair drives the modulator and demodulator gates from outside, so
neither chopper draws supply current.

==========  ========  ===============================================
Cell        Planned   Measured at tt
==========  ========  ===============================================
chop_mod    0         0 (no supply pin)
amp_core    230 uA    236.5 uA (startup, forced-start reference)
chop_demod  0         leakage only
lpf         0         0
bias        35 uA     23.2 uA (startup, forced-start reference)
Total       265 uA    259.7 uA (channel, ``idd_ua``, clocks running)
==========  ========  ===============================================

amp_core carries 210 uA in the stack (40 bias units of 5.25 uA), 21 uA in
the CMFB amplifier and 5.25 uA in the output common-mode reference. The
supply current is bound at tt only. It follows the constant-gm bias to
188 uA at ss_cold and 334 uA at ff_hot.

Noise
-----

The chopped input-referred density is an estimate from .noise, because
ngspice has no periodic noise analysis. The noise bench takes each device's
output density at fchop, 3 fchop, 5 fchop and 7 fchop, refers it to the
sense nodes with the core gain at that frequency, and folds it with the
square-wave weights

    S^2 = sum over k = 1, 3, 5 of 8 / (pi^2 k^2) S(k fchop)^2 + w7 S(7 fchop)^2

where w7 takes the weight that is left (0.067). The filter resistors are
taken at 1 kHz at the channel output and referred through the channel gain,
estimated as the core gain times the settling factor.

====================================  ========  ========================
Share                                 Planned   Measured at tt (noise)
====================================  ========  ========================
Input pair, thermal and flicker       4.8 nV    3.70 nV
NMOS sinks, fixed and CMFB shares     5.3 nV    5.94 nV
Load resistors                        1.4 nV    0.89 nV
Cascodes                              (none)    0.23 nV
Sense-node pseudo-resistors, reset    1 nV      0.04 nV
bias (common mode, rejected)          1 nV      below 0.01 nV
chop_demod                            0.3 nV    0.02 nV
lpf, at the amplifier output          (none)    0.21 nV
lpf, filter resistors through gain    5 nV      4.53 nV
Total                                 9 nV      8.39 nV (``density_nv``)
====================================  ========  ========================

The total is 7.54 nV/rtHz at ss_cold and 9.04 nV/rtHz at ff_hot, inside the
25 nV/rtHz limit and the 15 nV/rtHz stretch goal. At ff_hot the
pseudo-resistors grow leaky, and their share rises to 2.1 nV. The chopper
modulator's switch noise is not part of the bench.

Residual offset
---------------

The amplifier's own offset sits at DC at its input and is moved to fchop by
the demodulator, so the residual comes from charge injection and clock
coupling that the demodulator folds back to DC: the modulator's edge glitch
at the sense node and the demodulator's injection into the filter. The bench
takes it from the sum of a +2 fF and a -2 fF transient on one mismatch draw,
referred through the gain from their difference.

==========  ===================  ======================================
Cell        Planned (mean, sd)   Measured
==========  ===================  ======================================
chop_mod    20 uV, 10 uV         not split out
amp_core    10 uV, 15 uV         not split out
chop_demod  20 uV, 10 uV         not split out
bias        10 uV, 5 uV          not split out
Channel     60 + 3 x 21 uV       1.4 uV with no mismatch (channel,
                                 ``offset_uv``); 16.6 uV as
                                 abs(mean) + 3 sigma of 30 samples
                                 (offset)
==========  ===================  ======================================

The offset row gives 22.3 uV at ss_cold and 22.7 uV at ff_hot against the
150 uV limit. The split by cell has not been measured, because no bench yet
runs the channel with mismatch in one cell at a time.

amp_core DC output offset
-------------------------

The amplifier is DC coupled from the sense nodes, so its input offset times
its gain of about 20 splits the two outputs, and the CMFB error moves both.
In 8 samples at tt of an operating-point run, the outputs split by up to
55 mV and their common mode sat 1 to 35 mV above its reference, with a
sigma near 14 mV. Each output therefore moves by up to about 45 mV, which the
stack closes against with nominal margins of 64 to 88 mV (headroom bench,
full-scale signal). The figures in the tables above are from the first
channel and have not been brought to the repaired design yet; the README's
results table holds the present ones.
