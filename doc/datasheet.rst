saiga-chop datasheet
====================

saiga-chop is a chopper-stabilized readout channel for a differential
capacitive MEMS accelerometer in the SKY130 PDK, supplied from 1.7 to 1.9 V
and specified from -40 to 85 C. The channel drives the two ends of the
sensor's half-bridge in antiphase between ground and ``vm`` at the 1 MHz
chopping clock, so a capacitance imbalance dC appears at the sense node as a
square wave of 2 dC Vm / (2C0 + Cp + Cin) peak to peak. A fully differential
telescopic cascode amplifier with resistive loads amplifies it, a
transmission-gate demodulator on the same clock folds it back to DC, and an
RC low-pass with its pole near 10 kHz removes the amplifier's own flicker
noise, which the demodulator has moved to the chopping frequency. A slow
offset servo around the amplifier nulls the DC level at its outputs, so
that the demodulator has no offset to turn into output ripple. The
amplifier input is never switched, and there is no trim.

In the CI sign-off run (``make signoff``), at tt the channel gain is 25.8 dB
over Vsense / 2, the chopped input noise is 8.7 nV/rtHz, the residual offset
stays within 13 uV (mean plus or minus 3 sigma) at every corner, and the
channel draws 293 uA. The amplifier core
and both choppers are drawn, and these figures simulate their extracted
layouts. The section on electrical characteristics gives every figure with
its corner spread and source.

Pins
----

============  =========  ===================================================
Pin           Direction  Function
============  =========  ===================================================
vdd, vss      supply     1.7 to 1.9 V
clk, clkb     input      1 MHz chopping clock and its complement (500 kHz
                         with ``lp`` high), 0 to vdd
vm            input      0.6 V bridge excitation
vcmi          input      0.15 V input common mode
rst           input      high holds both sense nodes at ``vcmi``
lp            input      high selects low-power mode
pd            input      high powers the channel down, and wins over ``lp``
                         and ``rst``
ready         output     high once the bias has settled, in either mode
exc_a, exc_b  output     bridge ends, driven between vss and vm
inp           input      sense node
inn           input      dummy node, 500 fF to vss
aoutp, aoutn  output     chopped amplifier outputs
outp, outn    output     filtered channel outputs
============  =========  ===================================================

For dC > 0, ``outp - outn`` is positive. ``exc_a`` carries ``vm`` while
``clk`` is high, and the demodulator passes the amplifier straight through in
that phase.

Operating conditions
--------------------

These are the conditions under which every figure below was simulated,
except the ready times of the startup bench, which loads ``ready`` with
10 fF (Power-up and reset).

=====================  =====================================================
Quantity               Condition
=====================  =====================================================
Supply                 1.7 to 1.9 V
Temperature            -40 to 85 C
Chopping clock         1 MHz (500 kHz in low-power mode), 50% duty, through
                       200 ohm, 2 ns edges
Mode inputs            rst, lp and pd through 1 kohm with 2 ns edges, and
                       50 fF on ready
vm                     0.6 V through 50 ohm
vcmi                   0.15 V through 10 kohm
Sensor                 C0 = 100 fF a arm, Cp = 300 fF at the sense node
Dummy on inn           500 fF (2C0 + Cp)
Full scale             dC = +-5 fF
Loads                  1 pF on each of aoutp, aoutn, outp and outn
=====================  =====================================================

The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high resistors and
capacitors), ff_hot (1.9 V, 85 C, low resistors and capacitors) and ss_hot
(1.7 V, 85 C, low resistors and capacitors).

Power-up and reset
------------------

Hold ``pd`` high through the supply ramp and release it once ``vdd``,
``vcmi``, ``vm`` and both clock phases are valid. With ``pd`` low through
the ramp, the servo's integrator starts at the supply, and the servo's
current and the output settle far more slowly than after a wake-up from
``pd`` (Power-down below). Raise ``rst`` with the supply and hold it until
the same sources are valid. While ``rst`` is high, and until the bias cell
asserts its internal ``ready``, both sense nodes are held at ``vcmi``.

The startup bench ramps the supply over 10 us with ``pd`` low and runs the
bias cell, the amplifier, the demodulator and the filter, without the
servo, with 10 fF on ``ready``. There, ready rises 3.5 to 6.7 us after the
end of the ramp and 3.5 to 5.6 us after the bias cell's own current has
settled, and the bias cell's and the amplifier's supply currents are within
1% of their operating points at most 7.4 us after the ramp's end (all four
corners). The 50 fF on ``ready`` of the operating conditions delays ready
further, because its pull-up is a current-starved device. After a ramp with
``pd`` low the servo's current settles later than the others, because its
integrator starts at the supply. After the release the sense nodes are held
by a bias network of about 1 Gohm, so their common mode needs no refresh.

