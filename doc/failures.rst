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
assert ``ready`` before the supply is up, which the ``rst`` input now covers,
because the system holds ``rst`` until the supply and every source are valid.

That fix left ``ready`` rising before the bias cell's own current had settled
into 1%: 2.44 us after the ramp against 4.57 us at tt, and 0.51 against
2.32 us at ff_hot. The cause was the ready chain itself. The Schmitt trigger
drew up to 14 uA of crowbar current while the delay node crossed its
thresholds, and the 0.41 uA that charged the delay capacitor stopped only
when ``ready`` rose, so the cell's current could not settle before ``ready``.
The charging source is now W/L 0.42/16 (about 50 nA) into a 9.2 um square
C3, and the trigger and the ready pull-up are starved by M35, M36 and M37 to
about 60 nA each, so that no step of the ready chain leaves the 1% band. The
bias cell now settles within 1.1 us of the ramp's end and ``ready`` rises 3.0
to 6.3 us after it (``signoff sim signoff/channel.toml startup --corner C
--schematic``). The rising edge of ``ready`` takes 0.4 us.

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

Input pair out of saturation at ss and 85 C
-------------------------------------------

With ``vbpc`` made as a bias current through res_high_po, the input pair lost
its saturation at ss and 85 C (-16 mV, 19.96 dB of amplifier gain). A first
replica attempt failed at ss_cold because the sense nodes' DC level was then
set by gmin. Once the sense-node bias was defined, ``vbpc`` came from a
replica of one pair finger and one cascode finger, and the pair's margin is
now 65 to 113 mV at the four corners.

Weak-inversion bias network far below its target resistance
-----------------------------------------------------------

The first sense-node bias network set the gate of a W/L 0.42/16 device with a
replica of W/L 0.5/0.5 fingers. Short and long devices differ in threshold,
so the network measured 30 to 115 Mohm instead of about 1 Gohm, with the
wrong temperature trend. The replica is now 150 fingers of the bias device
itself, which gives 1.26 Gohm at ss_cold and 0.55 Gohm at ff_hot. A 20 um
long device also failed its operating point at ss, so the devices are 16 um.

Series bias devices that add noise
----------------------------------

Three bias devices in series reached the DC target with fewer replica units,
but the gate capacitance of each inner node grounds it at 1 MHz, so the sense
node saw only the first device. The network's noise share was 2.2 nV/rtHz
against 1.5. One device a side brings it to 0.61 to 1.14 nV/rtHz.

Bias-network gate precharged from a current
-------------------------------------------

The replica gate ``vgb`` carries about 9 pF and a few nA, so it settles in
hundreds of microseconds. A first precharge fed one bias unit into it during
the reset. That current flowed through the replica into ``vcmi``, which rose
70 mV behind its 10 kohm source, and the gate's step at the release coupled
into the sense nodes, which sat 13 to 23 mV off ``vcmi`` 10 us after the ramp.
``vgb`` is now switched to ``vocm``, which lies within 30 mV of its settled
level, and the error is 1.9 to 2.5 mV.

Operating point lost in the bias network
----------------------------------------

With nodes held at nanoamperes, ngspice's Newton iteration failed in some
mismatch samples and fell back to a transient operating point that had not
settled, which left the bias network's gate at ``vcmi``. A 1e13 ohm shunt on
every node, set in signoff/channel.toml, lets the operating point converge.

CMFB slow path with a resonance
-------------------------------

All of the fixed sink current was first moved under the CMFB through a
res_high_po and the sink gates' capacitance. That raised the loop's DC gain
to 65 dB but gave a sharp peak near 400 kHz with a phase step beyond -180
degrees, and the margin bench refused it. Half of the fixed sink now stays on
``vbn``, and the loop has 64 to 67 degrees at the four corners.

Stack margin under mismatch (open)
----------------------------------

Attempt 1, on the repaired stack: over 30 samples with the full-scale signal,
3 samples at ff_hot (least 37.8 mV, the NMOS and LVT cascodes) and 3 at
ss_cold (least 48.4 mV, the input pair) fall below 50 mV
(``signoff sim signoff/channel.toml headroom --corner C``). The output
common-mode error and the pair's offset times the gain are the excursions
that remain.

