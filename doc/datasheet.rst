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
track_early  input      0 to vdd            its fall opens the reset switch
hold         input      0 to vdd            closes the flip switch; its fall
                                            closes the reset switch
out          output     0.4 to 1.4 V        held value in hold, vcm in track
vdd          supply     1.7 to 1.9 V        supply
vss          supply     0 V                 ground and substrate
===========  =========  ==================  ====================================

The ports follow the order of the ``trackhold`` subcircuit, and the phases are
active high. vin's absolute maximum range is vss to vdd, held or tracked (see
Switch stress); only 0.4 to 1.4 V is converted to the rows' accuracy. The
iref pin sits two nfet gate-source drops above vss (near 1.36 V at tt in the
headroom run, schematic), and out is loaded by the ADC's 2 pF sampling
capacitor.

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

===========  ========  ========  ==========================================
Phase        Rises at  Falls at  Switch
===========  ========  ========  ==========================================
hold         0 ns      245 ns    flip switch (bottom to out) closed while
                                 hold, delayed by two gates, is high
track        250 ns    495 ns    input switch (vin to bottom) closed while
                                 high
track_early  250 ns    492 ns    reset switch (x to out) closed from the
                                 fall of hold to the fall of track_early
===========  ========  ========  ==========================================

::

  time (ns)     0                    240 245 250                492 495 500
                |                      |   |   |                  |   |   |
                 __________________________                                ___
  hold         _|                          |______________________________|
                                                ______________________
  track        ________________________________|                      |_______
                                                __________________
  track_early  ________________________________|                  |___________
                                            ______________________
  reset switch ____________________________|                      |___________
                                       ^                          ^
                                    read                        sample

The sampling instant is the fall of track_early, 8 ns before the next hold
edge, where the reset switch opens and fixes the charge on x. The reset switch
is set closed by a latch at the fall of hold, while the flip switch, driven by
hold through two more gates, still holds the capacitor bottom at out, so that
x, out and the bottom are joined before the bottom floats; the input switch
then closes at the rise of track. Over the four corners (switch timing run, runs/switch_timing.md, stress
bench with the leaves extracted, a switch counted closed while its gate is
0.5 V above the lower of its two terminals):

=====================================  ===============
Event                                  Delay
=====================================  ===============
reset switch closes after hold falls   2.0 to 4.5 ns
flip switch opens after hold falls     2.6 to 6.7 ns
input switch closes after track rises  1.9 to 3.7 ns
reset switch opens after track_early   1.7 to 3.1 ns
falls
input switch opens after track_early   4.5 to 7.6 ns
falls
flip switch closes after hold rises    3.0 to 6.0 ns
=====================================  ===============

In the same period the flip switch opens 1.6 to 2.9 ns after the reset
switch closes with out at 0.4 V, but within 0.35 ns of it, either way, with
out at 1.4 V, where the unboosted reset gate takes longer to rise past out
and the boosted flip gate falls past it sooner. The 5 ns gaps between hold
and track keep the flip and input switches from conducting together, and they must also contain the turn-off delay of the
bootstrap switches at ss_cold. A controller that keeps track_early high
without a hold before it (the first period) gets the reset switch closed at
the rise of track_early.

While the reset switch is closed its gate is first driven to vdd, and at the
rise of track_early it is boosted from a 1 pF capacitor whose bottom is lifted
to the lower of 0.24 vdd and out less an lvt threshold, so a held output low
in the range or at a rail gets no boost. The boost device is turned off at the
fall of track_early, a gate delay before the gate is pulled down. The reset
switch conducts within 1000 ohm at vcm at every corner (714 ohm at ss_cold,
reset_resistance row of signoff/sampling_network.toml, extracted).

Power-on state
~~~~~~~~~~~~~~

While vdd ramps with every phase low, or whenever hold and track_early both
stay low for far longer than the 8 ns gaps of normal running, an idle detector holds the reset switch's gate at vdd without boost,
keeps its pull-down off and clears the phase latch, so out is held near x and
the op-amp near unity gain; the first hold and track edges end the state
without a command from the controller. The powerup bench (5 us ramp, then
three periods) judges the switches through it.

