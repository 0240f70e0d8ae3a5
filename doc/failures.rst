Design failures
===============

Each entry is a failure met while the channel was built, with its cause and
the fix that was made. Attempts on a limit that is still missed are kept here
too, so that you can see what was tried.

Sense nodes pulled toward ground
--------------------------------

The first sense-node bias used two pfet_01v8 devices of W/L 0.42/1 in series
as a pseudo-resistor. Near zero bias that pair measured about 1e15 ohm, so the
junction leakage of the reset switch and of the pair itself (and the
simulator's gmin on every junction) held ``inp`` at 61 mV instead of the
150 mV of ``vcmi``. The devices were changed to W/L 1/0.15, which measured
about 1.5e12 ohm at tt, ss_cold and ff_hot in a two-terminal run, still far
above the 1 Gohm that the sense nodes need. ``inp`` then sits within 5 mV of
``vcmi`` at tt.

CMFB loop close to its non-dominant pole
----------------------------------------

With the CMFB error amplifier's pair undegenerated, the common-mode loop
crossed at 8.3 MHz with 57 degrees of margin at tt, because the CMFB mirror
node (two 4 um diode units feeding four sink units a side) sits near
10 MHz. A 19 kohm res_high_po now joins the sources of the two CMFB input
devices, each fed by its own tail, which lowers the pair's transconductance
about threefold. The crossover moved to about 4 MHz and the margin rose above
70 degrees at tt.

Symbol pin order overriding the netlist port order
--------------------------------------------------

xschem writes a cell's ``.subckt`` ports in the order of the pins in its
symbol, not in the order of the port instances in the schematic. The first
amp_core symbol listed its inputs first, so the netlist came out with ports
in another order than the channel netlist expected. Every symbol now lists
its pins in the cell's port order.

Demodulator PMOS devices that never conduct
-------------------------------------------

The transmission gates were drawn with pfet_01v8_lvt so that both devices
would conduct at the output common mode. They do not: the PMOS of a gate that
is on has its gate at ground and its source at the signal, so its gate drive
is only the 0.4 to 0.65 V common mode. Alone it measured 374 kohm at 0.5 V
and tt, and 97 Mohm at ss_cold. Tying its body to its input did not help
(650 kohm at ss_cold). The gates conduct through their NMOS devices, whose
on-resistance stays between 1.4 and 4.6 kohm over the common-mode range at
tt and ss_cold, which is small against the 240 kohm filter resistor. The
PMOS devices stay in place because, switched by the opposite phase, they
cancel part of the NMOS clock feedthrough, and the offset bench carries the
injection that remains.

Bridge-end glitch from unequal switch speeds
--------------------------------------------

With all four modulator switches equal, the bridge end falling to ``vss``
moved before the end rising to ``vm``, because the ``vm`` switch needs its
gate 0.6 V higher to turn on. The sense node took a 22.7 mV spike at every
edge at tt. The ``vss`` switches were lengthened to 0.45 um, which brought
the spike to about 1.4 mV at tt, 5.9 mV at ss_cold and 4.6 mV at ff_hot.

Sense nodes released before the bias settled
--------------------------------------------

In the first joined run, ``ready`` rose about 1 us after the beta loop
reached 80% of its current, which on a 10 us ramp came before the ramp's end.
The bias currents were still moving with the supply, so the pair's common
source fell by 35 mV after the reset had let go, and the floating sense nodes
followed it through the pair's gate capacitance. The sense-node common mode
was 27.5 mV off ``vcmi`` at tt and 14.9 mV off at ff_hot, 10 us after the
ramp. The ready delay's charging source was cut from W/L 2/1 to 0.42/2, so
``ready`` now rises 2.6 us (tt) to 4.3 us (ss_cold) after the ramp's end, and
the error is below 0.8 mV at every corner. A slow supply ramp can still
assert ``ready`` before the supply is up, which is listed in signoff/pending
with the reset qualification.

Supply current ringing in the start-up bench
--------------------------------------------

At ss_cold the startup bench first reported a bias that never settled. The
bias cell's supply current alternated by 1.4 uA between consecutive time
steps to the end of the run, while its average equalled the forced-start
reference. This is trapezoidal ringing in the currents of the MIM capacitors
that tie internal start-up nodes to ``vdd``. The bench now integrates with
the Gear method, and the bias settles 6.4 us after the ramp at ss_cold.

LVT stack cascodes out of saturation at ff_hot
----------------------------------------------

With ``vbpc`` at 0.45 V (tt), the PMOS cascode on the ``outp`` side kept only
9 mV of Vds - Vdsat at ff_hot during the clock edges, because the LVT
device's gate drive falls to about 0.3 V there. The ``vbpc`` resistor was
lengthened from 370 um to 420 um, which raises ``vbpc`` to 0.51 V at tt. The
least stack margin is now 64 mV at ss_cold and 74 mV at ff_hot, and the input
pair keeps at least 95 mV at every corner.

Input pair out of saturation at ss and 85 C (open)
--------------------------------------------------

A first look at the crossings, outside CI, ran the benches at ff and 85 C
with a 1.7 V supply, where every row held (least stack margin 76 mV, gain
24.33 dB), and at ss with the temperature moved to 85 C
(``signoff sim signoff/channel.toml headroom --corner ss_cold --at
temp=85``). There the input pair loses its saturation margin (-16 mV) and
the amplifier's gain falls to 19.96 dB. The cause is ``vbpc``: it is a bias
current through res_high_po, so it rises with temperature, while the pair's
common source falls with the pair's threshold. At ss both effects push the
pair's drain up against its source.

One fix was tried in a scratch copy: ``vbpc`` made inside amp_core by a
replica of the pair (gate at ``vcmi``) and of the LVT cascode at their own
current densities, less a resistor drop. It held ss at 85 C (89 mV) but cut
the pair's margin to 20 mV at ss_cold and the cascode's to 30 mV at ff_hot,
because the sense nodes' DC level at ss_cold sits about 75 mV below
``vcmi`` in simulation, where the pseudo-resistors meet the simulator's
junction gmin. The design keeps the resistor-made ``vbpc`` for now, and the
case stays in signoff/pending with the crossing runs.
