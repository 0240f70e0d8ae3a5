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
10 MHz. A 20 kohm res_high_po now joins the sources of the two CMFB input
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
