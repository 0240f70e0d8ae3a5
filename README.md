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
signoff's own table marks these rows as met on the schematic. Every figure
comes from the `signoff run` of each configuration that `bash .ci/run` made
on the commit that carries this table. To remake one, run `signoff sim
signoff/channel.toml BENCH --corner C` with the bench named in the row. The
stack and cascode margins read device probes, which only the schematics
carry, so they come from signoff/probes.toml on the schematics. The model rows come from
the real-number model, whose parameters the model bench takes from block runs
at the same corner. Noise is an estimate from .noise. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the same figures with their
spread over mismatch, and the curves.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| Channel gain, +-2 fF (channel) | 22 to 28 dB | 25.83 dB | 25.73 dB | 25.54 dB | 25.58 dB |
| Channel gain over 30 samples (offset) | 22 to 28 dB | 25.52 to 26.21 | 25.31 to 26.26 | 25.30 to 25.82 | 25.34 to 25.88 |
| Channel gain, +-5 fF (fullscale) | 22 to 28 dB, tt | 25.83 dB | | | |
| Model channel gain, +-2 fF (model, project row) | 22 to 28 dB | 26.07 dB | 25.97 dB | 25.76 dB | 25.82 dB |
| Model gain minus transistor gain (model) | 0.5 dB | 0.231 dB | 0.234 dB | 0.216 dB | 0.240 dB |
| Nonlinearity over +-5 fF, model (model, stretch) | 0.5% | 0.0075% | 0.0092% | 0.0181% | 0.0130% |
| Chopped input noise (noise; project row noise_budget, 10 nV/rtHz) | 25 nV/rtHz | 8.72 | 7.86 | 9.13 | 9.14 |
| Residual offset, abs(mean) + 3 sigma, 30 samples (offset) | 150 uV | 10.3 uV | 11.1 uV | 8.6 uV | 12.4 uV |
| Servo residual at the amplifier output, abs(mean) + 3 sigma, 30 samples (offset, project row) | 1.5 mV | 1.05 mV | 1.00 mV | 1.05 mV | 1.03 mV |
| Output ripple, worst of 30 samples (offset, project row) | 0.3 mV pp | 0.073 mV | 0.067 mV | 0.083 mV | 0.087 mV |
| Servo unity-gain frequency (servo_loop, project row) | 1.2 to 10 kHz | 3.77 kHz | 3.32 kHz | 4.13 kHz | 4.41 kHz |
| Servo phase margin (servo_loop, project row) | 60 deg | 73.1 deg | 73.3 deg | 73.0 deg | 72.1 deg |
| Output change for 1 mV forced at the input, servo closed (servo_loop, project row) | 200 uV | 5.8 uV | 6.9 uV | 5.7 uV | 6.3 uV |
| Filter loss at 1 kHz (lpf_ac, project row) | 0.1 dB | 0.043 dB | 0.064 dB | 0.027 dB | 0.026 dB |
| Amplifier -3 dB bandwidth (amp_ac) | 6 MHz | 8.17 MHz | 7.48 MHz | 8.99 MHz | 9.03 MHz |
| CMFB phase margin (cmfb_loop) | 55 deg | 68.8 deg | 70.1 deg | 71.0 deg | 67.9 deg |
| Bias settled after a 10 us ramp (startup) | 10 us | 5.86 us | 7.40 us | 3.94 us | 5.81 us |
| Ready after the end of the ramp (startup, project row) | 10 us | 5.70 us | 6.69 us | 3.52 us | 5.72 us |
| Ready after the bias cell's current settles (startup, project row) | 0 to 10 us | 5.56 us | 5.05 us | 3.52 us | 5.36 us |
| Supply current (channel) | 300 uA at tt | 292.6 uA | 210.1 uA | 379.2 uA | 382.8 uA |
| Input capacitance a side (amp_ac, project row) | 450 to 550 fF | 523 fF | 545 fF | 523 fF | 513 fF |
| Least stack margin over 30 samples, schematic (headroom, project row) | 50 mV | 70.1 mV | 54.0 mV | 57.4 mV | 64.8 mV |
| Stack margin without mismatch, schematic (headroom, project row) | 50 mV | 78.1 mV | 71.9 mV | 72.8 mV | 72.8 mV |
| Least CMFB and bias cascode margin over 30 samples, schematic (headroom, project row) | 25 mV | 272 mV | 134 mV | 242 mV | 148 mV |
| Sense-node common mode 10 us after the ramp (startup, project row) | 5 mV | -2.64 mV | -3.43 mV | -2.41 mV | -2.93 mV |
| Sense-node operating point minus vcmi (sense_recovery, project row) | 10 mV | -0.23 mV | -0.34 mV | -0.46 mV | -0.65 mV |
| Recovery of a step up / down to 1 mV (sense_recovery, project row) | 10 ms | 3.27 / 1.88 ms | 5.24 / 2.67 ms | 2.37 / 1.48 ms | 3.32 / 2.09 ms |
| Bias network's noise share (noise, project row) | 1.5 nV/rtHz | 0.85 | 0.59 | 1.09 | 0.93 |

