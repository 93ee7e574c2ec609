# rietrackhold

rietrackhold is a single-ended flip-around track-and-hold for the 2 MS/s
telemetry ADC of a SKY130 power-management chip, at 1.8 V (1.7 to 1.9 V,
-40 to 105 C). A 2 pF MIM sampling capacitor takes the input during track and
is flipped around the hold buffer during hold, so the held output equals the
sampled input without a capacitor ratio in the gain. The hold buffer is a
two-stage op-amp on nfet_01v8 and pfet_01v8: an NMOS pair folded into a
cascoded summing circuit, with cross-coupled negative Miller capacitors at the
pair drains, and a class-AB output with a floating class-AB control and two
Miller capacitors. Every block is transistors of the kit; the phases, the
common-mode voltage and the 10 uA reference come from outside.

```
                       track               track_early               hold
                         |                      |                      |
 vin --100 ohm--[bootstrap_switch]--bottom--+--[Cs 2 pF]--x--+--[reset]--+
                                            |                |           |
                                            +-------[flip]---|-----------+-- out --[ADC 2 pF]
                                                             |           |
 vcm --500 ohm-------------------------------------+       [ - ]         |
                                                   +-------[ + ] opamp --+
 iref -----------------------------------------------------[bias]
```

| Cell | Contents |
|---|---|
| bootstrap_switch | 114 ohm series poly and a 96/0.15 um boosted nfet (101 to 145 ohm over corners in loop_track), boost capacitor, ordered turn-off, phase logic |
| sampling_network | Cs, bootstrapped reset switch (x to out), flip switch (a bootstrap_switch), vcm decoupling, phase logic |
| input_stage | 60/1 um NMOS pair, 60 uA tail, 70 uA folding sources, 10 kohm drain resistors and the negative Miller capacitors (98 fF each) |
| output_stage | folded cascodes, degenerated summing mirror, floating class-AB nfet, minimum-current comparator, 400/0.16 um pfet and 120/1 um nfet outputs, two 5 pF Miller capacitors |
| bias_network | class-AB reference stack on the iref pin, pfet and cascode biases, bias decoupling |

opamp.spice and trackhold.spice only connect the leaves. The design of the
class-AB stage at 1.8 V is described in doc/class_ab.rst, the project's
review table in doc/design_review.rst and the failures met on the way in
doc/failures.rst.

## Results

Every figure below comes from the schematic (no layout is drawn yet), from
one `signoff run signoff/rietrackhold.toml` at the commit that carries this
table. The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 105 C), ff_cold
(1.9 V, -40 C) and ss_cold (1.7 V, -40 C). Noise is an estimate from .noise.

| Row | Limit | Worst | Corner of the worst | Range over corners |
|---|---|---|---|---|
| SFDR, 468.75 kHz, 1 Vpp, 64 points | at least 62 dB | 89.1 dB | ss_hot | 89.1 to 98.6 dB |
| settling error 180 ns after the hold edge | at most 0.5 mV | 0.150 mV | ss_hot | 0.037 to 0.150 mV |
| phase margin in hold, 2 pF load | at least 55 deg | 67.2 deg | ss_cold | 67.2 to 69.5 deg |
| phase margin in track | at least 45 deg | 63.3 deg | ss_hot | 63.3 to 65.8 deg |
| offset sigma, 30 mismatch samples | at most 2 mV | 0.004 mV | tt | |
| output noise in hold (estimate) | at most 150 uV | 144.6 uV | ss_hot | 116.4 to 144.6 uV |
| power at tt and 2 MS/s | at most 1.2 mW | 0.511 mW | tt | |
| held output minus input, five levels | at most 5 mV | 1.58 mV | ff_cold | 1.08 to 1.58 mV |
| third sample after a 5 us supply ramp | at most 5 mV | 1.57 mV | ff_cold | 1.06 to 1.57 mV |
| SFDR at tt (stretch) | at least 70 dB | 93.7 dB | tt | |

The model rows (model agreement, model SNDR) are not measured: the model is
not built yet. What is open stands in signoff/pending, which CI prints.

![held output and spectrum at tt](doc/tone_tt.png)

## Use

    make main     # tone bench at tt: prints SFDR, draws doc/tone_tt.png
    make test     # the project's tests, then signoff run on every configuration in signoff/

`make BENCH CORNER=ss_hot` runs one bench at one corner while designing (BENCH
is one of tone, step, loop_hold, loop_track, offset, noise, power, function,
startup). `make runs` repeats the design-review runs, which write their results
under runs/. `make char` prints the gm/ID look-up of the kit's devices.

## Tools

The project needs ngspice (45 here), make, Python 3 with numpy, matplotlib and
pytest, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off command of
this project. `signoff run` judges every row over the corners and mismatch and
ends with one verdict line: only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.
