Design review
=============

The plan was reviewed twice before design work, by readers who had only the
requirements and the plan, the first cut was reviewed again before the
layout, and the drawn and modelled IP once more. The table keeps each fault
they showed, with the fix and the run that covers it. R1 to R12 come from the
first review, S1 to S3 from the second, V1 to V8 from the review of the first
cut, W1 to W8 from the review of the drawn IP and J1 to J7 from the review of
the switches as redrawn. Each figure names the run that made it and says whether it comes from the schematic or from the extracted layout;
full results are recorded under runs/. Rows of the specification are judged
by ``signoff run`` on ``signoff/rietrackhold.toml`` (every leaf simulated from
its extracted layout) and ``signoff/trackhold.toml`` (the whole track-and-hold
extracted flat).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Run and result
   * - R1
     - high
     - The pfet threshold (1.12 V at L = 0.5 um, ss, -40 C) leaves no room at
       1.7 V for two stacked pfet diodes or for a floating class-AB control
       with a pfet and an nfet drop between the output gates.
     - No node is two pfet drops below vdd. pbias and pcas come from single
       pfet diodes, pcas with a 28 um poly drop. The class-AB reference stack
       is two nfet drops on the iref pin. The pfet half of the control is
       replaced by a minimum-current comparator (doc/class_ab.rst). Output
       devices are 550/0.16 um (pfet) and 180/1 um (nfet) in weak inversion.
     - Headroom run (runs/headroom.md, schematic): no miss at tt, ss_hot,
       ff_cold, ss_cold and ff, 1.7 V, 105 C; output quiescent current 129 to
       143 uA. loop_hold prints the output level, both gates and the output
       stage's supply current at every run.
   * - R2
     - high
     - Both ends of the reset switch sit at vcm, where a plain or
       low-threshold gate is off at ss, -40 C.
     - The reset switch is a bootstrapped 5/0.15 um nfet (W1 gives its drive).
       Its injection is signal independent.
     - function row (extracted leaves): 1.36 to 2.02 mV over the corners
       (limit 5 mV). offset row: 0.013 mV sigma over 30 samples. loop_track
       prints the reset switch at 158 to 735 ohm
       (sign-off run, leaves extracted). The crossings
       (runs/crossings.md) and the 30 mismatch seeds at ss_hot and ff_cold
       (runs/mismatch.md) were recorded with the earlier 2.5/0.15 um reset
       switch: function error under 1.3 mV and a spread of at most
       0.029 mV sigma; they have not been repeated.
   * - R3
     - high
     - A model fitted from static held values misses the input switch's
       distortion.
     - The model's tracking error is (100 ohm + R_on(u, dvin/dt)) Cs dvin/dt,
       fitted at each corner to the charge on Cs at 16 sampling instants of a
       968.75 kHz tone through the whole circuit in track. The static curve is
       read at the normal phases after a mid-scale sample, and the previous
       sample's term is fitted from the same levels held twice, because it
       carries most of the second harmonic at 468.75 kHz.
     - model_agreement row (leaves extracted): model 88.2 dB against
       transistors 86.2 dB at tt, 1.96 dB. One-off at 968.75 kHz, 0.9 Vpp
       (runs/r3.md): the transistors' HD2 falls by 2.3 dB (tt) and 1.8 dB
       (ss_hot) from 468.75 kHz, while the model's falls by 9.4 dB at tt and
       rises by 9.6 dB at ss_hot; they differ by 8.4 and 4.2 dB at
       968.75 kHz. Not met after three recorded attempts (doc/failures.rst);
       listed as review-r3 in signoff/pending.
   * - R4
     - high
     - With Cm = 2 pF the op-amp noise alone is about 160 uV with kT/C, and a
       .noise of x in track counts kT/C twice.
     - Miller capacitors of 5 pF each, 90/1 um pair, 70 uA tail, degenerated
       summing mirror, no nulling resistors, filtered bias lines. The noise
       bench sums only the op-amp's devices in each phase and prints its three
       terms.
     - noise row (extracted leaves): 131.8 uV at ss_hot, the worst corner,
       106.8 uV at ss_cold. The Miller sweep of runs/noise.md (schematic, as
       recorded with the first cut) found 350 and 251 uV at ss_hot for 1 and
       1.5 pF each, and a hold noise power ratio of 1.79 from 2 to 3 pF
       against 1.50 for a pure 1/Cm law.
   * - R5
     - medium
     - In hold a bench that pins x leaves the op-amp open loop.
     - loop_hold and noise set x from out through a level source and a
       noiseless 1 Gohm resistor, and loop_hold fails when out misses its
       level by 10 mV.
     - phase_margin row (extracted leaves): 67.3 to 69.1 deg over the
       corners, out at 0.4, 0.9 and 1.4 V. The level check holds x's leakage
       through the 1 Gohm path: the first 5 um reset switch leaked 13 pA and
       put out 13 mV off its level at ss_hot, and with x on the shared
       diffusion of two fingers the error is 6.2 mV.
   * - R6
     - medium
     - A track operating point finds the boosted gates near 0.8 V, so the
       input switch is off and the margin reads high.
     - Each boosted gate is held by a noiseless 10 Mohm aid that a chord
       iteration sets to the gate's transient level. A 10 Gohm aid could not
       hold it: the gate leaks about 1 nA at 105 C. loop_track fails when the
       input path lies outside 100 to 150 ohm.
     - phase_margin_track row (extracted leaves): 60.2 to 64.6 deg. Input
       path 100.8 to 144.8 ohm over corners and levels, from a 1 MHz drive of
       the input. A 10 mV step in track at ss_hot, recorded with the earlier
       switches, overshot by 1.2 %, below the 6.1 % that a second-order loop
       with the logged 63.3 deg would give, so the reported margin was not
       optimistic
       (runs/track_step.md). The aids carry no noise, so the 1 and 10 Gohm
       noise comparison was not run.
   * - R7
     - medium
     - A final value taken at 240 ns hides slow tails.
     - The step bench takes the final value at the end of a 2 us hold of the
       same input.
     - tests/test_settling.py holds the three synthetic cases (0.55 mV with
       tau = 26 ns and a 1 mV tail with tau = 300 ns fail, 0.45 mV passes).
       settling row (extracted leaves): 0.089 mV worst, both directions
       printed.
   * - R8
     - medium
     - No p-substrate bootstrap keeps every terminal pair within vdd, and the
       protecting cascode can see the boosted node at turn-off.
     - The capacitor bottom is collapsed first so the gate falls to about vdd,
       then the boost device opens and the cascoded pull-down closes; the
       cascode source is parked at vdd while the gate is boosted.
     - Stress run at ff, 1.9 V, with the thin-oxide cascode of the time:
       1.938 V at -40 C and 1.939 V at 105 C against 1.9 V, from clock kicks
       on the delay and pull-down nets. Every device that meets a logic node,
       the cascode among them, is now thick oxide, so the order no longer
       reaches a thin device (W1).
   * - R9
     - medium
     - Crossover and second pole at ff_cold leave 43 to 57 deg.
     - Crossover near 8 MHz at tt with 10 pF of Miller capacitance in total.
       The pole of the reset switch, the input path and Cs lies near 100 MHz
       at ss_hot, where the track crossover is 6.8 MHz.
     - phase_margin rows (leaves extracted): hold 67.3 to 69.1 deg, track
       60.2 to 64.6 deg over the corners. The model bench's fit of the closed
       hold loop (datasheet, behavioural model): a complex pole pair at 15.7
       (ss_hot) to 24.0 MHz (ff_cold) with Q of 0.55 to 0.60 and a
       right-half-plane zero at 37 to 65 MHz. ngspice's .pz gave no usable
       roots for this loop (runs/pz.md), so the poles and zero come from the
       ac response; listed as model-pz in signoff/pending.
   * - R10
     - medium
     - At the fold nodes the in-phase gain is near one, so C_NM does nothing.
     - C_NM joins the pair drains, which sit 10 kohm above the fold nodes, so
       the in-phase gain is near two. C_NM is 98 fF each.
     - C_NM sweep (runs/cnm.md, schematic, recorded with the first cut): the capacitance at x falls from 243 to 55 fF
       at ss_hot and from 259 to 127 fF at ff_cold, and stays positive at
       ff_cold. The settling error at ss_hot falls from 0.500 to 0.152 mV.
       Twice the size over-compensates (-124 fF at ss_hot) and four times
       drops the hold margin to 51 deg.
   * - R11
     - medium
     - Folding sources below the tail collapse a fold node at the hold edge.
     - Each folding source carries the tail plus 10 uA (80 uA).
     - Fold-node run (runs/fold_edge.md, schematic, recorded with the first
       cut): fold nodes stay above 1.24 V at ss_hot and ss_cold; the thinner
       branch keeps 2.9 uA at ss_hot and 0.8 uA at ss_cold. settling row
       (extracted leaves): 0.136 mV worst.
   * - R12
     - medium
     - Four in-phase SFDR terms at -70 dBc sum to -58 dBc.
     - The tone bench prints every harmonic bin. The four terms were not
       separated; their sum is judged by the sfdr row.
     - sfdr row (extracted leaves): 87.8 dB at ss_cold, worst of the four
       corners; sfdr_extracted (whole, extracted): 87.8 dB at ss_cold. HD2 sets
       both. The tone bench runs at reltol 1e-4, because at the default the
       held values carried tens of microvolts of solver error. The hold loop gain at 1 kHz is 77 to 81 dB over the corners and
       the three output levels.
   * - S1
     - high
     - The whole track-and-hold is never drawn, so wiring between the leaves
       is left out. 10 fF from x to the hold wire moves the held output by
       about 9 mV.
     - The top level is placed and wired by layout/trackhold.py to the
       floorplan: x crosses a 10 um channel straight to the pair, the phases
       rise from the bottom edge in other channels, and out returns along the
       top edge.
     - Coupling run (runs/coupling.md, schematic): 10 fF from x to hold moves
       the function error at tt from 1.80 to 7.17 mV. Wiring run
       (runs/wiring.md, extracted): x couples 0.05 fF to track_early and
       nothing to track and hold. The planted layout fault (the metal 5
       shield over x tied to a hold wire, W7) is caught by
       function_typical_extracted.
   * - S2
     - high
     - The pfet half of the floating control needs a gate below vss at ss,
       -40 C, and a coupling capacitor does not cure it.
     - Fixed as the case proposes: the nfet half stays, and a 1/27 copy of
       the output pfet compared with a 0.6 uA sink drives a floating nfet
       through an inverter, with one pfet drop at most.
     - Fold-node run at ss_cold: the output pfet keeps at least 27 uA while
       the output sinks through the hold edge (ss_hot 33 uA); the short dip to
       5 uA falls at the start of track. Headroom at ss_cold passes.
   * - S3
     - high
     - Cascodes at a third of gm1 do not fit 1.7 V, and the fold-node gain of
       0.4 makes C_NM add capacitance.
     - Already handled in the first cut: 10 kohm kit poly between each pair
       drain and its fold node, C_NM on the drains.
     - C_NM sweep as in R10, with a net reduction of capacitance at x at both
       corners.
   * - V1
     - high
     - Nothing is drawn, so no extracted row is judged.
     - Every leaf is drawn by its own klayout.db script from the kit's Magic
       generators, and layout/trackhold.py places and wires them. Each leaf
       has a configuration of kind analog with one row of its own, and the
       models configuration simulates every leaf from its extraction.
     - DRC (KLayout and Magic), LVS and C extraction pass for the five leaves
       and the whole track-and-hold. signoff/trackhold.toml, extracted flat:
       SFDR, settling and function rows met (README). Wiring run
       (runs/wiring.md): x under 0.1 fF to every phase net, but the wiring
       budgets on x, fold_a, fold_b, gp, gn, d1 and d2 are missed, through the
       metal 5 shield on x (W7) and Magic counting metal 4 over metal 3 across
       each MIM plate (W6); listed as review-wiring in signoff/pending.
   * - V2
     - high
     - Noise at ss_hot 144.6 uV, 3.6 % under the limit.
     - 90/1 um pair for flicker noise, 4 pF on pcas and ncas, output stage at
       about 140 uA, whose higher second pole lowers the noise peaking.
     - noise row (extracted leaves): 131.8 uV at ss_hot and 106.8 to 131.8 uV
       over the corners, 12 % under the limit. With Magic's double count of the
       MIM plates removed (W6) ss_hot reads 135.9 uV, 9.4 % under it.
   * - V3
     - medium
     - At ff, 1.7 V, 105 C the right folded cascode keeps 14 mV and its
       folding source 44 mV.
     - Cascodes 96/0.5 um with a 24/0.5 um bias diode, folding sources at
       91/1 um, pcas drop 25.5 um of poly.
     - Headroom run (runs/headroom.md, schematic): 56 mV (folding source),
       54 mV (cascode) and 57 mV (mirror) at ff, 1.7 V, 105 C; no miss at the
       four corners.
   * - V4
     - medium
     - Stress peaks 1.94 V at ff, 1.9 V, and the reset switch's boost device
       opens together with the pull-down.
     - Edge-decoupling and delay capacitors of the bootstrap switch doubled in
       area. A reset turn-off with the boost device opening first was tried
       and taken back, because it cost 4.5 dB of SFDR at tt.
     - Stress run of the time (schematic): bootstrap switch 1.936 and
       1.935 V, reset switch 2.24 V (gate to out while out returns from a
       0.4 V held value). Closed by the redesign of W1.
   * - V5
     - medium
     - Two MIM capacitors in sampling_network are under the 2 um minimum.
     - Both grew to 2 x 2 um; the reset gate's fall moved by under 0.03 ns.
     - DRC of sampling_network passes; function and startup rows met at every
       corner with the leaves extracted (2.02 and 1.68 mV worst).
   * - V6
     - low
     - The read instant of 240 ns is stated nowhere, and SFDR depends on it.
     - The datasheet states the timing of the three phases and the read
       instant, 240 ns after the hold edge and 5 ns before hold falls, and
       plots SFDR against the read instant at ss_hot.
     - Read-instant run (runs/read_instant.md, leaves extracted, one tone run
       at ss_hot sampled again): SFDR 95.5 dB at 180 ns, 94.3 dB at 210 ns
       and 94.8 dB at 240 ns; 89.4 dB at 170 ns. The 4 dB drop seen on the
       first cut at 180 ns is gone.
   * - V7
     - low
     - doc/class_ab.rst gives 2.5 pF Miller capacitors and a 0.5 pF filter.
     - The document follows the cell: four 25 um units a side, about 85 kohm
       and 2 pF on ab_n, the headroom figures of the headroom run.
     - Reading.
   * - V8
     - high
     - The step at ss_hot is slew limited at about 6 V/us and settles 15 ns
       inside the 180 ns instant.
     - Tail 70 uA with folding sources of 80 uA and an output stage at about
       140 uA;
       the step bench prints the settling time to 0.5 mV and the slew rate in
       both directions. The tail of the step came from pcas and ncas kicked
       by the cascode gates, and their decoupling grew to 4 pF each.
     - step bench (extracted leaves, sign-off run): settling to 0.5 mV in
       147.1 and 131.5 ns at ss_hot, 126.4 and 131.5 ns at ss_cold; slew 5.34
       and 5.63 V/us at ss_hot. With the whole track-and-hold extracted the
       step up takes 151.9 ns at ss_hot, because the metal 5 shield of W7 loads x.
       10 V/us was not reached in three recorded attempts (runs/tradeoff.md,
       schematic), each of which cost noise or margin; listed as review-slew.
   * - W1
     - high
     - At ff, 1.9 V the reset switch closes onto a 0.4 V held output with its
       gate boosted to about vcm + vdd: 2.24 V from gate to out for about
       58 ns of every period.
     - The reset switch closes at the fall of hold, set by a phase latch,
       with its gate driven to vdd; at the rise of track_early the gate is
       boosted from a 1 pF capacitor whose bottom is lifted to the lower of
       0.24 vdd and out less an lvt threshold, so a held output low in the
       range gets no boost and no pair of the switch reaches 1.9 V. A bleed,
       on while reset_b is high, keeps the capacitor some 60 mV under vdd.
       Every device that meets a logic node, in the reset switch and in both
       bootstrap switches, is thick oxide (g5v0d10v5, named for 5 V); only
       the switches, the bottom followers, the reset boost's limiter and the
       boost capacitors stay thin or MIM. J1, J2 and J7 give the turn-off,
       the power-on state and the rails.
     - stress rows (stress bench, leaves extracted): thin oxide at most
       1.885 V over the four corners, the reset switch at most 1.876 V
       (ff_cold), thick oxide at most 3.04 V; function 2.02 mV worst (ff_cold),
       offset 0.013 mV sigma; track margin 58.2 deg worst (ss_cold).
       The attempts on the bootstrap switches are in
       runs/stress.md (recorded before the reset switch was redesigned) and
       those on the reset switch in doc/failures.rst and runs/junction.md.
   * - W2
     - high
     - The iref pin is two nfet drops above vss, start-up is benched from
       ideal sources, and there is no power-down.
     - Not built yet.
     - Listed as review-reference in signoff/pending.
   * - W3
     - medium
     - Supply ripple reaches out in hold through the loop gain alone, and
       nothing states the rejection.
     - Measured and stated. The path was charge coupled onto x: pcas
       followed vdd, so the fold nodes and pair drains followed it, and C_NM
       carried that onto x. pcas is now low-passed to vss and the folded
       cascodes' wells sit on their sources (J5).
     - supply bench (leaves extracted, runs/supply.md): 40.5 to 41.8 dB at 100 kHz, 22.6 to 26.0 dB at 1 MHz
       and 31.4 to 38.9 dB at 10 kHz over the four corners; held by
       the supply_rejection row (at least 37 dB at 100 kHz). The datasheet
       gives the table and the curve from 10 kHz to 10 MHz.
   * - W4
     - medium
     - The model's terms cannot be told apart, and model_check compares one
       SFDR at tt.
     - Not built yet.
     - Listed as review-model-terms in signoff/pending.
   * - W5
     - medium
     - ngspice's .pz fails on the whole hold deck, and the pending row blamed
       the method.
     - Not built yet.
     - Listed as model-pz in signoff/pending.
   * - W6
     - medium
     - Magic adds metal 4 over metal 3 across every MIM plate on top of the
       MIM model.
     - A double count of the sign-off's extraction, left as it is: the capm
       plate lies on a plane of its own in the kit's Magic rules, which never
       shields metal 4 from metal 3.
     - MIM run (runs/mim.md): 4.4 % extra on a lone 25 um unit, 4.5 % on a
       15.73 um one, the same with the capm plate removed. Rerun with the
       excess removed, every row holds; noise at ss_hot 135.9 uV. Listed with
       the prefix tool: as review-mim in signoff/pending.
   * - W7
     - medium
     - x and Cs lie open above, and a chip-level wire on metal 5 over them
       would break the function row.
     - A metal 5 plate on vss over Cs, the x channel and the input pair with
       its C_NM, tied to the vss rail by a strap (layout/trackhold.py). The
       datasheet states the keep-out.
     - Coupling run (runs/coupling.md, whole extracted, tt): a 3.2 um hold
       wire on metal 5 across Cs and the x channel adds 24 fF to x and moves
       the held output to 19.3 mV without the plate; beside the plate it adds
       0.2 fF. The plate adds about 84 fF from x to vss (runs/wiring.md).
       DRC, LVS and extraction of the whole pass.
   * - W8
     - low
     - The step at ss_hot is slew limited and its time margin follows iref;
       no iref range is stated.
     - Not built yet.
     - Listed as review-iref-range in signoff/pending.
   * - J1
     - high
     - At every turn-off of the reset switch the gate was pulled down while
       the boost device still joined it to the capacitor top; the bottom fell
       to -0.7 V and the n-wells on reset_top to about 0.9 V under their vdd
       sources: 0.79 to 1.01 V of forward bias beside x as x is released.
     - The boost device is turned off at the fall of track_early, a gate
       delay before the pull-down, with charge from vdd; the bottom carries
       0.5 pF to vss and is clamped once the gate is down. Four further faults
       met on the way (the boost gate floating while the drive lifts the
       switch gate, a slow reset_d at ss_cold, the bleed draining the top
       after reset_charge turned off) are in doc/failures.rst. The stress
       bench prints junction_v, the largest forward bias of any source,
       drain or n-well of the three switches and their drivers, and the
       junction row holds it to 0.3 V.
     - stress bench (leaves extracted): junction 0.210 to 0.272 V over the
       four corners, worst at ss_cold (reset_e's inverter drain); thin oxide
       at most 1.885 V, reset switch 1.876 V, thick oxide 3.04 V (ff_cold).
       reset_resistance 714 ohm at ss_cold against 1000 (sampling network,
       extracted).
   * - J2
     - high
     - A supply ramp with the phases low left out at vdd, and the first hold
       put the flip switch at 1.96 V; neither the stress bench nor the
       startup bench judged it.
     - A power-on state: an idle detector (a thick pfet of l = 3 um into
       0.2 pF, discharged by hold and track_early) holds the reset gate at vdd
       without boost, keeps the pull-down off and clears the phase latch, so
       out stays near x. The powerup bench (5 us ramp with every phase low,
       then three periods) has rows of its own for stress, thick oxide and
       junctions.
     - powerup bench (leaves extracted): thin oxide at most 1.885 V
       (ff_cold), thick oxide at most 3.13 V. Junctions: 0.70 to 1.02 V
       during the ramp, while vdd is under the thick pfets' threshold and the
       boost capacitor tops charge through the junctions of their charge
       devices; within 0.271 V after it, from 4.9 us
       on (runs/junction.md). Three attempts
       recorded; listed as powerup_junction in signoff/pending.
   * - J3
     - medium
     - The input switch's stress figure sat on the measure's own 0.5 V
       inversion threshold at every corner.
     - Gate to bulk is judged on the accumulation side only (bulk above gate
       for an nfet); on the other side the oxide holds the gate-to-channel
       voltage that gate-source and gate-drain already judge, or less in
       depletion. No threshold is left in the rule.
     - tests/test_stress.py: waveforms on both sides of the old threshold and
       in accumulation. stress bench: the input switch's worst pair is now
       its boost capacitor, 1.885 V at ff_cold, and 1.69 V at ss_hot.
   * - J4
     - medium
     - The function bench read 0.4 V nowhere, and the held error doubled with
       a slope of -1.3 mV/V from out to x coupling across the redrawn reset
       switch.
     - The bench reads 0.4, 0.65, 0.9, 1.15 and 1.4 V at edges 3 to 11. The
       reset switch's out and x wiring leave it on opposite sides, with vss
       between them.
     - coupling run (runs/coupling.md, whole extracted, tt): 0.91 fF from out
       to x, slope -0.456 mV/V, -0.018 mV/V with those capacitors deleted;
       function error 1.725 mV at tt. function and function_typical rows
       (leaves extracted) with 0.4 V judged: 1.36 to 2.02 mV over the
       corners, 1.73 mV at tt.
   * - J5
     - medium
     - Supply rejection in hold was 23.6 dB at 100 kHz and 21 dB at 1 MHz,
       flat from 10 kHz, through pcas following vdd and C_NM onto x.
     - pcas is taken from its replica diode through a low-pass of two
       0.5/20 um nfets biased by a replica into 4 pF to vss, and the folded
       cascodes' n-wells sit on their sources, so the fold nodes no longer
       follow vdd. The supply_rejection row went from 20 to 37 dB.
     - supply run (runs/supply.md, leaves extracted): 40.5 to 41.8 dB at 100 kHz, 22.6 to 26.0 dB at 1 MHz
       and 31.4 to 38.9 dB at 10 kHz over the four corners. Attempts:
       the fold nodes referenced to vss from a pfet source into poly (the
       folding sources lose their headroom), and the inp gate isolated with a
       copy of Cs so that C_NM injects in common mode (noise past its
       limit). The 1 MHz aim of 34 dB is listed as review-supply in
       signoff/pending.
   * - J6
     - low
     - A clean clone's CI took 28 min, the stress bench 390 s a corner.
     - The stress deck runs 1.55 us (two holds at each end of the range) at
       steps of at most 50 ps and saves only the nets that its figures read, from a card that
       benches/post/stress.py writes from the cells and a test compares;
       the stress_rails and powerup benches judge the rails and the ramp.
     - README, CI paragraph: 28 minutes before, 41.6 minutes with the two
       new benches at steps of 20 ps, 33.7 to 35.2 minutes at 50 ps (stress bench
       126 to 141 s a corner; runs/switch_timing.md compares the two steps); the tone bench, 511 to 756 s a corner at
       reltol 1e-4, now sets the time. On two cores CI would run well over an
       hour (review-ci-time in signoff/pending).
   * - J7
     - medium
     - With an input below 0.4 V the reset switch closed onto the held output
       with 1.93 V from gate to source at ff_cold.
     - The reset switch's boost is limited by out less an lvt threshold, so
       a held output low in the range or at a rail gets none, and it closes
       at the fall of hold while the flip switch holds the bottom. With out
       held at vdd the switch, driven to vdd and not yet boosted, cannot
       pull x all the way up before the flip switch opens, and the floating
       bottom then rises over vdd. The datasheet states vss to vdd as the
       input's absolute maximum range.
     - stress_rails bench (leaves extracted): junctions within 0.278 V and
       thick oxide within 3.52 V at every corner; the reset switch 1.976 V
       and the bootstrap switches up to 2.110 V (flip switch, ff_cold) and
       1.918 V (input switch, tt) as they close onto a rail-to-rail step.
       Listed as stress_rails in signoff/pending.