Demodulator guard rings closer than the contact spacing
-------------------------------------------------------

At the pitch that lines the NMOS devices up with the wider PMOS rings above
them, neighbouring NMOS guard rings of chop_demod were 30 nm apart and their
contacts 60 nm apart, below the 0.17 um rule. The script drops the ring
contacts on one side of each gap and fills the gap with tap and local
interconnect, so the rings merge.

Injection below the simulator's charge tolerance
------------------------------------------------

The demodulator injects about 1 fC per edge, below ngspice's default chgtol
of 10 fC, so the step control ignored it and the injection figure moved by
up to 50% between runs. The demod_injection bench sets gear integration,
reltol 1e-5, chgtol 1e-19 and a 2 ns step, which reads within 0.2% of a run
with tolerances ten times tighter.

Kit contact generators in micron units
--------------------------------------

The kit's ``sky130::subconn_draw`` and ``sky130::mcon_draw`` read the box in
internal units. After ``units microns`` they refused the box as too narrow
and drew nothing, so the chop_mod script switches to internal units around
those two calls.

amp_core layout: a bias jog across a sink bus
---------------------------------------------

In the first amp_core layout a metal2 jog from the CMFB loads ME5 and ME6 ran
at the height of the NMOS cascode row's ``sn1`` and ``lsn`` bus, which
shorted ``vcmfb`` to both. ME5 and ME6 were moved so that the jog runs through
free space.

amp_core layout: vias that Magic dropped
----------------------------------------

Magic dropped via3 cuts smaller than 0.32 um without an error in the GDS
("no room for contacts"), which left the ``vdd`` and ``vss`` rails open. It
dropped one more where a resistor head's centre lay off the 5 nm grid. Every
via3 is now 0.32 um and every via centre is snapped to the grid.

amp_core layout: sources tied only through the substrate
--------------------------------------------------------

LVS refused the reset logic's NMOS sources, which reached ``vss`` only through
their p-tap rings and the substrate. The rings are now joined in metal to the
``vss`` network.

amp_core layout: output trunks shorted to the load heads
--------------------------------------------------------

The output trunks had vias where they only pass over the ``cms`` heads of the
load resistors, which shorted ``outp``, ``outn`` and ``cms``. Those crossings
now have no via.

amp_core layout: small pads and alternating gate contacts
---------------------------------------------------------

Magic's rules failed on unused gate pads below the metal1 minimum area and on
a via1 over a 0.23 um strip (via.5a). Every unused pad is lengthened and every
via1 has its own metal1 pad. With nf above 1 and L below 0.26 um the kit's
generator alternates the poly contacts, which broke the gate straps of the
reset NAND, so those devices are drawn as single-finger groups.

amp_core layout: divider strips of two lengths
----------------------------------------------

When RO1 became 236 um and RO2 264 um, the divider could no longer be drawn
as one interleaved array, because the kit's generator gives every strip of an
array the same length. The array now has twenty 23.6 um strips, ten for each
resistor, and RO2 continues into one 28 um strip (ROT) in its own ring below.
LVS adds the lengths of resistors in series, and both totals match exactly.

amp_core layout: trunks over resistor bodies
--------------------------------------------

The ``vhi`` trunk dropped straight onto the far head of RO1, and the ``eta``
trunk onto the far head of RDEG, so both crossed a resistor strip in metal3.
Both trunks now run beside their resistor and enter the head in metal2 from
the side. The four output trunks still cross the RL strips on their way to
the NMOS cascodes.

amp_core configuration: cells with no layout
--------------------------------------------

The first amp_core configuration listed bias and lpf with an empty layout, so
that the amp_ac bench could load the core as the channel does. signoff fails
any row whose bench holds a listed cell with no layout, so the bandwidth row
failed although it was met. The configuration now lists amp_core and
chop_demod only, and includes the schematics of bias and lpf as the bench's
fixture.

Planted fault: half R_B inside the gain window at hot corners
-------------------------------------------------------------

