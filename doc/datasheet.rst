rietrackhold track-and-hold
===========================

rietrackhold is a single-ended flip-around track-and-hold for a 2 MS/s
telemetry ADC on SKY130 at 1.8 V. During track a bootstrapped switch connects
the input to the bottom plate of a 2 pF MIM sampling capacitor (Cs), and the
reset switch closes the hold buffer around itself as a unity-gain follower, so
the top plate (x) sits at vcm plus the offset of the buffer. The reset switch
opens first and fixes the charge on x (bottom-plate sampling), then the input
switch opens. In hold the flip switch connects the bottom plate to the output,
which then equals the sampled input with no capacitor ratio in the gain and
with the offset cancelled. The hold buffer is a two-stage op-amp with a
class-AB output and combined Miller and negative Miller compensation. It
drives the ADC's 2 pF sampling capacitor. The phases, vcm and the 10 uA
reference come from outside the IP.

The IP is built to the following rows of its specification, which hold at all
four corners unless one is named.

====================  ===============  =========================================
Figure                Limit            Condition
====================  ===============  =========================================
SFDR                  at least 62 dB   468.75 kHz 1 Vpp tone, 64-point record
Settling error        at most 0.5 mV   180 ns after the hold edge, 0.4 to 1.4 V
Phase margin, hold    at least 55 deg  2 pF load
Phase margin, track   at least 45 deg  unity-gain reset, Cs and 2 pF load
Output offset sigma   at most 2 mV     before trim, 30 mismatch samples
Output noise in hold  at most 150 uV   estimate from .noise, kT/C at 105 C
Power                 at most 1.2 mW   tt, 2 MS/s, bias and bootstrap included
====================  ===============  =========================================

Block diagram
-------------

The top level (``trackhold``) contains the five leaves below and nothing else.
sampling_network holds Cs, the reset switch and the flip switch, which is a
second bootstrap_switch.

::

                      track                  track_early   hold
                        |                         |          |
             +----------+-------+        +--------+----------+--+
     vin ----+ bootstrap_switch +-bottom-+ sampling_network      |
             +------------------+        +---+----------+-----+--+
                                             |          |     |
     vcm ------------------------------------+          | x   | out
                                             |          |     |
                                         inp |      inn |     |
                                       +-----+----------+--+  |
                                       | input_stage       |  |
                                       +-----+----------+--+  |
                                      fold_a |   fold_b |     |
                                       +-----+----------+--+  |
                                       | output_stage      +--+------- out
                                       +-------------------+

             +--------------+  nbias, pbias              to input_stage
     iref ---+ bias_network +  nbias, pcas, ncas, ab_n  to output_stage
             +--------------+

Ports
-----

===========  =========  ==================  ====================================
Port         Direction  Level               Function
===========  =========  ==================  ====================================
vin          input      0.4 to 1.4 V        signal, charges Cs during track
vcm          input      0.9 V               common mode, 4 pF decoupling inside
iref         input      10 uA into the pin  bias reference
track        input      0 to vdd            closes the input switch
track_early  input      0 to vdd            closes the reset switch
hold         input      0 to vdd            closes the flip switch
out          output     0.4 to 1.4 V        held value in hold, vcm in track
vdd          supply     1.7 to 1.9 V        supply
vss          supply     0 V                 ground and substrate
===========  =========  ==================  ====================================

The ports follow the order of the ``trackhold`` subcircuit, and the phases are
active high. The iref pin sits two nfet gate-source drops above vss (near
1.36 V at tt in the headroom run, schematic), and out is loaded by the ADC's 2 pF
sampling capacitor.

Operating conditions
--------------------

The rows are judged at the four corners below, which span the supply range of
1.7 to 1.9 V and the temperature range of -40 to 105 C.

=======  =======  =====  ======  =========  ==========
Corner   Process  vdd    Temp    Resistors  Capacitors
=======  =======  =====  ======  =========  ==========
tt       tt       1.8 V  27 C
ss_hot   ss       1.7 V  105 C   high       high
ff_cold  ff       1.9 V  -40 C   low        low
ss_cold  ss       1.7 V  -40 C   high       high
=======  =======  =====  ======  =========  ==========

ss_hot is the settling corner, ss_cold the headroom corner and ff_cold the
expected corner of negative Miller over-compensation. The headroom and
crossing runs add ff at 1.7 V and 105 C, and the ss and ff corners with the
opposite passives.