The corners are tt at 1.8 V and 27 C, ss_cold at 1.7 V and -40 C with high
resistors and capacitors, ff_hot at 1.9 V and 85 C with low ones, and ss_hot
at 1.7 V and 85 C with low ones. The supply current and the full-scale gain
are bound at tt only. At ss_cold, `signoff sim signoff/channel.toml
power_order --corner ss_cold` brings `vm`, the clock pair and `vcmi` up last
in turn. Read 20 us after the reset's release, every order gives 25.70 dB,
0.05 dB below the 25.76 dB that the same bench reads as the channel bench
does. The
crossings of the ranges are in [doc/crossings.rst](doc/crossings.rst).
Every stack device keeps 50 mV of margin in each of the 30 samples at the
four corners, read with the full-scale signal on a sense node that is not
yet centred, as just after a release. The least CMFB phase margin over the
30 ff_hot mismatch samples is 69.6 deg (`make cmfb-samples`, about 25 s).

The bias cell already carries its low-power and power-down inputs (`lp` and
`pd`), built and tied off inside the channel. The channel has no `lp`,
`pd` or `ready` pin yet, and amp_core has no low-power units, so neither
mode can be used yet. Both are listed in signoff/pending.

Each drawn cell has its own sign-off configuration, with one row on that
cell alone:

| Cell | Row | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| chop_mod (signoff/chop_mod.toml) | bridge-end settling to 1%, 20 ns | 1.72 ns | 2.13 ns | 1.70 ns | 2.44 ns |
| amp_core (signoff/amp_core.toml) | bandwidth into the channel's load, 6 MHz | 8.17 MHz | 7.48 MHz | 8.99 MHz | 9.03 MHz |
| chop_demod (signoff/chop_demod.toml) | injection at the filter output, abs(mean) + 3 sigma, 630 uV | 6.3 uV | 5.9 uV | 6.6 uV | 6.2 uV |

The layouts are drawn by the Magic Tcl scripts in layout/. amp_core is a
first cut of 23,700 um2 with a sparse floorplan. Its input pair is a
common-centroid array of 14/0.35 fingers (ABBA, the second row mirrored,
dummies at both ends), and the extracted wiring on `inp` and `inn` is 35.0
and 35.3 fF. The CMFB pair is one ABBA row of 8/1 fingers in one well.

![amp_core](doc/amp_core.png)

The channel has no logic, because both clock phases and `rst` come from the
system, so it has no OpenROAD flow and no logic fault. Two circuit faults are
planted in bias, which stays schematic so that a patch to it still moves the
channel rows: a cut start-up path (start-up row) and R_B with one of its two
units left out (the channel gain row and the model's own gain row, each at
every corner, and the stack margin row without mismatch). The layout fault, one input-pair finger
wired to the other side, is caught by amp_core's LVS.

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

On one 8-core machine, `bash .ci/run` took 1,113 s of wall time, package
installation included, and 101 CPU minutes (99.6 user, 1.8 system), against
the specification's aim of 30 minutes. The channel configuration's rows
took 769 s and its planted faults 190 s. The servo's loop bench adds four
AC runs of about 10 CPU-s each, and the channel and full-scale benches each
add one operating point per run for their centred start. An offset sample
costs about the same as before the servo (54 CPU-s for the nominal run and
two samples at tt, 59 before). The rest of the rise from the previous
landing's 899 s and 76 CPU minutes has not been broken down by bench.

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
| clk, clkb | input | 1 MHz chopping clock and its complement, 0 to vdd |
| vm | input | 0.6 V bridge excitation |
| vcmi | input | 0.15 V input common mode |
| rst | input | high holds both sense nodes at vcmi |
| exc_a, exc_b | output | bridge ends, driven between vss and vm |
| inp | input | sense node |
| inn | input | dummy node, 500 fF |
| aoutp, aoutn | output | chopped amplifier outputs, 1 pF load each |
| outp, outn | output | channel output, 1 pF load each |

For dC > 0, `outp - outn` is positive.

In normal operation the system raises `rst` with the supply and holds it
until `vdd`, `vcmi`, `vm` and both clock phases are valid. While `rst` is
high, or until the bias cell asserts `ready` (about 2.3 us after the supply
ramp ends at tt), both sense nodes are held at `vcmi`. After the release the
sense nodes are held by a bias network of about 1 Gohm, which also brings
them back within a few milliseconds when a source arrives late anyway.

## Further reading

- [doc/error_budget.rst](doc/error_budget.rst) splits gain, supply current,
  noise and offset by cell, with measured figures.
- [doc/design_review.rst](doc/design_review.rst) keeps the review findings
  and the run that covers each.
- [doc/crossings.rst](doc/crossings.rst) records the crossing runs.
- [doc/failures.rst](doc/failures.rst) notes each design failure met so far.
- [scripts/measure/README.rst](scripts/measure/README.rst) describes the
  measurement package.
