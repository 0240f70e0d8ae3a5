# saiga-chop

saiga-chop is a chopper-stabilized capacitive readout channel for a MEMS
accelerometer, designed at transistor level in the SKY130 PDK for a 1.8 V
supply (1.7 to 1.9 V, -40 to 85 C). The bridge excitation is modulated at the
1 MHz chopping clock, so the capacitance imbalance of the sensor's half-bridge
appears at the sense node as a square wave. A fully differential telescopic
cascode amplifier with resistive loads amplifies it, a transmission-gate
demodulator on the same clock phases folds it back to DC, and an RC low-pass
with its pole near 10 kHz removes the amplifier's own flicker noise, which
the demodulator has moved to the chopping frequency. An offset servo, a slow
differential loop around the amplifier, nulls the DC level at the amplifier
outputs, so that the demodulator has no offset to turn into ripple. Because
the modulation sits in the sensor excitation, the amplifier input is never
switched.

```
        clk clkb (200 ohm, 2 ns edges)
          |  |
vm ----[chop_mod]--exc_a--||C0+dC||--+
                 --exc_b--||C0-dC||--+-- inp --+
                              Cp 300f|         |
dummy 500f ----------------------------- inn --[amp_core]--+--aoutp/aoutn--[chop_demod]--[lpf]--outp/outn
vcmi (10 kohm) --------------------------------^   ^       |  (1 pF each)                      (1 pF each)
                                        [bias]-----+----[servo] senses aoutp - aoutn and corrects them
                                          bias lines, ready
```

## Results

chop_mod, amp_core and chop_demod are drawn, and every channel row below
simulates their extracted layouts (capacitance only), with estimated wire
loads left on the nets between cells. bias, lpf and servo are schematics, so
signoff's own table marks these rows as met on the schematic. The channel
figures come from the `signoff run` of signoff/channel.toml that `bash
.ci/run` made on commit a8faba8, whose circuits and benches are those of
this commit. To remake a figure, run `signoff sim signoff/channel.toml BENCH
--corner C` with the bench named in the row. The stack and cascode margins
read device probes, which only the schematics carry, so they come from the
same run's `signoff run signoff/probes.toml`. The model rows come from
the real-number model, whose parameters the model bench takes from block runs
at the same corner. Noise is an estimate from .noise. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the same figures with their
spread over mismatch, and the curves.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Channel gain, +-2 fF (channel) | 22 to 28 dB | 25.83 dB | 25.71 dB | 25.55 dB | 25.61 dB |
| Channel gain over 30 samples (offset) | 22 to 28 dB | 25.42 to 26.61 | 25.07 to 26.76 | 25.26 to 26.12 | 25.25 to 26.23 |
| Channel gain, +-5 fF (fullscale) | 22 to 28 dB, tt | 25.83 dB |  |  |  |
| Model channel gain, +-2 fF (model, project row) | 22 to 28 dB | 26.06 dB | 25.94 dB | 25.77 dB | 25.84 dB |
| Model gain minus transistor gain (model) | 0.5 dB | 0.225 dB | 0.229 dB | 0.212 dB | 0.235 dB |
| Nonlinearity over +-5 fF, model (model, stretch) | 0.5% | 0.0056% | 0.0065% | 0.0165% | 0.0113% |
| Chopped input noise (noise; project row noise_budget, 10 nV/rtHz) | 25 nV/rtHz | 8.71 nV/rtHz | 7.85 nV/rtHz | 9.12 nV/rtHz | 9.12 nV/rtHz |
| Residual offset, abs(mean) + 3 sigma, 30 samples (offset) | 150 uV | 10.3 uV | 11.1 uV | 8.7 uV | 12.5 uV |
| Servo residual at the amplifier output, abs(mean) + 3 sigma, 30 samples (offset, project row) | 1.5 mV | 1.07 mV | 1.03 mV | 1.10 mV | 1.09 mV |
| Output ripple, worst of 30 samples (offset, project row) | 0.3 mV pp | 0.072 mV | 0.064 mV | 0.077 mV | 0.085 mV |
| Servo unity-gain frequency (servo_loop, project row) | 1.2 to 10 kHz | 3.79 kHz | 3.34 kHz | 4.16 kHz | 4.45 kHz |
| Servo phase margin (servo_loop, project row) | 60 deg | 73.2 deg | 73.4 deg | 73.2 deg | 72.3 deg |
| Output change for 1 mV forced at the input, servo closed (servo_loop, project row) | 200 uV | 6.0 uV | 7.2 uV | 5.9 uV | 6.5 uV |
| Filter loss at 1 kHz (lpf_ac, project row) | 0.1 dB | 0.043 dB | 0.064 dB | 0.027 dB | 0.026 dB |
| Amplifier -3 dB bandwidth (amp_ac) | 6 MHz | 8.15 MHz | 7.45 MHz | 8.98 MHz | 8.98 MHz |
| CMFB phase margin (cmfb_loop) | 55 deg | 66.8 deg | 67.8 deg | 68.7 deg | 65.8 deg |
| Bias settled after a 10 us ramp (startup) | 10 us | 5.86 us | 7.39 us | 3.95 us | 5.80 us |
| Ready after the end of the ramp, 10 fF on ready (startup, project row) | 10 us | 5.70 us | 6.69 us | 3.52 us | 5.71 us |
| Ready after the bias cell's current settles, 10 fF on ready (startup, project row) | 0 to 10 us | 5.56 us | 5.06 us | 3.52 us | 5.34 us |
| Supply current (channel) | 300 uA at tt | 292.6 uA | 210.1 uA | 379.2 uA | 382.8 uA |
| Input capacitance a side (amp_ac, project row) | 450 to 550 fF | 525 fF | 549 fF | 524 fF | 515 fF |
| Least stack margin over 30 samples, schematic (headroom, project row) | 50 mV | 69.3 mV | 63.0 mV | 61.0 mV | 63.9 mV |
| Stack margin without mismatch, schematic (headroom, project row) | 50 mV | 78.1 mV | 71.9 mV | 72.8 mV | 72.8 mV |
| Least CMFB and bias cascode margin over 30 samples, schematic (headroom, project row) | 25 mV | 261 mV | 129 mV | 242 mV | 134 mV |
| Sense-node common mode 10 us after the ramp (startup, project row) | 5 mV | -2.66 mV | -3.75 mV | -2.44 mV | -2.98 mV |
| Sense-node operating point minus vcmi (sense_recovery, project row) | 10 mV | -0.23 mV | -0.34 mV | -0.46 mV | -0.65 mV |
| Recovery of a step up / down to 1 mV (sense_recovery, project row) | 10 ms | 3.27 / 1.88 ms | 5.24 / 2.68 ms | 2.37 / 1.48 ms | 3.33 / 2.10 ms |
| Bias network's noise share (noise, project row) | 1.5 nV/rtHz | 0.85 nV/rtHz | 0.59 nV/rtHz | 1.08 nV/rtHz | 0.92 nV/rtHz |