R_B was one res_high_po strip, and the half R_B fault drew it at half its
length. The bias current rose by about 2x, so the channel gain rose to 29.8 dB
at tt and 30.4 dB at ss_cold. At ff_hot and ss_hot the stack then left
saturation and the gain fell back to 26.09 and 27.16 dB, inside the 22 to 28 dB
window, so the gain row missed the fault there. R_B is now two units in
parallel, each twice the old length plus one head's worth, which keeps the
supply current within 0.1% at every corner. The fault leaves one unit out and the
supply current halves. The ready detector then never asserts, so the sense
nodes stay held and the channel gain falls to between -19.6 and -15.1 dB at
every corner. The core alone still amplifies, with about 6 dB less gain, so
the model's channel gain falls to between 19.97 and 20.54 dB (``signoff sim
signoff/channel.toml channel --corner C`` and the same for ``model``, on a
patched copy).

Model parameters read where the filter loads the core
-----------------------------------------------------

The first cut of the model bench read the core's gain at 10 kHz, its delay
from the phase at 200 kHz and Cin at 1 MHz. At tt the model then predicted
25.77 dB against 26.09 dB on transistors. The filter pole lies near 10 kHz,
so at 10 kHz the filter resistors load the amplifier and the gain reads 21.72
against 22.46 V/V at 100 Hz, while in the chopped channel the filter
capacitor holds the demodulated level and draws no current on average. At
200 kHz the filter's own load still adds phase, so the delay read 20.9 ns
against 18.5 ns at 1 MHz. The bench now reads the gain and Cin at 100 Hz and
the pole from the phase at 1 MHz, and the model agrees within 0.03 to 0.06 dB
at the four corners (``signoff sim signoff/channel.toml model --corner C``).

Second filter pole closer than the ladder allows
------------------------------------------------

The second filter section was first sized for poles at 10 kHz and 22 kHz with
its resistor five times the first's. No capacitor values give that pair,
because in a two-section RC ladder the pole ratio k obeys
(1 + k)^2 / k >= 4 (1 + R1 / R2), so with R2 = 5 R1 the poles lie at least
2.38 apart. The capacitors were set near that bound instead: 13 units of
cap_mim_m3_1 30 x 30 on the first section and 2 on the second. The poles are
9.68 and 22.90 kHz at tt and 7.98 and 18.84 kHz at ss_cold, and the 1 kHz loss
is 0.080 dB at ss_cold (``signoff sim signoff/channel.toml lpf_ac --corner C``).

Full-scale gain read before the filter settled
----------------------------------------------

The fullscale bench started from the static-clock operating point and read
the channel output after 96.5 us, which is 5.7 filter time constants at tt
and 4.6 at ss_cold, so it read 0.3% and 0.9% low. The bench now runs each
polarity twice, as the channel bench does, with both filter sections preset
from the first pass, which costs 26 us of simulated time in place of 201 us.

Stack margin below 50 mV at ff_hot under mismatch
-------------------------------------------------

Splitting R_B added a device, so every mismatch sample draws new values. With
the new draws the least stack margin at ff_hot is 37.6 mV (sample 29) and
45.1 mV (sample 5), against 50 mV, while the other corners keep 51.2 mV or
more (``signoff run signoff/probes.toml``). The earlier draws never reached
that tail, which sits about 3 sigma below the mean of 65 mV. In sample 29 the
NMOS cascode of one side is the device at the edge. Its output common mode sits
about 30 mV below the nominal 512 mV, and the amplifier's own offset moves
that side about 12 mV lower again.

The output common mode spreads with a sigma of 20 mV at ff_hot, and the CMFB
error amplifier's input sees cms - vocm spread with a sigma of 16 mV. These
were tried on the schematic headroom bench at ff_hot over the same 30 samples
(``signoff sim signoff/probes.toml headroom --corner ff_hot``):

1. CMFB pair ME3 and ME4 at four times the width: least margin 40.9 mV,
   common-mode sigma 19 mV. The pair is not the source.
2. CMFB loads ME5 and ME6 at four times the width and length: least margin
   -4.3 mV, because the common mode moved, and a sigma of 18.8 mV. The loads
   are not the source either. Four times wider tails broke the loop, and tails
   four times larger in area left the sigma at 19.8 mV.
3. Degeneration RDEG at a quarter of its length: least margin 40.0 mV,
   common-mode sigma 15.2 mV. It raises the error amplifier's gain and the
   CMFB loop gain, whose phase margin at ff_hot is 60.5 deg against 55 deg.
   The phase margin of this variant was not simulated.