Switch stress
-------------

In steady state and in every transient, at every corner, no pair of terminals
of a thin-oxide device (nfet_01v8, nfet_01v8_lvt, pfet_01v8) of the three
switches reaches 1.9 V: gate to source, gate to drain, drain to source, the
plates of each boost capacitor, and gate to bulk on the accumulation side
(bulk above gate for an nfet, gate above bulk for a pfet). With the gate on
the channel side of the bulk the surface is either inverted, and the oxide
holds the gate-to-channel voltage that the gate-source and gate-drain pairs
already judge, or depleted, and the depletion layer takes part of it; the rule
has no threshold on which a figure can sit. A node that swings rail to rail
overshoots at every edge, and at 1.9 V any overshoot passes that limit, so
every device whose terminals meet a logic node is thick oxide
(nfet_g5v0d10v5, pfet_g5v0d10v5, named by the kit for 5 V). Only the main
switches, the followers that lift the boost capacitor bottoms, the reset
boost's limiter and the boost capacitors themselves stay thin or MIM, and each
boost capacitor is bled under vdd, so that the edges that reach it cannot lift
it past the supply.

No source, drain or n-well junction of those devices and their drivers is
forward-biased by more than 0.3 V (a pfet's bulk is its n-well, wherever that
well is tied, and the well also meets the substrate). The stress bench holds
0.4 V and 1.4 V and tracks both; the stress_rails bench holds and tracks vss
and vdd; the powerup bench ramps vdd over 5 us with every phase low and runs
three periods after it. Each prints its figures to 0.1 mV.

=====================================  ==========  ===========  ========
Figure                                 Limit       Worst        Corner
=====================================  ==========  ===========  ========
thin oxide, 0.4 to 1.4 V (stress)      at most     1.885 V      ff_cold
                                       1.9 V
reset switch, 0.4 to 1.4 V (stress)    at most     1.876 V      ff_cold
                                       1.9 V
thick oxide, 0.4 to 1.4 V (stress)     at most     3.04 V       ff_cold
                                       5.0 V
junctions, 0.4 to 1.4 V (stress)       at most     0.272 V      ss_cold
                                       0.3 V
thin oxide, inputs at the rails        at most     2.110 V *    ff_cold
(stress_rails)                         1.9 V
thick oxide, inputs at the rails       at most     3.52 V       ff_cold
                                       5.0 V
junctions, inputs at the rails         at most     0.278 V      ff_cold
                                       0.3 V
thin oxide, supply ramp (powerup)      at most     1.885 V      ff_cold
                                       1.9 V
thick oxide, supply ramp               at most     3.12 V       ss_cold
                                       5.0 V
junctions, supply ramp                 at most     1.016 V *    ss_cold
                                       0.3 V
=====================================  ==========  ===========  ========

*Leaves extracted, sign-off run of signoff/rietrackhold.toml; the attempts on
the misses are recorded in runs/junction.md.*

Rows marked * are missed and stand in signoff/pending. With an input at a
rail the bootstrap switches close onto a rail-to-rail step: the flip switch
takes 2.110 V from gate to drain at ff_cold and the input switch 1.918 V from
drain to source at tt, 1.84 V or less at the ss corners. Through the supply
ramp the charge devices' p+ sources on vdd forward-bias their n-wells on the
boost capacitor tops by 0.70 to 1.02 V while vdd is under the thick pfets'
threshold and the tops charge through those junctions at about 1 uA; after
the ramp, from 4.9 us on, every junction is within 0.271 V (runs/junction.md).

The input's absolute maximum range is vss to vdd, held or tracked: the
stress_rails bench shows no junction forward-biased past 0.3 V and thick
oxide within its rating there, with the thin-oxide excess above. Out of the
0.4 to 1.4 V range the held value is not converted to its accuracy.