In the testbenches the signal and each phase come through 100 ohm, vcm from a
0.9 V source through 500 ohm and iref from a 10 uA source with 10 Mohm in
parallel. The phases swing from 0 to vdd with 0.3 ns edges, and out carries
2 pF to vss.

Timing
------

The period is 500 ns. Times below are measured from the rising edge of hold
(the hold edge) to the start of each 0.3 ns edge.

===========  ========  ========  ====================================
Phase        Rises at  Falls at  Switch closed while high
===========  ========  ========  ====================================
hold         0 ns      245 ns    flip switch, bottom to out
track        250 ns    495 ns    input switch, vin to bottom
track_early  250 ns    492 ns    reset switch, x to out
===========  ========  ========  ====================================

::

  time (ns)     0                    240 245 250                492 495 500
                |                      |   |   |                  |   |   |
                 __________________________                                ___
  hold         _|                          |______________________________|
                                                ______________________
  track        ________________________________|                      |_______
                                                __________________
  track_early  ________________________________|                  |___________
                                       ^                          ^
                                    read                        sample

The sampling instant is the fall of track_early, 8 ns before the next hold
edge, where the reset switch opens and fixes the charge on x. The gate of the
reset switch falls within 0.7 ns of track_early (schematic, as noted in
sampling_network). The input switch opens 3 ns
later. The 5 ns gaps between hold and track keep the flip and input switches
from conducting together, and they must also contain the turn-off delay of the
bootstrap switches at ss_cold.

The ADC reads the held value 240 ns after the hold edge (the read instant),
5 ns before hold falls. The settling row is judged earlier, at 180 ns. SFDR at
ss_hot depends on the read instant, and the SFDR figures in this datasheet are
taken at 240 ns.

.. image:: read_instant.png
   :alt: SFDR against read instant at ss_hot

*SFDR against read instant at ss_hot (tone bench, leaves extracted).*

Results
-------

Every figure below comes from one ``signoff run`` of each configuration
(``make test``). "Leaves extracted" is signoff/rietrackhold.toml, where every
leaf is simulated from its extracted layout (C only) and the leaves are joined
as in the schematic. "Whole extracted" is signoff/trackhold.toml, which
extracts the drawn track-and-hold flat. "Model" is the real-number model
fitted at the corner by the model bench of signoff/rietrackhold.toml. Noise
is an estimate from .noise.