The corners are tt at 1.8 V and 27 C, ss_cold at 1.7 V and -40 C with high
resistors and capacitors, ff_hot at 1.9 V and 85 C with low ones, and ss_hot
at 1.7 V and 85 C with low ones. The supply current and the full-scale gain
are bound at tt only. At ss_cold, `signoff sim signoff/channel.toml
power_order --corner ss_cold` brings `vm`, the clock pair and `vcmi` up last
in turn. Read 20 us after the reset's release, every order gives 25.69 dB,
0.05 dB below the 25.74 dB that the same bench reads as the channel bench
does. The crossings of the ranges are in [doc/crossings.rst](doc/crossings.rst)
and were not rerun with the low-power units.
Every stack device keeps 50 mV of margin in each of the 30 samples at the
four corners, read with the full-scale signal on a sense node that is not
yet centred, as just after a release. Over 30 mismatch samples the least
CMFB phase margin is 67.4 deg at ff_hot in normal mode and 58.0 deg at
ss_hot in low-power mode, the corners with the least margin at the nominal
point (`make cmfb-samples` on this commit, about 60 s).

### Low-power mode

With `lp` high, R_B's second unit is switched in, every bias current falls
to 0.42 to 0.44 of normal, and every resistor that turns a mirrored current
into a level (R1, R3, R4 and R6 in bias, RSD, RO1, RO2 and RDEG in amp_core)
switches a unit of its own with it. R_L gains a 71 um unit at its `cms` end,
sized from the extracted gain step. The chopping clock must then run at
500 kHz. Every switch drops under 1% of its resistor when closed (0.96% at
most, RDEG's at ss_hot, bias_modes bench). The rows are project rows, read
as their normal-mode rows are, with the clocks at 500 kHz.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Channel gain, +-2 fF (mode_step) | 22 to 28 dB | 25.80 dB | 25.73 dB | 25.57 dB | 25.57 dB |
| Gain minus normal-mode gain (mode_step) | -0.5 to 0.5 dB | -0.036 dB | 0.013 dB | 0.013 dB | -0.035 dB |
| Channel gain over 30 samples (offset_lp) | 22 to 28 dB | 25.32 to 26.70 | 25.08 to 26.89 | 25.18 to 26.31 | 25.15 to 26.36 |
| Chopped input noise (noise_lp) | 25 nV/rtHz | 12.50 nV/rtHz | 11.02 nV/rtHz | 13.18 nV/rtHz | 13.14 nV/rtHz |
| Residual offset, abs(mean) + 3 sigma, 30 samples (offset_lp) | 150 uV | 5.3 uV | 6.0 uV | 4.9 uV | 6.4 uV |
| Servo residual, abs(mean) + 3 sigma, 30 samples (offset_lp) | 1.5 mV | 1.14 mV | 1.11 mV | 1.17 mV | 1.19 mV |
| Output ripple, worst of 30 samples (offset_lp) | 0.3 mV pp | 0.148 mV | 0.127 mV | 0.169 mV | 0.178 mV |
| Servo unity-gain frequency (servo_loop_lp) | 1.2 to 10 kHz | 3.11 kHz | 2.73 kHz | 3.40 kHz | 3.65 kHz |
| Servo phase margin (servo_loop_lp) | 60 deg | 68.6 deg | 68.4 deg | 68.8 deg | 67.9 deg |
| Amplifier -3 dB bandwidth (amp_ac_lp) | 3 MHz | 3.60 MHz | 3.34 MHz | 3.93 MHz | 3.90 MHz |
| CMFB phase margin (cmfb_loop_lp) | 55 deg | 61.6 deg | 62.1 deg | 60.1 deg | 58.9 deg |
| Least stack margin over 30 samples, schematic (headroom_lp) | 50 mV | 73.3 mV | 63.0 mV | 69.7 mV | 68.4 mV |
| Least CMFB and bias cascode margin over 30 samples, schematic (headroom_lp) | 25 mV | 366 mV | 212 mV | 262 mV | 324 mV |
| Ready after the bias cell's current settles, 10 fF on ready (startup_lp) | 0 to 10 us | 5.74 us | 5.24 us | 4.72 us | 6.36 us |
| Sense-node recovery, worse direction (sense_recovery_lp) | 10 ms at ss_cold |  | 5.70 ms |  |  |
| Supply current (mode_step) | 135 uA at tt | 126.5 uA |  |  |  |

### Power-down and wake-up

With `pd` high the beta loop is held off and its start-up cannot kick,
`ready` falls, the sense nodes are held at `vcmi`, and every bias current
stops, the servo's among them. The amplifier and channel outputs then fall
toward `vss` (46 mV after 18 us at tt, 36 mV with `lp` high, mode_table
bench). `pd` wins over `lp` and `rst`. Each wake-up run ramps the supply
with `pd` high and releases it at 30 us with +2 fF on the bridge. Each
mode-change run starts centred in one mode at +2 fF, with the filter, the
sense nodes and the servo preset as the channel bench presets them, changes
`lp` and the clock rate together on a chop-period boundary, and reads the
output against the settled output of the new mode at the same corner, from a
run started centred in that mode.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Supply current with pd high, normal mode (wake_up) | 1 uA | 1.08 nA | 0.99 nA | 1.28 nA | 1.30 nA |
| Supply current with pd high, lp high (wake_up_lp) | 1 uA | 1.48 nA | 1.00 nA | 46.16 nA | 2.34 nA |
| Wake-up into normal mode, output within 1% (wake_up) | 200 us | 85.8 us | 103.2 us | 69.7 us | 68.2 us |
| Wake-up into low-power mode, output within 1% (wake_up_lp) | 200 us | 88.3 us | 100.1 us | 75.5 us | 72.8 us |
| Wake-up into normal mode, ripple within 0.3 mV (wake_up, project row wake_ripple) | 200 us | 59.5 us | 61.5 us | 46.5 us | 51.5 us |
| Wake-up into low-power mode, ripple within 0.3 mV (wake_up_lp, project row wake_ripple_lp) | 200 us | 118.5 us | 116.5 us | 126.5 us | 98.5 us |
| lp raised while running, output within 1% (mode_change, unmet) | 200 us, tt and ss_cold | 292.0 us, fails | over 300 us, fails |  |  |
| lp lowered while running, output within 1% (mode_change_normal) | 200 us, tt and ss_cold | 67.5 us | 83.2 us |  |  |

The sense nodes start at `vcmi` after a wake-up, not centred, and the servo
removes the level that this leaves at the amplifier outputs. In power-down a
header cuts the servo's diode stacks from `vdd` and three switches pull its
integrator, reference and mirror nodes to `vss`. After `pd` falls the stacks
come back from below, where they conduct hard, and the integrating capacitor,
which sits between the correcting pair's two gates, keeps the integrator at
the reference as they rise. The ripple row is the time from `pd`'s fall
until the ripple over four chop periods, sliding by one, stays within
0.3 mV.

Raising `lp` while running misses its project row, and the row stands in
signoff/pending. When the tail current falls, the input pair's common source
drops and carries the floating sense nodes' common mode down through the
pair's gate capacitance. It returns only through the bias network of about
1 Gohm, so the output stays more than 1% low for longer than 200 us at tt
and ss_cold: 1.6% low 200 us after the change at tt and 3.4% at ss_cold.
Lowering `lp` meets its row, because `ready` falls while the bias re-settles
and the hold recentres the sense nodes.

Each drawn cell has its own sign-off configuration, with one row on that
cell alone:

| Cell | Row | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| chop_mod (signoff/chop_mod.toml) | bridge-end settling to 1%, 20 ns | 1.72 ns | 2.13 ns | 1.70 ns | 2.44 ns |
| amp_core (signoff/amp_core.toml) | bandwidth into the channel's load, 6 MHz | 8.17 MHz | 7.48 MHz | 8.99 MHz | 9.03 MHz |
| chop_demod (signoff/chop_demod.toml) | injection at the filter output, abs(mean) + 3 sigma, 630 uV | 6.3 uV | 5.9 uV | 6.6 uV | 6.2 uV |

The layouts are drawn by the Magic Tcl scripts in layout/. amp_core is a
first cut of 23,700 um2 with a sparse floorplan, and its low-power units and
switches fit inside the same bounding box. Its input pair is a
common-centroid array of 14/0.35 fingers (ABBA, the second row mirrored,
dummies at both ends), and the extracted wiring on `inp` and `inn` is 35.0
and 35.3 fF. The CMFB pair is one ABBA row of 8/1 fingers in one well.

![amp_core](doc/amp_core.png)

The channel has no logic, because both clock phases and the mode inputs come
from the system, so it has no OpenROAD flow and no logic fault. Three
circuit faults are planted in bias, which stays schematic so that a patch to
it still moves the channel rows: a cut start-up path (start-up row), R_B
with one of its two units left out (the channel gain row and the model's own
gain row, each at every corner, and the stack margin row without mismatch),
and R_B's low-power switch driven from the inverted mode line (the
low-power supply row at tt). The layout fault, one input-pair finger wired
to the other side, is caught by amp_core's LVS.

