# rietrackhold

rietrackhold is a single-ended flip-around track-and-hold for the 2 MS/s
telemetry ADC of a SKY130 power-management chip, at 1.8 V (1.7 to 1.9 V,
-40 to 105 C). A 2.1 pF MIM sampling capacitor takes the input during track and
is flipped around the hold buffer during hold, so the held output equals the
sampled input without a capacitor ratio in the gain. The hold buffer is a
two-stage op-amp on nfet_01v8 and pfet_01v8: an NMOS pair folded into a
cascoded summing circuit, with cross-coupled negative Miller capacitors at the
pair drains, and a class-AB output with a floating class-AB control and two
Miller capacitors. Every block is transistors of the kit; the phases, the
common-mode voltage and the 10 uA reference come from outside. The phase
logic and gate drivers of the three switches are on thick oxide
(g5v0d10v5), so that no thin-oxide device sees more than 1.9 V at the
highest supply.

```
                       track               track_early               hold
                         |                      |                      |
 vin --100 ohm--[bootstrap_switch]--bottom--+--[Cs 2.1 pF]--x--+--[reset]--+
                                            |                |           |
                                            +-------[flip]---|-----------+-- out --[ADC 2 pF]
                                                             |           |
 vcm --500 ohm-------------------------------------+       [ - ]         |
                                                   +-------[ + ] opamp --+
 iref -----------------------------------------------------[bias]
```

| Cell | Contents | Drawn size (um) |
|---|---|---|
| bootstrap_switch | 114 ohm series poly and a 96/0.15 um boosted nfet (103 to 148 ohm over corners, drawn), 3.05 pF boost capacitor bled under vdd, ordered turn-off, phase logic and drivers on thick oxide | 279 x 69 |
| sampling_network | Cs (four 0.5 pF MIM units, 2.1 pF extracted at tt by the model bench), 5/0.15 um reset switch (x to out) closed by a phase latch from the fall of hold to the fall of track_early, driven to vdd and boosted from a 1 pF capacitor to about vdd plus the lower of 0.24 vdd and out less an lvt threshold, a power-on state that holds it closed while the phases stay low, flip switch (a bootstrap_switch subcell) on hold delayed by two gates, 4 pF vcm decoupling, thick-oxide phase logic | 738 x 103 |
| input_stage | 90/1 um NMOS pair in common centroid, 70 uA tail, 80 uA folding sources, 10 kohm drain resistors and the negative Miller capacitors (98 fF each) | 53 x 30 |
| output_stage | 96/0.5 um folded cascodes, degenerated summing mirror, floating class-AB nfet, minimum-current comparator, 550/0.16 um pfet and 180/1 um nfet outputs at about 140 uA, two 5 pF Miller capacitors of four units each | 132 x 84 |
| bias_network | class-AB reference stack on the iref pin, pfet bias, pcas from its replica through a low-pass of two 0.5/20 um nfets into 4 pF to vss, ncas, bias decoupling | 173 x 97 |

Each leaf is drawn by its own short klayout.db script under layout/, from the
kit's device generators in Magic, and layout/trackhold.py places the five
leaves and wires them: signal from left to right, the phases up from the
bottom edge, out back along the top edge, and x straight across a 10 um
channel from Cs to the input pair, under a metal 5 plate on vss that covers
Cs, the channel and the pair (the keep-out for chip-level wiring is in the
datasheet). opamp.spice and trackhold.spice only
connect the leaves. The class-AB stage at 1.8 V is described in
doc/class_ab.rst, the project's review table is doc/design_review.rst and the
failures met on the way are in doc/failures.rst.

![layout of the whole track-and-hold](doc/layout.png)

## Results

Every figure below comes from one `signoff run` of each configuration in
signoff/ (`make test`). signoff/rietrackhold.toml simulates every leaf from its
extracted layout (C only) and holds the rows of the specification;
signoff/trackhold.toml extracts the whole track-and-hold flat and holds the
rows that the specification marks extracted. The corners are tt (1.8 V, 27 C),
ss_hot (1.7 V, 105 C), ff_cold (1.9 V, -40 C) and ss_cold (1.7 V, -40 C).
Noise is an estimate from .noise.

