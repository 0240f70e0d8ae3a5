Error budget
============

This budget splits the specification's supply current, chopped input-referred
noise, residual offset and gain window across the five cells. The planned
column is the allocation that the cells were sized to. The measured column
comes from the typical corner (tt, 1.8 V, 27 C) with chop_mod, amp_core and
chop_demod extracted, and each figure names the bench that made it. The
benches were run with ``signoff sim signoff/channel.toml BENCH --corner C``,
which also gives the other corners' figures quoted under each table.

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
gm R_L                +27 dB    +26.77 dB (amp_ac, low-frequency gain)
Cin                   500 fF    523 fF a side with its wiring (amp_ac,
                                ``cin_ff``)
Capacitive division   -0.8 dB   -0.20 dB (1 pF against 1.023 pF)
Bandwidth             9 MHz     8.47 MHz (amp_ac, ``bw_mhz``)
Settling loss         -0.6 dB   -0.68 dB (4 tau / T = 0.075)
Demodulator and LPF   -0.2 dB   +0.02 dB (channel, ``gain_db`` against
                                ``amp_gain_db``)
Predicted channel     25.3 dB   25.89 dB from the terms above
Channel gain          22-28 dB  26.09 dB (channel, ``gain_db``)
====================  ========  ==========================================

The measured channel gain lies 0.2 dB above the product of the terms, which
is within what the first-order settling model can claim. Over corners the
gain row reads 26.03 dB at ss_cold, 25.75 dB at ff_hot and 25.86 dB at
ss_hot, and over 30 mismatch samples it stays between 24.84 and 26.88 dB. The
bandwidth is 7.76 MHz at ss_cold and 9.34 to 9.37 MHz at the hot corners, and
Cin is 513 to 544 fF.

Supply current
--------------

The clock pair drives the modulator and demodulator gates from outside, so
neither chopper draws supply current.

==========  ========  ===============================================
Cell        Planned   Measured at tt
==========  ========  ===============================================
chop_mod    0         0 (no supply pin)
amp_core    230 uA    251.6 uA (startup, forced-start reference)
chop_demod  0         leakage only
lpf         0         0
bias        35 uA     18.0 uA (startup, forced-start reference)
Total       265 uA    269.6 uA (channel, ``idd_ua``, clocks running)
==========  ========  ===============================================

amp_core carries 210 uA in the stack (40 bias units of 5.25 uA), 21 uA in
the CMFB amplifier, 5.25 uA in the output common-mode reference and 15.75 uA
in the replicas that set the pair's drain and the reference. The supply
current is bound at tt only. It follows the constant-gm bias to 194 uA at
ss_cold and 349 to 354 uA at the hot corners.

Noise
-----

The chopped input-referred density is an estimate from .noise, because
ngspice has no periodic noise analysis. The noise bench takes each device's
output density at fchop, 3 fchop, 5 fchop and 7 fchop in each static clock
phase, refers it to the sense nodes with the core gain at that frequency,
folds it with the square-wave weights

    S^2 = sum over k = 1, 3, 5 of 8 / (pi^2 k^2) S(k fchop)^2 + w7 S(7 fchop)^2

where w7 takes the weight that is left (0.067), and averages the two phases'
powers. The filter resistors are taken at 1 kHz at the channel output and
referred through the channel gain, estimated as the core gain times the
settling factor. amp_core's devices are assigned to the shares by the nets
that they touch, because the extraction renumbers them.

====================================  ========  ========================
Share                                 Planned   Measured at tt (noise)
====================================  ========  ========================
Input pair, thermal and flicker       4.8 nV    3.89 nV
NMOS sinks, fixed and CMFB shares     5.3 nV    6.00 nV
Load resistors                        1.4 nV    0.88 nV
Cascodes                              (none)    0.24 nV
Sense-node bias network and reset     1 nV      0.85 nV
Pair drain and reference replicas     (none)    0.16 nV
bias (common mode, rejected)          1 nV      0.14 nV
chop_mod and the vm source            0.5 nV    0.79 nV and 0.09 nV
chop_demod                            0.3 nV    0.02 nV
lpf, at the amplifier output          (none)    0.22 nV
lpf, first section through gain       5 nV      4.48 nV
lpf, second section through gain      10 nV     10.06 nV
Total                                 13.5 nV   13.22 nV (``density_nv``)
====================================  ========  ========================