## Getting started

You need the sign-off command `signoff`, which this project uses as its
sign-off and does not contain. Only a run that ends in `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list. The other tools (ngspice, xschem, Magic, Icarus Verilog, gnuplot, tclsh
with tcllib, make) and the SKY130 PDK under `$PDK_ROOT` must be on the machine. On a fresh machine,
this installs what is missing, builds the netlists, runs the tests and the
sign-off, and prints the open items:

```
bash .ci/run
```

The main job is the whole channel at typical, with its gain and supply
current. On a fresh clone `make sim` builds the netlists and the layouts
first and takes about 30 s in all. The tests and the sign-off are `make
test`:

```
make sim
make test
```

On one 8-core machine, `bash .ci/run` on commit a8faba8, whose circuits and
benches are those of this commit, took 2,500 s of wall time and 279 CPU
minutes (275.6 user, 3.7 system), against the specification's aim of 30
minutes. The channel configuration's rows took 1,928 s and its planted
faults 309 s. The channel ended in SIGNOFF OPEN, with the one unmet row of
signoff/pending, and every other configuration in SIGNOFF PASS. The two
mismatch decks are the largest cost: 120 runs each, 4,814 s of run time in
normal mode and 4,728 s in low-power mode, with the low-power deck's first
pass cut to one period and its time step to 1/200 of the 2 us period. The
two wake-up benches run eight runs of 230 us (132 to 196 s each) and the
two mode-change benches four runs of about 330 us (215 to 250 s each). The
same script on 67533bc, with the wake-up runs at 430 us and no mode-change
bench, took 1,850 s and 212 CPU minutes; the cause of the difference was
not traced. Moving a row out of CI would leave it ungated, so the next step
is a cheaper deck, not fewer rows.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | The six leaf cells and their symbols: chop_mod, amp_core, chop_demod, lpf, servo, bias |
| `netlist/` | `channel.spice`, the hand-written channel with estimated wire loads |
| `layout/` | Magic Tcl scripts that draw chop_mod, amp_core and chop_demod |
| `crossings/` | The configurations that `make crossings` runs outside CI, with the extra corners |
| `benches/` | ngspice decks, one per bench, and their Tcl post scripts |
| `scripts/measure/` | The Tcl measurement package (averages, demodulation, gain and offset, settling, noise fold, ripple) |
| `signoff/` | The sign-off configurations, the locked limits and the pending list: `channel.toml` holds the specification's rows, `probes.toml` the rows that read schematic device probes, and each drawn cell has its own |
| `tests/` | tcltest cases of the measurement package, project-written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `model/` | The real-number SystemVerilog model of the channel, its testbench and the runner that the model bench drives |
| `scripts/plots/` | Generators of the datasheet's curves (gnuplot), its table of characteristics and the layout pictures; the picture script is the project's one Python file, because KLayout scripts only in Python and Ruby |
| `doc/` | The datasheet, the error budget, the design review table, the crossing runs, the design failure notes, and the generated curves, table and layout pictures (`make plots`) |

## Channel pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk, clkb | input | 1 MHz chopping clock and its complement (500 kHz with lp high), 0 to vdd |
| vm | input | 0.6 V bridge excitation |
| vcmi | input | 0.15 V input common mode |
| rst | input | high holds both sense nodes at vcmi |
| lp | input | high selects low-power mode, with the chopping clock at 500 kHz |
| pd | input | high powers the channel down, and wins over lp and rst |
| ready | output | high once the bias has settled, in either mode, 50 fF load |
| exc_a, exc_b | output | bridge ends, driven between vss and vm |
| inp | input | sense node |
| inn | input | dummy node, 500 fF |
| aoutp, aoutn | output | chopped amplifier outputs, 1 pF load each |
| outp, outn | output | channel output, 1 pF load each |

For dC > 0, `outp - outn` is positive.

In normal operation the system holds `pd` high through the supply ramp and
releases it once `vdd`, `vcmi`, `vm` and both clock phases are valid,
because with `pd` low through the ramp the servo's integrator starts at the
supply and the output settles far more slowly. It also raises `rst` with the
supply and holds it until the same sources are valid. While `rst` is
high, or until the bias cell asserts `ready`, both sense nodes are held at
`vcmi`. After the release the sense nodes are held by a bias network of
about 1 Gohm, which also brings them back within a few milliseconds when a
source arrives late anyway. Change `lp` at a chop-period boundary, together
with the clock rate.

Every combination of the three mode inputs is defined, and the mode_table
bench runs each once at tt from its own supply ramp:

| pd | lp | rst | Bias and supply | ready | Sense nodes | Outputs |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | normal mode | high | free, centred by the bias network | the channel output |
| 0 | 0 | 1 | normal mode | high | held at vcmi | near zero differential |
| 0 | 1 | 0 | low-power mode | high | free | the channel output |
| 0 | 1 | 1 | low-power mode | high | held at vcmi | near zero differential |
| 1 | any | any | off, under 1 uA | low | held at vcmi | fall toward vss |

## Further reading

- [doc/error_budget.rst](doc/error_budget.rst) splits gain, supply current,
  noise and offset by cell, with measured figures.
- [doc/design_review.rst](doc/design_review.rst) keeps the review findings
  and the run that covers each.
- [doc/crossings.rst](doc/crossings.rst) records the crossing runs.
- [doc/failures.rst](doc/failures.rst) notes each design failure met so far.
- [scripts/measure/README.rst](scripts/measure/README.rst) describes the
  measurement package.