The error amplifier's devices are not the source. Its gain from cms - vocm to
``vcmfb`` is about 0.35 (a sigma of 5.6 mV at ``vcmfb`` against 16 mV at its
input), so any current mismatch that the CMFB must absorb through the sinks
appears about three times larger at its input. The likely source is the
mismatch between the main pair's tail and the fixed sinks, which was not
isolated. The fix needs a CMFB error amplifier with more gain at the same phase
margin, or a sink share taken by the CMFB that is large enough to absorb the
mismatch with less swing at ``vcmfb``, in amp_core's schematic and layout. The
row stays in signoff/pending with its best figure, 37.6 mV.

Common-mode loop without gain or headroom
-----------------------------------------

The stack margin's misses at ff_hot came from the CMFB error amplifier
itself. Its LVT pair had its body at its own sources, so at ff_hot the drain
(the sink-gate diode at 0.67 V) sat within a few millivolts of the pair's
gate plus its threshold. The pair ran at 3 mV of Vds - Vdsat on average and in
triode in several samples, where the loop's gain collapsed and the output
common mode spread with a sigma of 20 mV. At ss_cold the tail cascodes ME2
and ME8 had 33 mV. The pair's wells now sit at ``vdd``, whose back bias lifts
its threshold by about 150 mV, and the tails are single devices, which gives
the headroom back at ss_cold. Over 30 samples the pair keeps 151 mV or more
and the tails 145 mV or more, and the CMFB error (``cms`` minus ``vocm``)
spreads with a sigma of 13.2 to 14.3 mV at the four corners, against 16 mV
before (``cm_error_mv`` and ``loop_margin_mv`` of ``signoff sim
signoff/probes.toml headroom --corner C``). The common mode
now follows ``vocm`` within 10 mV on average, about 19 mV lower than before at
ff_hot, so RO1 and RO2 were set to 236 and 264 um to lift ``vocm`` back
between the NMOS and PMOS cascodes, and R3 to 180 um to give the sinks a
little more room.

These attempts on the way were dropped:

1. An undegenerated pair on one tail, with the fast sink path cut to one
   unit and the slow path raised to 10 or 11 units: the common-mode sigma
   fell to 7 mV, but the loop gain peaked near 125 kHz and its phase climbed
   through the slow path's pole, so the phase margin read -1 (not judged) at
   ff_hot and ss_hot.
2. RDEG at a quarter of its length on the cascodeless tails: 54 to 56 deg of
   phase margin at tt and ss_cold and -1 at the hot corners.
3. The tail's reference M9 and its sink M12 as four units, two in series and
   two in parallel: the sigma fell to 13 mV, but the composite devices shifted
   the tail against the sinks by about 10 uA and the stack margin fell to
   -21 mV at ff_hot.
4. M9, M10 and M12 at twice their width and current: the phase margin fell
   by about 10 deg at every corner, to 52.8 deg at ff_hot, so the references
   stay single units.

The bias cell's NMOS cascode M11 of the ``vbp`` line had 9 mV at ss_hot and
was below zero in 9 of 30 samples, because ``vbpcas`` sits only 0.37 V above
ground with slow PMOS devices at 85 C. M11 was removed. M12 is 4 um long, so
its current moves by well under 1% with the 0.2 to 0.6 V that its drain now
sees.

Power-down current through the kick mirror
------------------------------------------

The first power-down cut the start-up supply of M15, M16 and M17 and held
``idle`` at ``vdd`` so that the kick fires when ``pd`` falls. M17 then
conducted backwards from ``idle`` into the cut supply, and M15, whose gate
sits at ``vdd`` in power-down, passed that current on to the ``vbnc`` clamp.
The bias cell drew 2.4 uA at tt with ``pd`` high. M17's source now stays on
``vdd``, and only M15 and M16 take the switched supply. The supply switch
M49 also leaked 124 nA at ff_hot as W/L 4/0.15, and is now W/L 1/1. The cell
draws 0.18 to 0.41 nA in power-down at the four corners, in either mode and
on a supply ramp with ``pd`` high (``signoff sim signoff/channel.toml
bias_modes --corner C --schematic``).