==========================================  ================  =========  ========  ================  ==================
Row                                         Limit             Worst      Corner    Source            Bench
==========================================  ================  =========  ========  ================  ==================
SFDR, 468.75 kHz, 1 Vpp, 64 points          at least 62 dB    82.9 dB    ss_cold   whole extracted   tone
Settling error at 180 ns                    at most 0.5 mV    0.133 mV   ss_hot    whole extracted   step
Held output minus input at tt               at most 5 mV      0.98 mV    tt        whole extracted   function
SFDR, 468.75 kHz, 1 Vpp, 64 points          at least 62 dB    81.9 dB    ss_cold   leaves extracted  tone
SFDR at tt (stretch)                        at least 70 dB    86.4 dB    tt        leaves extracted  tone
Settling error at 180 ns                    at most 0.5 mV    0.136 mV   ss_cold   leaves extracted  step
Phase margin in hold, 2 pF load             at least 55 deg   67.5 deg   ss_cold   leaves extracted  loop_hold
Phase margin in track                       at least 45 deg   62.15 deg  ss_hot    leaves extracted  loop_track
Offset sigma, 30 samples                    at most 2 mV      0.018 mV   tt        leaves extracted  offset
Output noise in hold (estimate)             at most 150 uV    133.6 uV   ss_hot    leaves extracted  noise
Power at 2 MS/s                             at most 1.2 mW    0.639 mW   tt        leaves extracted  power
Held output minus input, five levels        at most 5 mV      1.42 mV    ff_cold   leaves extracted  function
Held output minus input at tt               at most 5 mV      0.97 mV    tt        leaves extracted  function
Third sample after a 5 us supply ramp       at most 5 mV      1.23 mV    ff_cold   leaves extracted  startup
Model SFDR minus transistor SFDR at tt      at most 3 dB      1.3 dB     tt        model             model_check
Model SNDR, 1024 points, noise (stretch)    at least 64 dB    68.6 dB    ss_hot    model             model
Model SFDR (the project's own row)          at least 62 dB    84.1 dB    ss_cold   model             model
==========================================  ================  =========  ========  ================  ==================

The step settles to 0.5 mV within 147.5 ns at every corner and slews at
5.35 V/us or more (step bench, leaves extracted). Five items are open and
listed in signoff/pending: the slew rate of 10 V/us, the wiring budgets of
the drawn layout, the peak voltages of the bootstrapped switches, the model's
second harmonic at 968.75 kHz, and the model's poles and zero, which come from
a fit to the ac response because ngspice's .pz gives no usable roots here.

Curves
------

Each picture is drawn by a script under doc/plots/ from its own simulation
(``make plots``), and the layout by ``make picture``.

.. image:: tone_ss_cold.png
   :alt: held tone and its spectrum at ss_cold

*Held tone and its spectrum at ss_cold, the corner of the lowest SFDR, with
the whole track-and-hold extracted (doc/plots/tone_ss_cold.py, tone bench of
signoff/trackhold.toml): 82.9 dB, set by HD2.*

.. image:: step_ss_hot.png
   :alt: full-scale step at ss_hot

*Output minus its final value after the full-scale step up and down at
ss_hot, leaves extracted (doc/plots/step_ss_hot.py, step bench): 0.115 mV
(up) and 0.095 mV (down) at 180 ns, inside 0.5 mV after 147.5 and 128.9 ns.*

.. image:: loop_hold.png
   :alt: hold loop gain and phase at the four corners

*Hold loop gain and phase with out at 0.9 V at the four corners, leaves
extracted (doc/plots/loop_hold.py, runs/decks/plot_loop_hold.sp): crossover
7.1 MHz (ss_hot) to 10.8 MHz (ff_cold), phase margin 67.9 to 69.7 deg.*

.. image:: cnm.png
   :alt: capacitance at x, hold phase margin and settling error against C_NM

*Capacitance at x, hold phase margin and settling error against C_NM at
ss_hot and ff_cold (doc/plots/cnm.py, from runs/cnm.md, schematic of the
first cut of the op-amp). The drawn C_NM is 98 fF each.*

.. image:: layout.png
   :alt: layout of the whole track-and-hold

*The drawn track-and-hold (layout/trackhold.py, picture by layout/picture.py).*

Behavioural model
-----------------

model/trackhold.sv is a real-number SystemVerilog model of the whole
track-and-hold for chip-level simulation in Icarus Verilog (``iverilog
-g2012``). It has the ports of the circuit that carry signals: vin, vcm and out
are ``real``, and track, track_early and hold are ``logic``. At the fall of
track_early it takes u = vin - vcm and the input slope, and forms the held value

.. math::

   v_{held}[n] = v_{cm} + C(u[n]) + M(u[n-1])
                 - \left(R_s + R_{on}(u[n], \dot v_{in})\right) C_s \dot v_{in} + e[n]

where C is the static curve after a mid-scale sample (gain error and
injection, a cubic), M the change that the previous sample leaves (a cubic
without a constant), R_s the 100 ohm source, R_on = r0 + r1 u + r2 u^2 +
r_slope dvin/dt the input path in track, and e a normal sample of the hold
noise estimate from a seeded ``$dist_normal``. While hold is high, out follows
the held value through the hold loop, two poles and one zero in a discrete
state space at 1 ns steps, whose reference moves no faster than the slew
rates. While hold is low out returns to vcm plus the track offset.

The bench ``model`` (benches/model/model.py) fits every parameter at the
corner from four transistor runs with every leaf extracted, and then runs the
model on the 64-point tone and on a 1024-point record with noise (239 cycles).

=====================  ====================================================
Parameter              Source run
=====================  ====================================================
C, track offset        nine levels from 0.4 to 1.4 V, each after a 0.9 V
                       sample, read 240 ns after the hold edge
M                      the same levels, each after itself
R_on, r_slope          a 968.75 kHz 1 Vpp tone into the input switch and the
                       sampling network, the charge on Cs at 16 sampling
                       instants against the source
Hold loop              ac response from vcm to out at the operating point of
                       loop_hold (out at 0.9 V), fitted with two poles and
                       one zero up to twice its bandwidth
Slew rates             the steps to 0.4 and 1.4 V of the static run
Cs, noise              the noise bench: a probe sampling network and the
                       .noise estimate
=====================  ====================================================

The memory term M carries most of the second harmonic at 468.75 kHz. At tt
the quadratic terms of C and M have opposite signs and nearly cancel on dc
levels, where each sample follows an equal one, but on a tone M acts one
sample later and they no longer cancel (model bench, see the table of fitted
figures below). The slope term covers the boosted gate's lag
behind the input, which grows with frequency. ``model_check``
(benches/model/check.py) runs the tone bench on transistors and the model at
tt, and prints the difference of their SFDR.

The fitted figures at each corner (model bench in the sign-off run of
signoff/rietrackhold.toml, leaves extracted) are below, beside the hold phase
margin that loop_hold prints with out at 0.9 V. The closed hold loop has a
complex pole pair, given as its natural frequency and Q, and a zero in the
right half plane. The fit stays within 0.15 dB and 4.2 deg of the ac response
up to twice the loop's -3 dB frequency.

=======  =========  =====  =========  ==========  ============  ===========  =========
Corner   Poles      Q      RHP zero   Hold PM     Slew up/down  Noise        Model
         (MHz)             (MHz)      at 0.9 V    (V/us)        (uV)         SFDR (dB)
=======  =========  =====  =========  ==========  ============  ===========  =========
tt       19.6       0.57   48.1       68.7 deg    5.97 / 6.23   124.9        87.7
ss_hot   15.8       0.56   37.2       68.7 deg    5.35 / 5.64   133.6        99.6
ff_cold  24.2       0.55   64.8       69.7 deg    6.56 / 6.84   116.6        85.5
ss_cold  20.3       0.59   50.8       67.9 deg    5.43 / 5.64   108.4        84.1
=======  =========  =====  =========  ==========  ============  ===========  =========

The model is compared with the transistors at tt only, where its SFDR lies
1.3 dB above the tone bench's 86.4 dB. At ss_hot its second harmonic falls to
-99.6 dBc against -84.0 dBc on transistors, and at 968.75 kHz it misses the
transistors' second harmonic by 8.4 dB at tt (runs/r3.md), so chip-level
results near the SFDR limit must be taken from the transistors.

Changes from the 3.3 V original
-------------------------------

The hold buffer follows the two-stage op-amp of "Operational Amplifier Design
in CMOS at Low-Voltage for Sensor Input Front-End Circuits in VLSI Devices"
(Zaidi, Grout and A'ain, section 3.5). A differential pair folded into a
cascoded summing mirror drives a class-AB stage with a floating control biased
from stacked diodes, with two negative Miller capacitors around the first
stage and two Miller capacitors around the second. The original is sized by
gm/ID (section 5) for 3.3 V on a 0.35 um process, and its results
(section 6.2) are open-loop figures at typical into at most 1 pF, over which
its phase margin falls from 63 to 51 degrees.

The figures below come from the runs named beside them. The headroom,
fold-node, noise-sweep and C_NM runs under runs/ and the one-device sweeps of
``make char`` simulate the schematic; the step and loop figures come from the
sign-off runs with every leaf extracted, and the failure notes
(doc/failures.rst) name the run behind each of theirs.

Supply and thresholds
~~~~~~~~~~~~~~~~~~~~~

At ss and -40 C the pfet_01v8 threshold is 1.12 V at L = 0.5 um (one-device
sweeps of the kit models, ``make char``). Because no node can sit two pfet
drops below vdd at 1.7 V, pbias and pcas each come from a single pfet diode,
pcas with a 25.5 um poly drop above it. The input pair is nfet_01v8 (90/1 um,
70 uA tail) where the original uses pfets, because a pfet pair would need its
common source about one threshold above the 0.9 V inputs. Each folding source
carries the whole tail plus 10 uA (80 uA), so that a fold node survives a
fully switched pair at the hold edge. In place of the moderate inversion of
the original, the output devices run in weak inversion for headroom and the
folding sources in strong inversion, which keeps their gm under that of the
pair.

Class-AB control
~~~~~~~~~~~~~~~~

The floating control of the original pairs an nfet with a pfet. The pfet would
need its gate near -0.2 V at ss, 1.7 V and -40 C, and only the nfet (``xmab``,
96/0.5 um, from gp to gn) is kept. Its gate ab_n is two nfet drops, set by
iref in replicas of ``xmab`` and of the output nfet and filtered by an RC of
about 85 kohm and 2 pF. The output nfet (180/1 um) rests near 140 uA, fifteen
times its replica, and the loop forces the same current through the output
pfet (550/0.16 um). At ss and -40 C the gates rest about 110 mV apart, which
leaves ``xmab`` 61 mV above saturation.

The minimum current that the pfet half kept in the output pfet is now set by a
comparator with one pfet drop. A 1/27 copy of the output pfet is compared with
a 0.6 uA sink, and below about 16 uA an inverter turns on an nfet (``xmx``)
from gp to gn, which hands the drive to gn. The output pfet keeps at least
27 uA through the hold edge at ss_cold (fold-node run).

Negative Miller
~~~~~~~~~~~~~~~

Section 4.3 gives the input capacitance of a non-inverting gain A with a
feedback capacitor as ``C_I' = C_I + (1 - |A|) C_NM``. At the fold nodes the
gain from a pair gate is close to one, and C_NM (1 - A) would be near zero. A
10 kohm poly resistor is therefore placed between each pair drain and its fold
node, which lifts the in-phase gain at the drain to about two. Each C_NM
(98 fF, one 7 x 7 um MIM unit) joins a pair gate to the opposite drain.

In the C_NM sweep (schematic, recorded with the first cut of the op-amp),
100 fF each takes the capacitance at x from 243 to 55 fF at ss_hot and from
259 to 127 fF at ff_cold, and the settling error at ss_hot from 0.500 to
0.152 mV. At ff_cold the settling error rises instead, from 0.012 to 0.034 mV.
At 200 fF each, x reads -124 fF at ss_hot and -5 fF at ff_cold, and at 400 fF
the hold margin falls to 50.8 degrees at ss_hot. Over-compensation therefore
sets in at ss_hot first, and the drawn size keeps the net capacitance at x
positive at both corners.

Miller compensation
~~~~~~~~~~~~~~~~~~~

As in section 4.2, one Miller capacitor runs from out to each output gate. The
original uses 0.31 pF for C_M and C_NM alike (section 6.2). Here each Miller
capacitor is 5 pF, four 25 x 25 um MIM units with their bottom plates on out,
because the MIM generator of the kit draws no side above 30 um. Noise sets the
size. On the schematic the noise run found 350 and 251 uV at ss_hot with 1 and
1.5 pF each, against 150 uV. With 10 pF in total the hold loop crosses over
at 8.9 MHz at tt with the leaves extracted (hold loop curve above). There is no nulling resistor,
because the contact heads of the resistors added about 50 uV of output noise
and the right-half-plane zero of section 4.2, at gm2/Cm, lies past 80 MHz.

Settling at ss_hot
~~~~~~~~~~~~~~~~~~

The hold step at ss_hot is slew limited. With the leaves extracted it slews at
5.35 V/us up and 5.65 V/us down and settles to 0.5 mV in 147 ns up and 129 ns
down (row V8 of the design review). Because the hold noise is fixed by the
Miller capacitance, only the tail current can raise the slew rate. Three
recorded variants (an 80 uA tail, the same with 6 pF Miller capacitors, a
doubled first stage) each cost noise or phase margin, and the 10 V/us target
of that row stays open. The extraction in Magic counts metal 4 over metal 3
across each MIM plate again and adds about 5 percent to each Miller capacitor,
which raised the error at ss_hot from 0.104 to 0.228 mV. The output stage at
about 140 uA with a 70 uA tail brings it to 0.11 mV.

Headroom at ff, 1.7 V and 105 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold of the output pfet is lowest at this crossing, and gp rises
toward vdd. At L = 0.15 um the gate reached 1.44 V with the output at 0.4 V,
the right folded cascode left saturation and the hold loop gain fell to 39 dB.
At L = 0.17 um ``xmab`` kept only 16 mV above saturation at ss and -40 C, so
the output pfet is 0.16 um long. With 96/0.5 um folded cascodes and 91/1 um
folding sources the headroom run at this crossing keeps 53 mV (folding
source), 55 mV (folded cascode) and 54 mV (summing mirror) above saturation,
against a rule of 50 mV.

Model
~~~~~

Section 6.3 extracts poles and zeros, reduces them to three of each and
checks the reduced transfer function against the circuit. Here the reduction
goes to two poles and one zero, which is what the hold step needs, and the
fit is made to the ac response of the closed hold loop. On this circuit
ngspice's .pz returns only real roots, half or more of them in the right half
plane, for a loop whose ac response shows a 68 degree margin (runs/pz.md), so its
roots cannot be used.
