Design review
=============

The plan was reviewed twice before design work, by readers who had only the
requirements and the plan, and the first cut was reviewed again before the
layout. The table keeps each fault they showed, with the fix and the run that
covers it. R1 to R12 come from the first review, S1 to S3 from the second and
V1 to V8 from the review of the first cut. Each figure names the run that made
it and says whether it comes from the schematic or from the extracted layout;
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
     - The reset switch is a bootstrapped 2.5/0.15 um nfet. Its injection is
       signal independent (about 1.0 to 1.4 mV, mean).
     - function row (extracted leaves): 0.51 to 1.42 mV over the corners
       (limit 5 mV). offset row: 0.018 mV sigma over 30 samples. loop_track
       prints the reset switch at 217 to 522 ohm. Crossings
       (runs/crossings.md, extracted leaves) keep the function error under
       1.3 mV, and 30 mismatch seeds at ss_hot and ff_cold spread it by at
       most 0.029 mV sigma (runs/mismatch.md).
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
     - model_agreement row (leaves extracted): model 87.7 dB against
       transistors 86.4 dB at tt, 1.3 dB. One-off at 968.75 kHz, 0.9 Vpp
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
     - noise row (extracted leaves): 133.6 uV at ss_hot, the worst corner,
       108.4 uV at ff_cold. The Miller sweep of runs/noise.md (schematic, as
       recorded with the first cut) found 350 and 251 uV at ss_hot for 1 and
       1.5 pF each, and a hold noise power ratio of 1.79 from 2 to 3 pF
       against 1.50 for a pure 1/Cm law.
   * - R5
     - medium
     - In hold a bench that pins x leaves the op-amp open loop.
     - loop_hold and noise set x from out through a level source and a
       noiseless 1 Gohm resistor, and loop_hold fails when out misses its
       level by 10 mV.
     - phase_margin row (extracted leaves): 67.5 to 69.3 deg over the
       corners, out at 0.4, 0.9 and 1.4 V.
   * - R6
     - medium
     - A track operating point finds the boosted gates near 0.8 V, so the
       input switch is off and the margin reads high.
     - Each boosted gate is held by a noiseless 10 Mohm aid that a chord
       iteration sets to the gate's transient level. A 10 Gohm aid could not
       hold it: the gate leaks about 1 nA at 105 C. loop_track fails when the
       input path lies outside 100 to 150 ohm.
     - phase_margin_track row (extracted leaves): 62.1 to 64.1 deg. Input
       path 101 to 144 ohm over corners and levels, from a 1 MHz drive of the
       input. A 10 mV step in track at ss_hot overshoots by
       1.2 %, below the 6.1 % that a second-order loop with the logged 63.3 deg
       would give, so the reported margin is not optimistic
       (runs/track_step.md). The aids carry no noise, so the 1 and 10 Gohm
       noise comparison was not run.
   * - R7
     - medium
     - A final value taken at 240 ns hides slow tails.
     - The step bench takes the final value at the end of a 2 us hold of the
       same input.
     - tests/test_settling.py holds the three synthetic cases (0.55 mV with
       tau = 26 ns and a 1 mV tail with tau = 300 ns fail, 0.45 mV passes).
       settling row (extracted leaves): 0.136 mV worst, both directions
       printed.
   * - R8
     - medium
     - No p-substrate bootstrap keeps every terminal pair within vdd, and the
       protecting cascode can see the boosted node at turn-off.
     - The capacitor bottom is collapsed first so the gate falls to about vdd,
       then the boost device opens and the cascoded pull-down closes; the
       cascode source is parked at vdd while the gate is boosted.
     - Stress run at ff, 1.9 V (runs/stress.md): 1.938 V at -40 C and
       1.939 V at 105 C against 1.9 V. The 38 mV overshoots come from clock
       kicks on the delay and pull-down nets and stay open.
   * - R9
     - medium
     - Crossover and second pole at ff_cold leave 43 to 57 deg.
     - Crossover near 8 MHz at tt with 10 pF of Miller capacitance in total.
       The pole of the reset switch, the input path and Cs lies near 100 MHz
       at ss_hot, where the track crossover is 6.8 MHz.
     - phase_margin rows (leaves extracted): hold 67.5 to 69.3 deg, track
       62.15 to 64.1 deg over the corners. The model bench's fit of the closed
       hold loop (datasheet, behavioural model): a complex pole pair at 15.8
       (ss_hot) to 24.2 MHz (ff_cold) with Q of 0.55 to 0.59 and a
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
     - sfdr row (extracted leaves): 81.9 dB at ss_cold, worst of the four
       corners; sfdr_extracted (whole, extracted): 82.9 dB at ss_cold. HD2 sets
       both. The hold loop gain at 1 kHz is 77 to 81 dB over the corners and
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
       the function error at tt from 1.35 to 7.68 mV. Wiring run
       (runs/wiring.md, extracted): x couples 0.06 fF to track_early and
       nothing to track and hold. The planted layout fault (hold across the
       sampling capacitor, 24 fF) is caught by function_typical_extracted.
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
       budgets on x, fold_a, fold_b, gp, gn, d1 and d2 are missed, largely
       through Magic counting metal 4 over metal 3 across each MIM plate;
       listed as review-wiring in signoff/pending.
   * - V2
     - high
     - Noise at ss_hot 144.6 uV, 3.6 % under the limit.
     - 90/1 um pair for flicker noise, 4 pF on pcas and ncas, output stage at
       about 140 uA, whose higher second pole lowers the noise peaking.
     - noise row (extracted leaves): 133.6 uV at ss_hot and 108.4 to 133.6 uV
       over the corners, at least 10 % under the limit.
   * - V3
     - medium
     - At ff, 1.7 V, 105 C the right folded cascode keeps 14 mV and its
       folding source 44 mV.
     - Cascodes 96/0.5 um with a 24/0.5 um bias diode, folding sources at
       91/1 um, pcas drop 25.5 um of poly.
     - Headroom run (runs/headroom.md, schematic): 53 mV (folding source),
       55 mV (cascode) and 54 mV (mirror) at ff, 1.7 V, 105 C; no miss at the
       four corners.
   * - V4
     - medium
     - Stress peaks 1.94 V at ff, 1.9 V, and the reset switch's boost device
       opens together with the pull-down.
     - Edge-decoupling and delay capacitors of the bootstrap switch doubled in
       area. A reset turn-off with the boost device opening first was tried
       and taken back, because it cost 4.5 dB of SFDR at tt.
     - Stress run (runs/stress.md, schematic, now with the reset switch's
       devices): bootstrap switch 1.936 and 1.935 V, reset switch 2.24 V
       (gate to out while out returns from a 0.4 V held value). Not met;
       listed as review-stress in signoff/pending.
   * - V5
     - medium
     - Two MIM capacitors in sampling_network are under the 2 um minimum.
     - Both grew to 2 x 2 um; the reset gate's fall moved by under 0.03 ns.
     - DRC of sampling_network passes; function and startup rows met at every
       corner with the leaves extracted (1.41 and 1.24 mV worst).
   * - V6
     - low
     - The read instant of 240 ns is stated nowhere, and SFDR depends on it.
     - The datasheet states the timing of the three phases and the read
       instant, 240 ns after the hold edge and 5 ns before hold falls, and
       plots SFDR against the read instant at ss_hot.
     - Read-instant run (runs/read_instant.md, leaves extracted, one tone run
       at ss_hot sampled again): SFDR 82.4 dB at 180 ns, 83.9 dB at 210 ns
       and 84.0 dB at 240 ns; 80.2 dB at 170 ns. The 4 dB drop seen on the
       first cut at 180 ns is now 1.6 dB.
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
     - step bench (extracted leaves): settling to 0.5 mV in 147 and 129 ns at
       ss_hot, 126 and 132 ns at ss_cold; slew 5.35 and 5.65 V/us at ss_hot.
       10 V/us was not reached in three recorded attempts (runs/tradeoff.md,
       schematic), each of which cost noise or margin; listed as review-slew.