PMOS half of the R3 switch
--------------------------

The switch that shorts R3's low-power unit sits at ``vbn``, 0.6 to 0.7 V
above the substrate. As a transmission gate of W 8 um LVT devices, its PMOS
half (well at ``vdd``) measured 64 kohm at ss_cold and 5.7 kohm at ss_hot,
so the NMOS half carried it alone. A standard nfet_01v8 of the same size
measured 1.2 to 1.3% of R3 at ss_cold and ss_hot, and an nfet_01v8_lvt of
W 20 um alone measures 0.19 to 0.40% at the four corners.

Ready chain outside the settle band in low-power mode
-----------------------------------------------------

The ready chain's starved devices (M24, M35, M36 and M37) follow ``vbp`` and
``vbn`` to about 0.6 of their normal current in low-power mode, while the
bias cell's own current falls to 0.5. At ss_cold in normal mode the delay
source (66 nA) and the Schmitt trigger's crowbar (45 nA) already moved the
cell's current by 0.87%, so in low-power mode the chain left the 1% band
while ``ready`` switched and ``ready_after_settle_us`` read 0.01 us. A
parallel delay source switched in by ``lp`` kept the delay, but pushed the
cell to the band's edge as well. Without it, ``ready`` rose up to 10.7 us
after the ramp at ss_hot. The delay source and the ready pull-up are now two
W/L 0.42/16 devices in series (about 26 nA at tt), and C5 joins C3 in normal
mode only, so that the delay stays near its normal length with lp high. The
chain now moves the cell's current by 0.72% or less in either mode, and
``ready`` rises 3.5 to 5.4 us (normal) and 4.2 to 5.6 us (low power) after
the bias settles (``signoff sim signoff/channel.toml startup --corner C
--schematic``, with ``--at lp_level=1`` for low-power mode).

Stack margin tail at ff_hot after the CMFB rebuild
--------------------------------------------------

With the rebuilt error amplifier the stack margin first held 51.9 mV or more
over 30 samples at every corner. Every device that was added later (the
second filter section, the bias cell's mode switches) draws new mismatch
values for the devices after it, and with the draws of the present netlist
two ff_hot samples fall below 50 mV: 44.2 mV (sample 5) and 44.3 mV
(sample 1), while ss_cold, ss_hot and tt keep 61.8 mV or more (``signoff run
signoff/probes.toml``). In sample 5 the
output common mode sits 34 mV above ``vocm`` and the outputs split by 96 mV,
so both the PMOS cascode of one side and the NMOS cascode of the other reach
the edge. The margin over the 30 ff_hot samples has a mean of 67.0 mV and a
sigma of 9.1 mV, so about 3 sigma of the common-mode and differential excursion
does not fit the window at ff_hot. These attempts, each run on an edited
copy of the schematic netlists with ``signoff sim signoff/probes.toml
headroom`` and ``signoff sim signoff/channel.toml cmfb_loop --schematic``,
did not close it:

1. R_L at 48 um instead of 60 um, which lowers the gain by 1.9 dB: the
   least margin rose from 21 to 35 mV in the draw then tested, but the sigma
   of the cascode margins stayed at 17.6 mV, so the excursion does not scale
   with the load.
2. The CMFB pair ME3 and ME4 at four times the area: 39 mV, and the
   common-mode sigma did not fall.
3. RDEG at half length with three fast sink units in place of four: the
   phase margin rose to 65 to 68 deg, but the common-mode sigma fell only
   from 10.1 to 8.9 mV and its mean rose by 35 mV, which cost 28 mV of margin
   at ff_hot.
4. The tail reference M9, its cascode M10 and its sink M12 at twice their
   width and current: the phase margin fell below 55 deg.
5. M9 at W/L 20/2 in place of 8/1, four times its area at the same current
   once its width is corrected for the longer channel: the spread of the
   common mode fell by about a quarter, but its mean then moved by 37 mV
   across the corners and the least margin at ff_hot was 40.1 mV (sample 5
   again), because that sample's differential output offset, not its common
   mode, decides it.

The next step is the common-mode accuracy of about 7 mV sigma that the
review asked for, which the attempts above show needs the tail's reference
mismatch and the loop's DC gain to be improved together.

vbp line sink at a higher drain voltage
---------------------------------------

With the NMOS cascode M11 removed, M12's drain sits at ``vbpcas`` (0.3 to
0.6 V) instead of about 0.2 V, and its current rose by about 2.5% through
channel-length modulation. The tail rose with it and the input capacitance
read 550.04 fF at ss_cold against the 550 fF row. M12 is now 7.8 um wide
instead of 8 um, which brings the current back and the input capacitance to
545.1 fF (``signoff sim signoff/channel.toml amp_ac --corner ss_cold``). M12 became one 8/4 unit
again when the tail reference was arrayed (below), and it runs 1.5 to 2.7%
high for the same reason, which lifts the output common mode by 3 to 6 mV
and Cin at ss_cold to 547 fF.

