Error budget
============

This budget splits the specification's supply current, chopped input-referred
noise, residual offset and gain window across the six cells. The planned
column is the allocation that the cells were sized to. The measured column
comes from the typical corner (tt, 1.8 V, 27 C) with chop_mod, amp_core and
chop_demod extracted and lpf, servo and bias as schematics, and each figure names the bench that made it. The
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
gm R_L                +27 dB    +26.74 dB (amp_ac, low-frequency gain with
                                the servo's integrator held)
Cin                   500 fF    523 fF a side with its wiring (amp_ac,
                                ``cin_ff``)
Capacitive division   -0.8 dB   -0.20 dB (1 pF against 1.023 pF)
Bandwidth             9 MHz     8.17 MHz (amp_ac, ``bw_mhz``)
Settling loss         -0.6 dB   -0.70 dB (4 tau / T = 0.078)
Demodulator and LPF   -0.2 dB   +0.02 dB (channel, ``gain_db`` against
                                ``amp_gain_db``)
Predicted channel     25.3 dB   25.86 dB from the terms above
Channel gain          22-28 dB  25.83 dB (channel, ``gain_db``)
====================  ========  ==========================================

The offset servo costs 0.25 dB of channel gain at tt (26.04 dB before it,
25.79 dB with it, both before the bias and CMFB changes), against the
0.002 dB that its loop alone gives at 10 kHz. Its correcting stage's output
resistance and its input resistors load R_L, which shows as 0.10 dB in the
low-frequency gain and the bandwidth, and the rest is lost at the chopping
frequency. Over corners the gain row reads 25.73 dB at ss_cold, 25.54 dB at
ff_hot and 25.58 dB at ss_hot, and over 30 mismatch samples at the four
corners it stays between 25.30 and 26.26 dB. The bandwidth is 7.48 MHz at
ss_cold and 8.99 to 9.03 MHz at the hot corners, and Cin is 513 to 545 fF
(``signoff sim signoff/channel.toml channel amp_ac --corner C`` and
``offset --samples 30``).

Supply current
--------------

The clock pair drives the modulator and demodulator gates from outside, so
neither chopper draws supply current.

==========  ========  ===============================================
Cell        Planned   Measured at tt
==========  ========  ===============================================
chop_mod    0         0 (no supply pin)
amp_core    230 uA    253.2 uA (startup, forced-start reference)
chop_demod  0         leakage only
lpf         0         0
servo       12 uA     10.7 uA (channel ``idd_ua`` with and without it)
bias        35 uA     28.5 uA (startup, forced-start reference)
Total       277 uA    292.6 uA (channel, ``idd_ua``, clocks running)
==========  ========  ===============================================

amp_core carries 210 uA in the stack (40 bias units of 5.25 uA), 21 uA in
the CMFB amplifier, 5.25 uA in the output common-mode reference and 15.75 uA
in the replicas that set the pair's drain and the reference. The servo's
correcting tail is two of the same units, and two sink units return it, so
the CMFB's share of the sinks is unchanged. The bias cell's tail reference is
three tail units fed by three sink units, 13 uA more than a single unit
(amp_core DC output offset, below). The supply current is bound at tt only.
It follows the constant-gm bias to 210 uA at ss_cold and 379 to 383 uA at
the hot corners.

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
Input pair, thermal and flicker       4.8 nV    3.88 nV
NMOS sinks, fixed and CMFB shares     5.3 nV    6.01 nV
Load resistors                        1.4 nV    0.88 nV
Cascodes                              (none)    0.24 nV
Sense-node bias network and reset     1 nV      0.85 nV
Pair drain and reference replicas     (none)    0.15 nV
bias (common mode, rejected)          1 nV      0.13 nV
chop_mod and the vm source            0.5 nV    0.79 nV and 0.09 nV
chop_demod                            0.3 nV    0.02 nV
servo                                 1 nV      1.53 nV
lpf, at the amplifier output          (none)    0.22 nV
lpf through the channel gain          5 nV      4.50 nV
Total                                 9 nV      8.71 nV (``density_nv``)
====================================  ========  ========================

The servo's share is over its allocation. Its loop is far below the
chopping frequency, so what reaches the signal is the white noise of the two
sink units that return its correcting current into the outputs (about
1.2 nV/rtHz) and of its degenerated pair. The sinks are the stack's own
unit, so taking the same current from amp_core's fixed sinks would add the
same noise. The total is 7.85 nV/rtHz at ss_cold, 9.12 nV/rtHz at ff_hot and
9.12 nV/rtHz at ss_hot, inside the project's 10 nV/rtHz noise budget row,
the 25 nV/rtHz limit and the 15 nV/rtHz stretch goal (``signoff sim
signoff/channel.toml noise --corner C``). The servo's share is 1.40 to
1.58 nV/rtHz and the sense-node bias network's 0.59 to 1.09 nV/rtHz over
the four corners.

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
Channel     60 + 3 x 21 uV       0.27 uV with no mismatch (channel,
                                 ``offset_uv``); 10.3 uV as
                                 abs(mean) + 3 sigma of 30 samples
                                 (offset)
==========  ===================  ======================================

The offset row gives 11.1 uV at ss_cold, 8.7 uV at ff_hot and 12.4 uV at
ss_hot against the 150 uV limit. The split among chop_mod, amp_core and bias
has not been measured, because no bench runs the channel with mismatch in
one cell at a time.

amp_core DC output offset
-------------------------

The amplifier is DC coupled from the sense nodes, so its input offset times
its gain of about 20 splits the two outputs (sigma near 19 mV over 30
samples), and the CMFB error moves both. The offset servo removes the
differential part (Offset servo, below). The CMFB error (``cms`` minus
``vocm``) has a sigma of 7.9 to 8.9 mV and a mean of +2.6 to +11.2 mV over
30 samples at the four corners (``cm_error_mv`` of ``signoff sim
signoff/probes.toml headroom --corner C --samples 30``, schematic). Two
changes brought the sigma down from 13.2 to 14.3 mV:

- The tail is mirrored from three of its own 8/1 units, fed by three of the
  fixed sinks' 8/4 units, two of them at the sinks' drain voltage under an
  8/1 cascode. A single 8/1 reference and a 7.8/4 feed had set the tail
  against the sinks with a sigma of about 2.6%. This costs 13 uA at tt.
- The CMFB pair ME3 and ME4 has eight times its former area (four 8/1
  fingers each), because the LVT pair's offset (10.9 mV um a device)
  reaches the output common mode almost whole.

The positive mean comes from the tail reference's feed device M12, which
runs at ``vbpcas`` without a cascode and 1.5 to 2.7% high. A ``vocm`` shift
was weighed against it and not made: over these samples the least margin
moves by 1 to 3 mV at the most either way, because the PMOS and NMOS
cascodes now bound the window at ff_hot from both sides and the pair and
sinks bound it at the other corners.

The stack is closed against these excursions with the full-scale signal on a
sense node that is not yet centred, the worst case of normal use. Over 30
samples every stack device keeps 53.9 mV or more (ss_cold sample 15), with
57.4 mV at ff_hot, 64.8 mV at ss_hot and 70.1 mV at tt, against the 50 mV
row. The CMFB pair, its tails and the bias cell's cascodes keep 134 mV or
more in every sample (``loop_margin``).

Common-mode loop
----------------

The loop's phase margin is 67.9 to 71.0 deg at the four corners on the
extracted core, and its DC loop gain is 47.2 to 51.2 dB (``signoff sim
signoff/channel.toml cmfb_loop --corner C``). The bias cell's vbp line
carries a 25 kohm resistor (R13) between its diode and the mirrors: the
arrayed tail reference made the line stiffer, which cost the CMFB 11 to
15 deg until the line was filtered again (doc/failures.rst).

Offset servo
------------

A slow differential loop around amp_core nulls the amplifier's output DC
level, which the demodulator would otherwise turn into ripple. Its sensing
stage is an nfet_01v8 pair in weak inversion (two 30/20 devices at about
15 nA each), fed from the outputs through 500 kohm so that its gate
capacitance does not load them at the chopping frequency, with NMOS
cascodes and a pfet_01v8 mirror of five stacked 4/20 devices. It integrates
on 5.5 pF of MIM between its integrator node and its reference, the two
gates of the correcting pair. The correcting stage is an LVT PMOS pair on two of the
stack's tail units, degenerated by 23 kohm a side, whose drains are the
amplifier outputs; two of the stack's sink units return its current, so the
CMFB keeps its share. Its currents come from ``vbp`` and ``vbn``, so it
follows the bias and stops with it. In power-down a PMOS header cuts its
diode stacks from ``vdd`` and three NMOS switches pull the integrator,
reference and mirror nodes to ``vss``, so that they come back from below,
where the stacks conduct hard, after a wake-up (Design failures, section
Servo nodes slewing back after power-down).

==========================  ==============  ===============================
Figure                      Budget          Measured
==========================  ==============  ===============================
Unity-gain frequency        1.2 to 10 kHz   3.34 to 4.45 kHz
                                            (``servo_loop``)
Phase margin                60 deg or more  72.3 to 73.4 deg
                                            (``servo_loop``)
Loop gain at 1 Hz           (integrator     67.3 to 68.9 dB
                            1,000 or more)
                                            (``servo_loop``)
Forced offset, 1 mV at the  (sign check)    5.9 to 7.2 uV at the output,
input                                       against about 21 mV open loop
                                            (``servo_loop``)
Residual, abs(mean) +       1.5 mV or less  1.03 to 1.10 mV, mean 0.19 to
3 sigma, 30 samples                         0.24 mV (``offset``)
Noise share                 1 nV/rtHz       1.40 to 1.58 nV/rtHz, over
                                            (``noise``)
Supply current              12 uA or less   10.7 uA at tt
Area                        5,000 um2       not drawn; 2,575 um2 of gates
                                            and about 950 um2 of resistor
                                            strips, with its 2,700 um2 of
                                            MIM to be drawn over them
==========================  ==============  ===============================

The figures cover the four corners (``signoff sim signoff/channel.toml
servo_loop noise --corner C``). The correction range is the correcting
tail's 10.5 uA across R_L, about +-140 mV of differential output at tt,
against an unservoed offset of 47.5 mV in the worst of 30 samples.

Output ripple
-------------

The demodulator moves whatever DC level the amplifier outputs carry to the
chopping frequency, and the filter's single pole leaves a triangle of about
D T / (2 tau) for a level D. With the servo the level is the servo's
residual, and the ripple is read with the sense nodes started centred. The
worst peak-to-peak ripple of the differential output over 30 samples is
0.072 mV at tt, 0.064 mV at ss_cold, 0.077 mV at ff_hot and 0.085 mV at
ss_hot against the 0.3 mV row (``ripple`` row, ``signoff sim
signoff/channel.toml offset --corner C --samples 30``). The residual leaves
about 0.03 mV of that, and most of the rest is the demodulated settling
edges of the signal itself.

Low-power mode
--------------

With ``lp`` high the bias current falls to r of normal, and R_L grows from
60 um to 131 um. The gain keeps its normal value only if the load's ratio
makes up for the transconductance, the capacitive division and the
settling at 500 kHz together. The terms at tt come from the bias_modes bench
(schematic) and from amp_ac, amp_ac_lp, mode_step and noise_lp (extracted)
in the CI run on a8faba8, as do the figures below:

========================  ===========  ===========  ==========
Term                      Normal       Low power    Ratio
========================  ===========  ===========  ==========
Bias current ratio r                                0.431
Pair gm                   1647 uS      759 uS       0.461
R_L                       60 um        131 um       2.183
Cin a side                525 fF       484 fF
Bandwidth                 8.15 MHz        3.60 MHz
Settling loss 4 tau / T   0.078        0.089
Channel gain (mode_step)  25.83 dB         25.80 dB         -0.036 dB
========================  ===========  ===========  ==========

gm R_L alone would put the low-power gain 0.06 dB above normal, the smaller
Cin another 0.35 dB, and the slower settling takes 0.10 dB off. The rest,
about -0.34 dB, is the load of the filter and the servo, which stay the
same while R_L doubles. That is why R_L's unit was set from the extracted
gain of both modes rather than from these ratios. The step is -0.036 to +0.013 dB
at the four corners.

The supply current in low-power mode is 126.5 uA at tt (``mode_step``,
``idd_lp_ua``), against 135 uA. bias draws 12.3 uA and amp_core 109.3 uA
(bias_modes, schematic), and the servo and the sense-node legs the rest.

The chopped input noise is 12.50 nV/rtHz at tt (noise_lp), against 25 nV/rtHz.
Every device runs at about 0.43 of its normal current at the same width,
so the sinks give 9.60, the pair 5.36, the filter 4.86 and the
servo 2.49 nV/rtHz. The ripple over 30 samples is 0.178 mV at worst, where the
residual's triangle doubles with the period.

Power-down
----------

With ``pd`` high every bias line is forced to its rail, so only leakage
flows: 0.99 to 1.30 nA in normal mode and 1.00 to 46.2 nA with ``lp`` high over
the four corners (wake_up and wake_up_lp, a transient with the supply ramped
while ``pd`` is high). The largest, at ff_hot with ``lp`` high, is 45 nA of
off-state leakage in the PMOS of amp_core's ``lp`` inverter (MLI1, 1/0.15),
read from an operating point of the channel with its supply split by cell.
The inverter draws it in low-power mode whether ``pd`` is high or not. A
longer MLI1 would cut it, and is left for the redrawn amp_core.