The ADC reads the held value 240 ns after the hold edge (the read instant),
5 ns before hold falls. The settling row is judged earlier, at 180 ns. SFDR at
ss_hot depends on the read instant, and the SFDR figures in this datasheet are
taken at 240 ns.

.. image:: read_instant.png
   :alt: SFDR against read instant at ss_hot

*SFDR against read instant at ss_hot (tone bench, leaves extracted).*

Routing over the block
----------------------

Node x (the top plate of Cs, the x track and channel and the pair gates)
sets the held value: each femtofarad from x to a phase moves the held output
by about 0.54 mV (coupling run, schematic). The block draws its own metal 5
plate on vss over Cs, the x track and channel, and the input pair with its
C_NM, and a strap from it over the reset switch drain to the vss rail. In the
block's coordinates the plate covers x = 962.8 to 1074.8 um and y = 84.5 to
105.8 um, and reaches down to y = 73.6 um from x = 1041.5 um. The strap runs
from x = 1037.0 to 1041.5 um down to y = 1 um.

Chip-level wiring must keep to these rules:

- Metal 1 to metal 4 belong to the block over its whole outline
  (1440.4 x 165.4 um), and no chip-level wire may cross it on them.
- Metal 5 over the plate and its strap belongs to the block. A chip-level
  metal 5 wire keeps the kit's metal 5 spacing of 1.6 um from both, and
  nothing but vss may be joined to them.
- Elsewhere metal 5 may cross the block. The coupling run (runs/coupling.md,
  whole extracted, tt) draws a 3.2 um hold wire beside the plate and across
  the block without it, with the figures given there.
- Metal 5 crossings of the output stage and the bias network were not
  simulated.

The plate holds about 105 fF from x to vss (wiring run, extracted, recorded
before the reset switch was last redrawn), which the rows of the whole
extracted track-and-hold include.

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
SFDR, 468.75 kHz, 1 Vpp, 64 points          at least 62 dB    87.8 dB    ss_cold   whole extracted   tone
SFDR at tt (stretch)                        at least 70 dB    107.0 dB   tt        whole extracted   tone
Settling error at 180 ns                    at most 0.5 mV    0.036 mV   ss_cold   whole extracted   step
Held output minus input at tt               at most 5 mV      1.73 mV    tt        whole extracted   function
SFDR, 468.75 kHz, 1 Vpp, 64 points          at least 62 dB    87.8 dB    ss_cold   leaves extracted  tone
SFDR at tt (stretch)                        at least 70 dB    107.7 dB   tt        leaves extracted  tone
Settling error at 180 ns                    at most 0.5 mV    0.040 mV   ss_cold   leaves extracted  step
Phase margin in hold, 2 pF load             at least 55 deg   67.1 deg   ss_cold   leaves extracted  loop_hold
Phase margin in track                       at least 45 deg   58.2 deg   ss_cold   leaves extracted  loop_track
Offset sigma, 30 samples                    at most 2 mV      0.013 mV   tt        leaves extracted  offset
Output noise in hold (estimate)             at most 150 uV    131.8 uV   ss_hot    leaves extracted  noise
Power at 2 MS/s                             at most 1.2 mW    0.734 mW   tt        leaves extracted  power
Held output minus input, five levels        at most 5 mV      2.02 mV    ff_cold   leaves extracted  function
Held output minus input at tt               at most 5 mV      1.73 mV    tt        leaves extracted  function
Third sample after a 5 us supply ramp       at most 5 mV      1.68 mV    ss_hot    leaves extracted  startup
Switch stress, thin oxide (own row)         at most 1.9 V     1.885 V    ff_cold   leaves extracted  stress
Reset switch stress (own row)               at most 1.9 V     1.876 V    ff_cold   leaves extracted  stress
Switch stress, thick oxide (own row)        at most 5.0 V     3.04 V     ff_cold   leaves extracted  stress
Junction forward bias (own row)             at most 0.3 V     0.272 V    ss_cold   leaves extracted  stress
Thin oxide, inputs at rails (own row)       at most 1.9 V     2.110 V *  ff_cold   leaves extracted  stress_rails
Thick oxide, inputs at rails (own row)      at most 5.0 V     3.52 V     ff_cold   leaves extracted  stress_rails
Junctions, inputs at rails (own row)        at most 0.3 V     0.278 V    ff_cold   leaves extracted  stress_rails
Thin oxide, supply ramp (own row)           at most 1.9 V     1.885 V    ff_cold   leaves extracted  powerup
Thick oxide, supply ramp (own row)          at most 5.0 V     3.12 V     ss_cold   leaves extracted  powerup
Junctions, supply ramp (own row)            at most 0.3 V     1.016 V *  ss_cold   leaves extracted  powerup
Supply rejection at 100 kHz (own row)       at least 37 dB    40.5 dB    ss_hot    leaves extracted  supply
Model SFDR minus transistor SFDR at tt      at most 3 dB      7.05 dB *  tt        model             model_check
Model SNDR, 1024 points, noise (stretch)    at least 64 dB    68.7 dB    ss_hot    model             model
Model SFDR (the project's own row)          at least 62 dB    90.4 dB    ss_cold   model             model
==========================================  ================  =========  ========  ================  ==================

Rows marked * are missed and stand in signoff/pending.

The step settles to 0.5 mV within 147.1 ns at every corner and slews at
5.34 V/us or more (step bench, leaves extracted); with the whole
track-and-hold extracted the step up at ss_hot takes 151.9 ns. The open items
are listed in signoff/pending: the slew rate of 10 V/us, the wiring budgets
of the drawn layout, the model's second harmonic at 968.75 kHz, the model's
poles and zero, which come from a fit to the ac response because ngspice's
.pz gives no usable roots here, the double count of MIM capacitance in the
sign-off's extraction, three items of the review of the drawn IP (the
reference pin and power-down, the identification of the model's terms and
the iref range), the supply rejection at 1 MHz, the thin-oxide stress of the
bootstrap switches with inputs at the rails, the junctions through the supply
ramp, and the model's agreement with the transistors at tt, where their
distortion fell to -107.7 dBc with the reset switch closing at the fall of
hold.