Second filter section in place of an offset servo
-------------------------------------------------

The channel's output ripple is the amplifier's own output offset (sigma near
19 mV over 30 samples) chopped by the demodulator. A second RC section of
five R1 units and 3.6 pF bounded it to 0.064 mV, but its resistors put 10.1
of the 13.2 nV/rtHz at tt and took about 12,000 um2. The offset is now
removed where it arises, by the offset servo, and lpf is back to one section
(8.8 nV/rtHz at tt with the servo, ``signoff sim signoff/channel.toml noise
--corner tt``).

Servo sensing pair without headroom at ss_cold
----------------------------------------------

The first servo cut sensed the outputs with a pfet_01v8 pair in weak
inversion. At ss_cold the outputs sit at 0.65 V and the pair needs about
1.0 V of gate drive even at nanoamperes, so its tail source had 44 mV left at
1.7 V and the operating point failed. The sensing pair is now nfet_01v8,
which also has the smaller mismatch (3.4 against 5.9 mV um), with a pfet_01v8
mirror.

Servo integrator gain
---------------------

Without cascodes the integrator's DC gain was about 90 against the 1,000
that the residual needs, because the pair's drain conductance at 16 nA is
about 2 nS. NMOS cascodes from ``vbnc`` now
sit on the pair's drains. With the mirror as a stack of five 4/20 devices
the integrator node stays 0.2 V above the cascodes' sources at ss_hot, where
a stack of ten 1/20 devices had left a cascode in triode. The servo's loop gain
at 1 Hz is 67.4 to 69.1 dB (``servo_loop``).

Servo tail devices without a model at ss_cold
---------------------------------------------

nfet_01v8 at W/L 0.42/20 gave no operating point at ss_cold in any circuit
(every gmin and source step failed), while 0.42/16 converges. The servo's
nanoampere tail uses 0.42/16.

Servo correcting stage loading the outputs
------------------------------------------

With its LVT pair at L = 0.5 um the correcting stage's output resistance
loaded R_L and cost 0.18 dB of amplifier gain at 10 kHz. At L = 2 um the
loss is 0.06 dB (``amp_ac``). Its tail was first split, one unit per side
with the degeneration resistor between the sources, which kept the DC drop
off the resistor but made the tails' noise differential. One tail with a
resistor a side moves that noise to the common mode and took the servo's
noise share from 1.75 to 1.56 nV/rtHz at tt.

Servo reacting inside short benches
-----------------------------------

The full-scale bench started from a static-clock operating point at 5 fF
read 0.24 dB below the channel bench, because the sense node's un-centred
level (3 mV, 66 mV at the outputs) makes the servo ramp inside the 6.6 us
window, and the demodulator turns the ramp into a gain error. Both benches
now run the same passes, started centred with the servo preset from the
dC = 0 operating point, and read 25.86 dB at tt. The servo's sensing gates
also had to be preset: behind 1 Mohm they carried the static phase's output
level into the window, the integrator drifted by about 0.5 mV/us and the
nominal ripple read 0.14 mV instead of 0.056 mV.

The model bench's DC sweep with the integrator held failed its gmin
stepping at some points at tt and ff_hot within ngspice's default 50
iterations a point. 200 iterations still failed at tt once the bias
changed, and 1000 converged but tripled the sweep's time. Its deck now
takes 200 iterations and a 1e12 ohm node shunt in place of 1e13, which
is harmless there because the sense nodes are driven by sources.