The second filter section's resistor is five units of the first's, so its
share is about sqrt(5) times the first's. Ten units would add about 14 nV
and lose the 15 nV/rtHz stretch goal. The total is 11.95 nV/rtHz at ss_cold,
14.04 nV/rtHz at ff_hot and 13.88 nV/rtHz at ss_hot, inside the 25 nV/rtHz
limit and the 15 nV/rtHz stretch goal (``signoff sim signoff/channel.toml
noise --corner C --samples 0``). The sense-node bias
network's share stays between 0.59 and 1.08 nV/rtHz over the four corners.

Residual offset
---------------

The amplifier's own offset sits at DC at its input and is moved to fchop by
the demodulator, so the residual comes from charge injection and clock
coupling that the demodulator folds back to DC: the modulator's edge glitch
at the sense node and the demodulator's injection into the filter. The bench
takes it from the sum of a +2 fF and a -2 fF pair of transients on one
mismatch draw, referred through the gain from their difference.

==========  ===================  ======================================
Cell        Planned (mean, sd)   Measured
==========  ===================  ======================================
chop_mod    20 uV, 10 uV         not split out
amp_core    10 uV, 15 uV         not split out
chop_demod  20 uV, 10 uV         below 0.01 uV, 0.1 uV referred to the input
                                 (chop_demod's own injection row:
                                 at most 6.6 uV at the filter output)
bias        10 uV, 5 uV          not split out
Channel     60 + 3 x 21 uV       4.7 uV with no mismatch (channel,
                                 ``offset_uv``); 16.9 uV as
                                 abs(mean) + 3 sigma of 30 samples
                                 (offset)
==========  ===================  ======================================

The offset row gives 19.1 uV at ss_cold, 17.6 uV at ff_hot and 21.3 uV at
ss_hot against the 150 uV limit. The split among chop_mod, amp_core and bias
has not been measured, because no bench runs the channel with mismatch in
one cell at a time.

amp_core DC output offset
-------------------------

The amplifier is DC coupled from the sense nodes, so its input offset times
its gain of about 20 splits the two outputs, and the CMFB error moves both.
The CMFB error amplifier is a degenerated LVT pair with its wells at
``vdd`` and cascodeless tails, so it stays saturated at every corner and its
error (``cms`` minus ``vocm``) has a mean within 8 mV of zero and a sigma of
13.2 to 14.3 mV over 30 samples at the four corners (``cm_error_mv`` of
``signoff sim signoff/probes.toml headroom --corner C``, schematic). A large
part of that sigma is the mismatch of the tail against the fixed sinks,
which the loop absorbs through its DC transconductance (doc/failures.rst).

The stack is closed against these excursions with the full-scale signal on a
sense node that is not yet centred, the worst case of normal use. Over 30
samples every stack device keeps 61.8 mV or more at tt, ss_cold and ss_hot,
but two ff_hot samples read 44.2 and 44.3 mV against the 50 mV row, which
stands open in signoff/pending (``signoff run signoff/probes.toml``). The
CMFB pair, its tails and the bias cell's cascodes keep 135 mV or more in
every sample (``loop_margin``).

Common-mode loop
----------------

The loop's phase margin is 60.1 to 62.2 deg at the four corners on the
extracted core, and 60.3 deg at the least over the 30 ff_hot mismatch
samples (``make cmfb-samples``). Its DC loop gain is 51.5 to 59.0 dB
(``signoff sim signoff/channel.toml cmfb_loop --corner C``).

Output ripple
-------------

The demodulator moves the amplifier's own output offset to the chopping
frequency, and the two filter poles (9.7 and 22.9 kHz at tt) attenuate it.
The worst peak-to-peak ripple of the differential output over 30 samples is
0.040 mV at tt, 0.027 mV at ss_cold, 0.061 mV at ff_hot and 0.064 mV at
ss_hot against the 0.3 mV row (``ripple`` row of ``signoff run
signoff/channel.toml``).
