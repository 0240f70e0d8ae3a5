# saiga-chop

saiga-chop is a chopper-stabilized capacitive readout channel for a MEMS
accelerometer, designed at transistor level in the SKY130 PDK for a 1.8 V
supply (1.7 to 1.9 V, -40 to 85 C). The bridge excitation is modulated at the
1 MHz chopping clock, so the capacitance imbalance of the sensor's half-bridge
appears at the sense node as a square wave. A fully differential telescopic
cascode amplifier with resistive loads amplifies it, a transmission-gate
demodulator on the same clock phases folds it back to DC, and a 10 kHz RC
low-pass removes the amplifier's own offset and flicker noise, which the
demodulator has moved to the chopping frequency. Because the modulation sits
in the sensor excitation, the amplifier input is never switched.

```
        clk clkb (200 ohm, 2 ns edges)
          |  |
vm ----[chop_mod]--exc_a--||C0+dC||--+
                 --exc_b--||C0-dC||--+-- inp --+
                              Cp 300f|         |
dummy 500f ----------------------------- inn --[amp_core]--aoutp/aoutn--[chop_demod]--[lpf]--outp/outn
vcmi (10 kohm) --------------------------------^   ^        (1 pF each)                      (1 pF each)
                                        [bias]-----+ bias lines, ready
```

## Results

Every figure below is from the schematics with estimated wire loads, made by
`signoff run signoff/channel.toml` at the corner named. No cell is drawn yet,
so no figure is from an extracted layout. Noise is an estimate from .noise.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Channel gain, +-2 fF (channel) | 22 to 28 dB | 25.12 dB | 25.10 dB | 24.32 dB |
| Channel gain, +-5 fF (fullscale) | 22 to 28 dB | 25.10 dB | 25.03 dB (1) | 24.30 dB (1) |
| Chopped input noise (noise) | 25 nV/rtHz | 8.39 | 7.54 | 9.04 |
| Residual offset, abs(mean) + 3 sigma, 30 samples (offset) | 150 uV | 16.6 uV | 22.3 uV | 22.7 uV |
| Amplifier -3 dB bandwidth (amp_ac) | 6 MHz | 9.62 MHz | 8.54 MHz | 11.16 MHz |
| CMFB phase margin (cmfb_loop) | 55 deg | 84.3 deg | 82.8 deg | 85.7 deg |
| Bias settled after a 10 us ramp (startup) | 10 us | 4.57 us | 6.35 us | 2.36 us |
| Supply current (channel) | 300 uA at tt | 259.7 uA | 188.2 uA | 334.5 uA |
| Least stack Vds - Vdsat (headroom, project row) | 50 mV | 82.6 mV | 64.0 mV | 74.1 mV |
| Sense-node common mode after start-up (startup, project row) | 5 mV | -0.72 mV | -0.80 mV | -0.68 mV |

(1) The full-scale row is bound at tt only. These two figures come from
`signoff sim signoff/channel.toml fullscale --corner ss_cold` (and
`--corner ff_hot`).

The corners are tt at 1.8 V and 27 C, ss_cold at 1.7 V and -40 C with high
resistors and capacitors, and ff_hot at 1.9 V and 85 C with low ones. The
supply current is bound at tt only. The rows that compare the real-number
model with the transistors are not built yet and stand in
[signoff/pending](signoff/pending), together with the layouts, one planted
fault and the runs that this stage has not made.

## Getting started

You need the sign-off command `signoff`, which this project uses as its
sign-off and does not contain. Only a run that ends in `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list. The other tools (ngspice, xschem, tclsh with tcllib, make) and the
SKY130 PDK under `$PDK_ROOT` must be on the machine. On a fresh machine,
this installs what is missing, builds the netlists, runs the tests and the
sign-off, and prints the open items:

```
bash .ci/run
```

After that, the main job (the whole channel at typical, with its gain and
supply current) and the tests are:

```
make sim
make test
```

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | The five leaf cells and their symbols: chop_mod, amp_core, chop_demod, lpf, bias |
| `netlist/` | `channel.spice`, the hand-written channel with estimated wire loads |
| `benches/` | ngspice decks, one per bench, and their Tcl post scripts |
| `scripts/measure/` | The Tcl measurement package (averages, demodulation, gain and offset, settling, noise fold) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest cases of the measurement package, project-written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | The error budget, the design review table and the design failure notes |

## Channel pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| clk, clkb | input | 1 MHz chopping clock and its complement, 0 to vdd |
| vm | input | 0.6 V bridge excitation |
| vcmi | input | 0.15 V input common mode |
| exc_a, exc_b | output | bridge ends, driven between vss and vm |
| inp | input | sense node |
| inn | input | dummy node, 500 fF |
| aoutp, aoutn | output | chopped amplifier outputs, 1 pF load each |
| outp, outn | output | channel output, 1 pF load each |

For dC > 0, `outp - outn` is positive. The sense nodes are held at `vcmi`
until the bias cell asserts `ready`, about 2.6 us after the supply ramp ends
at tt. Note that the release does not yet wait for `vm` or the clocks, so
`vm` and both clocks must be running before `ready` rises (see `make late-vm`
and signoff/pending).

## Further reading

- [doc/error_budget.rst](doc/error_budget.rst) splits gain, supply current,
  noise and offset by cell, with measured figures.
- [doc/design_review.rst](doc/design_review.rst) keeps the review findings
  and the run that covers each.
- [doc/failures.rst](doc/failures.rst) notes each design failure met so far.
- [scripts/measure/README.rst](scripts/measure/README.rst) describes the
  measurement package.