Supply rejection
----------------

Ripple on vdd reaches out in hold mainly as charge coupled onto x through
C_NM and the pair's gate-drain capacitance from the pair drains and the fold
nodes. pcas is taken from its replica diode through a low-pass of two
0.5/20 um nfets into 4 pF to vss, and the folded cascodes' n-wells sit on
their sources, so the fold nodes follow vdd only below the low-pass corner
(the 10 kHz column) and above a few hundred kHz, where the loop gain falls. A
held sample carries the change of that ripple between the sampling instant
and the read instant, 248 ns later.

=======  ==========  ===========  =========  ==========
Corner   10 kHz      100 kHz      1 MHz      10 MHz
=======  ==========  ===========  =========  ==========
tt       35.2 dB     41.2 dB      24.5 dB    5.9 dB
ss_hot   38.9 dB     40.5 dB      22.6 dB    4.7 dB
ff_cold  31.4 dB     40.9 dB      26.0 dB    7.1 dB
ss_cold  34.5 dB     41.8 dB      25.0 dB    6.1 dB
=======  ==========  ===========  =========  ==========

*Output-referred supply rejection in hold, worst of out at 0.4, 0.9 and
1.4 V (supply bench, leaves extracted; runs/supply.md). The
supply_rejection row holds the 100 kHz column to at least 37 dB; the aim of
34 dB at 1 MHz is not met and stands in signoff/pending.*

.. image:: supply.png
   :alt: supply rejection in hold against frequency at the four corners

*Supply rejection from 10 kHz to 10 MHz at the four corners
(doc/plots/supply.py, supply bench, leaves extracted).*

Curves
------

Each picture is drawn by a script under doc/plots/ from its own simulation
(``make plots``), and the layout by ``make picture``.