| Row | Limit | Worst | Corner of the worst | Range over corners | Netlist |
|---|---|---|---|---|---|
| SFDR, 468.75 kHz, 1 Vpp, 64 points | at least 62 dB | 87.8 dB | ss_cold | 87.8 to 107.0 dB | whole, extracted |
| settling error 180 ns after the hold edge | at most 0.5 mV | 0.036 mV | ss_cold | 0.019 to 0.036 mV | whole, extracted |
| SFDR at tt (stretch) | at least 70 dB | 107.0 dB | tt |  | whole, extracted |
| held output minus input at tt | at most 5 mV | 1.73 mV | tt |  | whole, extracted |
| SFDR | at least 62 dB | 87.8 dB | ss_cold | 87.8 to 107.7 dB | leaves extracted |
| settling error 180 ns after the hold edge | at most 0.5 mV | 0.040 mV | ss_cold | 0.014 to 0.040 mV | leaves extracted |
| phase margin in hold, 2 pF load | at least 55 deg | 67.1 deg | ss_cold | 67.1 to 68.9 deg | leaves extracted |
| phase margin in track | at least 45 deg | 58.2 deg | ss_cold | 58.2 to 64.4 deg | leaves extracted |
| offset sigma, 30 mismatch samples | at most 2 mV | 0.013 mV | tt |  | leaves extracted |
| output noise in hold (estimate) | at most 150 uV | 131.8 uV | ss_hot | 106.8 to 131.8 uV | leaves extracted |
| power at tt and 2 MS/s | at most 1.2 mW | 0.734 mW | tt |  | leaves extracted |
| held output minus input, five levels from 0.4 to 1.4 V | at most 5 mV | 2.02 mV | ff_cold | 1.36 to 2.02 mV | leaves extracted |
| held output minus input at tt | at most 5 mV | 1.73 mV | tt |  | leaves extracted |
| third sample after a 5 us supply ramp | at most 5 mV | 1.68 mV | ss_hot | 0.82 to 1.68 mV | leaves extracted |
| switch stress, thin oxide (the project's own row) | at most 1.9 V | 1.885 V | ff_cold | 1.689 to 1.885 V | leaves extracted |
| reset switch stress (the project's own row) | at most 1.9 V | 1.876 V | ff_cold | 1.686 to 1.876 V | leaves extracted |
| switch stress, thick oxide (the project's own row) | at most 5.0 V | 3.04 V | ff_cold | 2.91 to 3.04 V | leaves extracted |
| junction forward bias (the project's own row) | at most 0.3 V | 0.272 V | ss_cold | 0.210 to 0.272 V | leaves extracted |
| thin oxide, inputs at the rails (the project's own row) | at most 1.9 V | 2.110 V, missed | ff_cold | 1.827 to 2.110 V | leaves extracted |
| thick oxide, inputs at the rails (the project's own row) | at most 5.0 V | 3.52 V | ff_cold | 3.20 to 3.52 V | leaves extracted |
| junctions, inputs at the rails (the project's own row) | at most 0.3 V | 0.278 V | ff_cold | 0.219 to 0.278 V | leaves extracted |
| thin oxide through the supply ramp (the project's own row) | at most 1.9 V | 1.885 V | ff_cold | 1.691 to 1.885 V | leaves extracted |
| thick oxide through the supply ramp (the project's own row) | at most 5.0 V | 3.12 V | ss_cold | 2.37 to 3.12 V | leaves extracted |
| junctions through the supply ramp (the project's own row) | at most 0.3 V | 1.016 V, missed | ss_cold | 0.704 to 1.016 V | leaves extracted |
| supply rejection in hold at 100 kHz (the project's own row) | at least 37 dB | 40.5 dB | ss_hot | 40.5 to 41.8 dB | leaves extracted |
| model SFDR minus transistor SFDR at tt | at most 3 dB | 7.05 dB, missed | tt |  | model, leaves extracted |
| model SNDR, 1024 points with noise (stretch) | at least 64 dB | 68.7 dB | ss_hot | 68.7 to 70.5 dB | model |
| model SFDR (the project's own row) | at least 62 dB | 90.4 dB | ss_cold | 90.4 to 102.9 dB | model |

The step settles to 0.5 mV within 147.1 ns at every corner with the leaves
extracted and slews at 5.34 V/us or more; with the whole track-and-hold
extracted the step up at ss_hot takes 151.9 ns, because the metal 5 shield
loads x. At tt the held tone's distortion fell to -107.7 dBc once the reset
switch closes at the fall of hold, and the model, whose tracking terms cannot
yet be told apart, reads -100.6 dBc: model_agreement stands in
signoff/pending. The supply rejection in hold is 40.5 to 41.8 dB at 100 kHz, 22.6 to
26.0 dB at 1 MHz and 4.7 to 7.1 dB at 10 MHz (supply run, leaves extracted,
runs/supply.md). No junction of the three switches and their drivers is
forward-biased past 0.3 V over the range or with inputs at the rails; with
inputs at the rails the bootstrap switches take up to 2.110 V of thin-oxide
stress, and through the supply ramp the charge devices' junctions reach
1.016 V (runs/junction.md); both stand in signoff/pending. The planted
layout fault
(the metal 5 shield over x tied to a hold wire in place of the vss rail) moves
the held output at tt to 70.2 mV and is caught, and so are the two
planted circuit faults (the nbias diode drawn at the class-AB replica's size,
caught by the model's SFDR, and the sampling network's phases swapped, caught
by function_typical). The crossings and the 30-seed mismatch run of the held
error (runs/crossings.md, runs/mismatch.md) were recorded with the earlier
switches and have not been repeated. The real-number model
(model/trackhold.sv) is fitted at every corner from runs of the extracted
leaves and described in doc/datasheet.rst, the IP's reference manual. What is
open stands in signoff/pending, which CI prints.

The picture below is drawn by `make main` from the tone bench at tt with every leaf
extracted (signoff/rietrackhold.toml): SFDR 107.7 dB.

![held output and spectrum at tt](doc/tone_tt.png)

## Use

    make setup    # the Python packages that the benches, the model fit and the tests import
    make test     # the project's tests, the layouts, then signoff run on every configuration in signoff/

`bash .ci/run` checks the tools, runs `make setup` and then `make test`, as CI
does. `make layout` draws every leaf and the whole track-and-hold into
build/gds/, `make main` runs the tone bench at tt and draws doc/tone_tt.png,
`make picture` draws doc/layout.png, and `make plots` runs the simulations
behind the datasheet's curves and draws them (doc/plots/). `make BENCH
CORNER=ss_hot` runs one bench at one corner while designing (BENCH is one of
tone, step, loop_hold, loop_track, offset, noise, power, function, startup,
stress, supply).
`make runs` repeats the design-review runs, which write their results under
runs/. `make char` prints the gm/ID look-up of the kit's devices.

The real-number model is model/trackhold.sv; doc/datasheet.rst describes its
equations and the runs that fit it at each corner. Before the stress benches were reworked a
clean clone's .ci/run took 28 minutes on 8 cores, the stress bench about
390 s a corner. The stress bench now runs 1.55 us and saves only the nets
that its figures read, but two benches joined it, stress_rails (2.05 us) and
powerup (6.55 us), and with steps of at most 20 ps the clean clone took 41.6
minutes (stress 392 to 400 s a corner). A step limit of 50 ps, which moved the
stress figures by 1.9 mV or less at ff_cold and ss_cold
(runs/switch_timing.md), brought the stress bench to 126 to 141 s a corner,
stress_rails to 166 to 196 s and powerup to 193 to 233 s. The last clean-clone
run of .ci/run (commit 25f941a) took 35.2 minutes of wall time on 8 cores
(33.7 and 34.8 minutes at commits 76e0d0d and f14ed50), with every configuration at SIGNOFF PASS
except rietrackhold at SIGNOFF OPEN, whose misses stand in signoff/pending.
That is over the 30 minute aim. Its simulations add up to about 206 minutes,
so on a machine with two cores CI would take well over an hour; this stands as
review-ci-time in signoff/pending. The tone bench, at reltol 1e-4, takes 511
to 756 s a corner over the two runs and now sets the time.

## Tools

The project needs ngspice (45 here), Magic, netgen, Icarus Verilog (iverilog
and vvp, 13 here) for the model, make, Python 3 with numpy, scipy, control
(python-control, for the model's hold loop), matplotlib, pytest and the
klayout module, the SKY130 kit under PDK_ROOT, and
`signoff`, the sign-off command of this project. `signoff run` judges every row
over the corners and mismatch, and for each drawn cell DRC (the kit's KLayout
deck and Magic's rules), LVS (Magic and netgen) and extraction. It ends with
one verdict line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.