Arrayed tail reference and the CMFB phase margin
------------------------------------------------

The tail's reference was made three of the tail's own 8/1 units, fed by
three of the fixed sinks' 8/4 units, to narrow the tail against the sinks.
These attempts failed on the way, each at ff_hot over 30 samples unless
stated (``signoff sim signoff/probes.toml headroom`` and ``signoff sim
signoff/channel.toml cmfb_loop``):

1. R4 carrying three units' current (three R4 and R11 in parallel): the
   8/4 feed at ``vbpcas`` ran the tail 1.8 to 2.8% high, the common mode
   rose by 8 to 10 mV and the supply current reached 285.3 uA at tt
   without the servo.
2. A separate level leg for ``vbpcas`` with two cascoded units: CM sigma
   11.6 mV, but the CMFB phase margin fell to 48.9 deg at tt.
3. The same with a half-width level leg: ``vbpcas`` rose 35 mV and the tail
   lost about 30 mV of margin.
4. The chosen arrays alone: the stiffer vbp diode cost the CMFB 11 to
   15 deg (50.5, 52.3 and 47.9 deg, and an unjudged loop at ff_hot). A
   capacitor on vbp needed about 10 pF, one on ``vbpcas`` stopped near
   57 deg, and 8.5 kohm in series gave 55.3 to 58.6 deg. R13, 25 kohm
   between the diode and the line, gives the margins in the error budget.

With the arrays the CM sigma fell from 13.4 to 10.8 mV at ff_hot, and one
sample still read 44.3 mV, decided by the amplifier's own offset.

CMFB pair offset in the output common mode
------------------------------------------

The CMFB error amplifier's LVT pair was 8/0.5 in two fingers a side, 4 um2
a device. The kit's LVT PMOS mismatch (10.9 mV um) gives that pair an
offset sigma of about 7.7 mV, which the loop passes to the output common
mode almost whole. An earlier attempt at four times the area had shown no
gain while the pair sat in triode at ff_hot. With its wells at ``vdd`` it is
saturated, and eight times the area (four 8/1 fingers a side, one ABBA row)
took the CM sigma at ff_hot from 14.0 to 11.1 mV on its own and to 8.0 mV
with the arrayed reference.


Servo nodes slewing back after power-down
-----------------------------------------