The demodulated output is valid within a few chopping periods of the release.
The filtered output follows the filter's pole, 10.0 kHz at tt, 8.2 kHz at
ss_cold, 12.6 kHz at ff_hot and 13.0 kHz at ss_hot (``signoff sim
signoff/channel.toml lpf_ac --corner C``). Its time constant is 12.2 to
19.4 us, so the filter's own 0.1% settling takes 135 us at ss_cold. The
output reaches 0.1% only once the sense nodes have centred: a release
leaves them off centre by dC Vm / Ctot, and the bias network recentres them
over about a millisecond. After a wake-up from ``pd`` the offset servo
(unity gain at 3.3 to 4.4 kHz) removes the DC level that the release leaves
at the amplifier outputs with a time constant of about 40 us, and the
ripple that it causes with it. After a supply ramp with ``pd`` low it does
not, because the servo then starts from the supply. If a source arrives
after ``rst`` has been released, the sense nodes recover through the bias
network within a few milliseconds, and the gain read 20 us after the
release differs by 0.05 dB or less from normal operation (power_order bench
at ss_cold).

.. image:: startup.png
   :alt: Supply, ready, bias and amplifier currents, and the sense-node common
         mode during a 10 us supply ramp at tt and ss_cold

Low-power mode
--------------

Raise ``lp`` to halve the supply current. The figures in this section and
the next come from the CI run on a8faba8. The bias cell switches a second
unit into R_B, so every bias current falls to 0.42 to 0.44 of its normal
value, and every resistor that sets a level from a mirrored current switches
a unit with it, so the telescopic stack keeps its margins. The load R_L
gains a unit that keeps the gain within 0.04 dB of the normal mode's at
every corner. Run the chopping clock at 500 kHz in this mode, because the
amplifier's output pole halves with its current, and change ``lp`` and the
clock rate together at a chop-period boundary. When ``lp`` falls, ``ready``
falls while the bias re-settles, the hold recentres the sense nodes, and
the output is within 1% of the settled normal-mode output 67 to 83 us after
the change (tt and ss_cold, mode_change_normal bench). When ``lp`` rises,
the output falls more than 1% below the settled low-power output and stays
there for longer than 200 us at tt and ss_cold: 292 us at tt, and at
ss_cold it is still 2.4% low 300 us after the change (mode_change bench).
The tail current falls, so the input pair's common source drops and carries
the sense nodes' common mode down through the pair's gate capacitance, and
that common mode returns only through the bias network. The project row
for raising ``lp`` is unmet and stands in the pending list. Both benches
start centred in the old mode at +2 fF and read the output against the
settled output of the new mode at the same corner.

The noise rises to 12.5 nV/rtHz at tt, because the devices' currents fall
while their widths stay, and the bandwidth into the channel's load is
3.3 to 3.9 MHz. Every other figure is in the characteristics table below, with its
spread over the four corners.

Power-down
----------

Raise ``pd`` to stop every current. The bias loop is held off and its
start-up cannot kick, ``ready`` falls, both sense nodes are held at
``vcmi``, and the servo stops with the bias. The channel then draws
47 nA or less at every corner, and both outputs fall toward ``vss`` (46 mV
at tt 18 us after ``pd`` rose, 36 mV with ``lp`` high). ``pd`` wins over
``lp`` and ``rst``. After ``pd`` falls, ``ready`` rises about 10 us later and
releases the sense nodes. The channel output is then within 1% of its
settled value 68 to 103 us after the wake-up into normal mode and 73 to
100 us into low-power mode. The sense nodes start at ``vcmi``, not centred,
and the servo removes the level that this leaves at the amplifier outputs.
Until it has, the output carries more than 0.3 mV of ripple at the chopping
frequency: for 47 to 62 us after a wake-up into normal mode and 99 to
127 us into low-power mode (``signoff sim signoff/channel.toml wake_up
wake_up_lp --corner C --samples 0``, and the CI run on a8faba8). Average the output over whole chop
periods in that time, or wait for it.

================  ====  ====  =========================================
Mode              pd    lp    Supply current at tt
================  ====  ====  =========================================
Normal            0     0     292.6 uA
Low-power         0     1     126.5 uA
Power-down        1     any   1.1 nA
================  ====  ====  =========================================