.. image:: tone_ss_cold.png
   :alt: held tone and its spectrum at ss_cold

*Held tone and its spectrum at ss_cold, the corner of the lowest SFDR, with
the whole track-and-hold extracted (doc/plots/tone_ss_cold.py, tone bench of
signoff/trackhold.toml): 87.8 dB, set by HD2.*

.. image:: step_ss_hot.png
   :alt: full-scale step at ss_hot

*Output minus its final value after the full-scale step up and down at
ss_hot, leaves extracted (doc/plots/step_ss_hot.py, step bench): 0.002 mV
(up) and 0.014 mV (down) at 180 ns, inside 0.5 mV after 147.1 and 131.5 ns.*

.. image:: loop_hold.png
   :alt: hold loop gain and phase at the four corners

*Hold loop gain and phase with out at 0.9 V at the four corners, leaves
extracted (doc/plots/loop_hold.py, runs/decks/plot_loop_hold.sp): crossover
7.1 MHz (ss_hot) to 10.8 MHz (ff_cold), phase margin 67.5 to 69.3 deg.*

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
tt       19.3       0.58   47.1       67.7 deg    5.97 / 6.21   122.9        100.6
ss_hot   15.6       0.57   36.5       67.8 deg    5.34 / 5.63   131.8        90.6
ff_cold  23.9       0.56   63.1       68.9 deg    6.56 / 6.82   114.5        102.9
ss_cold  20.1       0.60   49.7       67.1 deg    5.41 / 5.63   106.8        90.4
=======  =========  =====  =========  ==========  ============  ===========  =========

The model is compared with the transistors at tt only, where its SFDR is
100.6 dB (second harmonic) against the tone bench's 107.7 dB (third harmonic
at -107.7 dBc, second at -112.5 dBc): 7.0 dB apart, a miss of
model_agreement that stands in signoff/pending. Since the reset switch closes
at the fall of hold the transistors' distortion at tt is of a few
microvolts, and there the model's second harmonic comes from its tracking
terms, which a fit on one tone at one amplitude cannot tell apart (W4 of the
design review). At the other corners the model's SFDR lies 4.2 dB under the
transistors' at ss_hot (90.6 against 94.8 dB) and 2.6 dB above at ss_cold
(90.4 against 87.8 dB), model and tone benches of the same sign-off run. At
968.75 kHz it was compared only on the earlier switches (runs/r3.md). Until
those terms are fitted, chip-level results must take distortion from the
transistors; the model serves for timing, settling, noise and the function of
the phases.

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
5.34 V/us up and 5.63 V/us down and settles to 0.5 mV in 147.1 ns up and
131.5 ns down (step bench in the sign-off run; row V8 of the design review). Because the hold noise is fixed
by the Miller capacitance, only the tail current can raise the slew rate.
Three recorded variants (an 80 uA tail, the same with 6 pF Miller
capacitors, a doubled first stage) each cost noise or phase margin, and the
10 V/us target of that row stays open. Magic's extraction counts metal 4 over
metal 3 across each MIM plate on top of the MIM model, 4.4 % of each 25 um
unit (221 fF on each 5 pF Miller capacitor and 90 fF on Cs, runs/mim.md),
which raised the error at ss_hot from 0.104 to 0.228 mV when the leaves were
first drawn. The output stage at about 140 uA with a 70 uA tail brings it
back, and without that double count every row is still met.

Headroom at ff, 1.7 V and 105 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold of the output pfet is lowest at this crossing, and gp rises
toward vdd. At L = 0.15 um the gate reached 1.44 V with the output at 0.4 V,
the right folded cascode left saturation and the hold loop gain fell to 39 dB.
At L = 0.17 um ``xmab`` kept only 16 mV above saturation at ss and -40 C, so
the output pfet is 0.16 um long. With 96/0.5 um folded cascodes and 91/1 um
folding sources the headroom run at this crossing keeps 56 mV (folding
source), 54 mV (folded cascode) and 57 mV (summing mirror) above saturation,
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