With no current in power-down, every servo node drifted to ``vdd``, since
the integrating capacitor and the reference's filter capacitor were both
returned to ``vdd``. When ``pd`` fell, the bias and ``ready`` were back
within about 10 us, but the servo's nodes came back with nanoamperes into
picofarads. At tt ``vref`` took about 80 us to reach its level, and ``int``
fell at 5.5 mV/us (the pair's 30 nA into 5.5 pF). Meanwhile the correcting
pair drove the amplifier outputs about 100 mV apart, and the channel output
ripple stayed above 0.3 mV for 353 us after the wake-up at tt, and for the
whole 200 us window at every corner in both modes. The same happened at
every power-up. The averaged output still settled within 1%, because the
demodulator moves the amplifier's DC to the chopping frequency.

Three presets failed on the way, each tried with the servo, bias and
amplifier woken from power-down with the clock static:

1. ``int`` tied to ``vref`` and the three nodes pulled to ground while
   ``ready`` was low. The stacks then recovered from below at different
   rates, since ``int`` was charged by the MO copy of the mirror's recovery
   current, and ``int`` fell 130 mV behind ``vref``.
2. A pull-down that stopped near the reference level. The pair's drains
   have almost no capacitance of their own, so a rise of the pair's
   gate-source voltage kicked them up by volts through the pair's charge
   partition. The cascodes then stayed off, and the integrator stood still,
   for 10 to 50 us.
3. ``ready`` taken into the servo, ``int`` and ``mirror`` tied to ``vref``
   through transmission gates while it was low, the three pulled down to the
   reference level through a replica of the MR stack, and the pair's tail
   doubled. It met the wake-up on the schematic, but the whole CI run failed.
   The model's core deck found no operating point, two ss_cold samples
   latched with a 19 mV residual, and the doubled tail took the low-power
   loop's phase margin to 58.8 deg at ff_hot. The ties changed the
   operating point, which a preset must not do.

The fix keeps the operating point as it was and acts only while ``pd`` is
high. The integrating capacitor now sits between ``int`` and ``vref``, the
correcting pair's two gates, so it holds the loop's state and the two nodes
move together. In power-down a PMOS header (MPH) cuts the MM, MO and MR
stacks from ``vdd``, and three small NMOS switches pull ``int``, ``vref``
and ``mirror`` to ``vss``, so that every node is defined and no current
flows. After ``pd`` falls, the diode-connected stacks come back from below,
where they conduct hard, and ``int`` follows ``vref`` through the capacitor.
The ripple is within 0.3 mV 48 to 62 us after a wake-up into normal mode and
99 to 127 us into low-power mode, the loop crosses at the same frequency with
the same phase margin within 0.5 deg, and the supply current in power-down
is unchanged (``signoff sim signoff/channel.toml wake_up wake_up_lp
servo_loop servo_loop_lp --corner C --samples 0``). The rows wake_ripple and
wake_ripple_lp now hold it at 200 us.

Low-power current ratio with an equal R_B unit
----------------------------------------------

With R_B's low-power unit equal to R_B (R7 and R8 at 136.4 um), the bias
current fell only to 0.48 to 0.50 of normal, close to the weak-inversion
value, and not to the 0.44 expected at the pair's inversion level. The whole channel would then draw about 143 uA at tt in low-power
mode, against 135 uA. R7 and R8 are now 177.3 um (1.3 times R2), and R12,
R6's unit, is 240.5 um (1.3 times R6), so that R6/2 keeps its ratio to R_B
and ``ready`` still rises in low-power mode. The ratio r is 0.418 to 0.440
over the four corners and the channel draws 126.5 uA at tt (``signoff sim
signoff/channel.toml bias_modes --corner C --schematic``, ``mode_step``).

Low-power gain with R_L's unit sized from the current ratio
-----------------------------------------------------------

A load unit of 63.5 um, sized from the current ratio and the pair's
transconductance ratio (0.461 at tt), left the low-power gain 0.30 to
0.36 dB under the normal mode's on the schematic. The output pole and the
filter's load do not scale with the bias, so the gain does not follow
gm R_L alone. At 68.5 um the extracted step was still -0.16 dB at tt. The
unit is now 71 um, set from the extracted ``mode_step`` runs, and the step
is -0.04 to +0.01 dB at the four corners.

Load switch over 1% at ss_hot
-----------------------------

R_L carries almost no DC current while the outputs balance, so its switch
was first judged by its small-signal resistance. Read with 1 uA driven
between the outputs (bias_modes), the W 16 um switch dropped 1.004% of
RL1L's voltage at ss_hot, and RSD's W 40 um switch 0.997%. They are now
W 18 um and W 48 um, at 0.89% and 0.83%. Widening RDEG's switch to W 32 um
as well grew its row into RDEG's gate strap, and LVS found ``etb`` shorted
to ``lp``. It stays W 28 um, at 0.96% of RDEGL at ss_hot.

Mode-change row read against its own run
----------------------------------------

The mode-change row read its settling against the mean of the last ten
chop periods of the same run, 200 us after ``lp`` changed, and passed at
19 to 51 us. That mean was itself still low. Raising ``lp`` lowers the tail
current, so the input pair's common source drops and carries the floating
sense nodes' common mode down through the pair's gate capacitance, and it
returns only through the bias network. Read against the settled low-power
output of a run started centred, the output is 1.6% low 200 us after the
change at tt and 3.4% at ss_cold, and within 1% only after 292 us at tt
(``signoff sim signoff/channel.toml mode_change --corner C --samples 0``).
The benches mode_change and mode_change_normal now start centred in the old
mode and read against a centred run of the new mode at the same corner. The
row for raising ``lp`` is unmet and stands in signoff/pending. No circuit
change has been tried yet. The same reading found three statements in the
datasheet that held only under narrower conditions: the start-up settling
left out the servo, which starts from the supply when ``pd`` is low through
the ramp; the 135 us settling left out the sense nodes' centring; and the
ready times were read with 10 fF on ``ready``, not the 50 fF of the
operating conditions. The datasheet now states each condition.