Electrical characteristics
--------------------------

Min and Max are taken over tt, ss_cold, ff_hot and ss_hot, and over 30 fixed-seed
mismatch samples where the row has them. Typ is the tt value, or the mean of
its samples. The source column says what was simulated:

- extracted: the drawn chop_mod, amp_core and chop_demod, extracted with
  capacitance only, with the bias, filter and servo cells as schematics;
- schematic: every cell from its schematic, for the rows that read device
  probes, which extraction renumbers;
- model: the real-number model of the section below, with parameters from
  block runs at the same corner.

The noise density is an estimate from .noise, because ngspice has no periodic
noise analysis. It is the extracted core's input density at the chopping
frequency and its odd harmonics, weighted by the square wave's coefficients,
plus the bias network and the filter resistors referred through the gain. The
offset is untrimmed.

.. include:: characteristics.rst

Every stack device keeps 50 mV or more of Vds - Vdsat in each of the 30
mismatch samples at the four corners, read with the full-scale signal on a
sense node that is not yet centred, as just after a release. The offset
servo removes the amplifier's own output offset from that excursion, and
the output common mode spreads with a sigma of 8 to 9 mV.

The table is generated from the values that ``signoff run`` leaves for each
configuration. ``bash .ci/run`` makes it on every landing. The committed
table comes from the CI run on a8faba8.

Typical curves
--------------

The channel's demodulated output for dC = +2 and -2 fF at tt, with the
amplifier output behind it, shows the settling of each half period. The
difference of the two averages over Vsense / 2 is the channel gain.

.. image:: demodulated.png
   :alt: Demodulated output for +2 and -2 fF at tt

The amplifier core's response with its loads (the demodulator, the filter and
1 pF a side, with the servo's integrator held) falls by 3 dB at 7.5 to
9.0 MHz.

.. image:: amp_ac.png
   :alt: Amplifier core magnitude and phase at the four corners

The noise shares show which blocks set the input noise at each corner.

.. image:: noise_shares.png
   :alt: Input-referred noise shares by block at the four corners

The model's output over the full scale of +-5 fF stays within 0.02% of full
scale from a straight line at every corner.

.. image:: model_transfer.png
   :alt: Model output and its deviation from a straight line against dC at tt

Application notes
-----------------

Input common mode
  Set ``vcmi`` to 0.15 V from a source of 10 kohm or less. That level keeps
  every device of the telescopic stack saturated at 1.7 V, ss and -40 C.
  The sense nodes take their DC from ``vcmi`` through the bias network, so
  the sensor needs no DC path of its own.

Sensor and dummy
  The amplifier's input capacitance (513 to 544 fF at 1 MHz) is matched to
  2C0 + Cp = 500 fF. A sensor with other values changes the gain through the
  division by 2C0 + Cp + Cin. The dummy on ``inn`` should then equal 2C0 + Cp
  of the sensor used, so that both amplifier inputs see the same
  capacitance.

Loads
  The bandwidth row holds with 1 pF on each amplifier output. A heavier load
  on ``aoutp`` or ``aoutn`` slows the settling of each half period and lowers
  the gain. Keep wiring on ``inp`` and ``inn`` short and alike, because it
  adds to Cin.

Next stage
  ``outp`` and ``outn`` are the ends of a 32.7 pF MIM capacitor behind two
  res_high_po resistors of about 240 kohm each. The next stage must present
  a differential DC resistance above 0.5 Gohm to keep the gain loss below
  0.1%, and at most 1 pF a side. A switched-capacitor input takes its charge
  from the 32.7 pF, which the resistors recharge with a time constant of
  about 16 us, so keep its sampling capacitor below about 30 fF for a 0.1%
  step.

Real-number model
-----------------

model/channel.sv is a real-number SystemVerilog model of the channel with the
same pins. ``inp`` and ``inn`` carry the sensor's open-circuit voltage at each
sense node, that is, the charge that the bridge injects divided by the
sensor's own capacitance. The model divides it by ``csensor + cin`` itself.
Every figure is a parameter:

============  ===========================================================
Parameter     Meaning
============  ===========================================================
gain          amplifier DC differential gain through the demodulator, V/V
pole          amplifier single pole, Hz
cin           amplifier input capacitance a side, F
csensor       sensor capacitance at each sense node (2C0 + Cp), F
filter_pole   output low-pass pole, Hz
offset        residual input offset, V
ripple        output ripple at the chopping frequency, V
ripple_phase  its phase after the rising edge of ``clk``, rad
cubic         a3 / a1 of the amplifier's static transfer, 1/V2
noise         input noise density, V/rtHz
output_cm     output common mode above vss, V
step          time step, s (a whole number of picoseconds)
seed          seed of the noise source
============  ===========================================================

The model bench (``signoff sim signoff/channel.toml model --corner C``) makes
the parameters from block runs at the corner and then runs the model in
Icarus Verilog:

- the gain at 100 Hz, the pole from the phase at 1 MHz, Cin at 100 Hz and
  the output common mode from the core with its loads (benches/model_core.spice);
- the cubic term from the core's static transfer over the sense-node swing
  of the +-5 fF full scale;
- the noise density from the noise bench's deck and fold;
- the residual offset and ripple from a short transient of the whole channel
  at +2 and -2 fF, which also gives the transistor channel gain.

The gain is read at 100 Hz because the filter capacitor holds the
demodulated level and draws no current on average, and the pole at 1 MHz
because the filter capacitor is a short there. The core deck holds the
offset servo's integrator at its operating point, because below its
unity-gain frequency the servo would cancel the gain that the model needs.
The model's channel gain lies 0.22 to 0.24 dB above the transistors' at the
four corners, and the limit is 0.5 dB. The model does not carry the
servo's load on the amplifier outputs at the chopping frequency, which
costs the transistors about 0.15 dB. The full-scale sweep runs with the noise source off,
because a four-period average of the noise is about 0.1% of full scale.

model/channel_run.sv runs the model on the bench sensor (C0 = 100 fF,
Cp = 300 fF, Vm = 0.6 V). Compile it with the parameters and run it with the
stimulus as plusargs::

    iverilog -g2012 -s channel_run -Pchannel_run.gain=22.46 ... \
        -o run.vvp model/channel.sv model/channel_run.sv
    vvp -n run.vvp +vdd=1.8 +dcap_start=2e-15 +dcap_step=-4e-15 \
        +levels=2 +hold=7 +out=run.txt

Level k holds dC = dcap_start + k dcap_step for ``hold`` whole periods, and
``+reset=T`` holds ``rst`` high for the first T seconds. The file has one row
a step with the columns ``time dcap demodulated output``. The model's own
testbench, model/channel_tb.sv, checks the output's sign, the gain and
filter pole against the parameters, the offset, the cubic term, the noise,
the ripple, the rails and a reset from unknown inputs (``make modeltest``, and
tests/model.test in ``make tcltest``).

The model leaves out the bias start-up and ``ready``, the clock feedthrough
other than the residual offset and ripple, and the sense-node bias network,
so out of reset its sense nodes keep their DC.

Sign-off and generated files
----------------------------

The channel has no logic, because both clock phases and the mode inputs come
from the system, so it has no OpenROAD flow and no logic fault. Three
circuit faults are planted in the bias cell, which stays schematic: a cut
start-up path, caught by the start-up row; R_B with one of its two units
left out, caught by the channel gain row and the model's own gain row at
every corner and by the stack margin row without mismatch; and R_B's
low-power switch driven from the inverted mode line, caught by the
low-power supply row. The layout fault, one input-pair finger wired to the
other side, is caught by amp_core's LVS.

These files are generated from what the last ``make signoff`` left in
build/signoff, and are committed with their generators:

=====================  =================================================
File                   Generator
=====================  =================================================
characteristics.rst    scripts/plots/characteristics.tcl (``make characteristics``)
demodulated.png        scripts/plots/curves.tcl (``make curves``)
amp_ac.png             scripts/plots/curves.tcl
noise_shares.png       scripts/plots/curves.tcl
startup.png            scripts/plots/curves.tcl
model_transfer.png     scripts/plots/curves.tcl
amp_core.png           scripts/plots/layout_png.py (``make layout-pictures``)
chop_mod.png           scripts/plots/layout_png.py
chop_demod.png         scripts/plots/layout_png.py
=====================  =================================================

``make plots`` draws them all. The layout pictures are drawn with KLayout's
Python module from the GDS that the Magic scripts write, which is the one
script of the project that is not Tcl, because KLayout scripts only in Python
and Ruby.

.. image:: amp_core.png
   :alt: amp_core layout

.. image:: chop_mod.png
   :alt: chop_mod layout

.. image:: chop_demod.png
   :alt: chop_demod layout
