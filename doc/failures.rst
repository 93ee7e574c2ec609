Design failures
===============

Each entry is a failure met while the circuit was brought up, with its cause
and the fix taken. The bench or run that made each figure is named in its
entry, and figures come from the schematic unless the entry says that the
leaves or the whole track-and-hold were extracted.

Reference stack left open
-------------------------

The first ``bias_network`` never connected its ``iref`` port, so the class-AB
reference stack and every mirror fed from ``nbias`` sat at 0 V and the op-amp
output went to the rail in the follower operating point
(``benches/blocks/opamp_dc.sp``). The stack top is now the ``iref`` pin itself.

Folding sources in triode
-------------------------

With the first folding-source sizes (W = 6 um, L = 1 um, fed from a 1.2 um
diode) the sources needed 0.43 V of overdrive against the 0.3 V that the
cascode bias leaves them, and carried 33 uA instead of 50 uA in the follower
operating point (``benches/blocks/opamp_dc.sp``). The pfet mirror
was widened to an overdrive near 0.17 V.

Floating class-AB nfet in triode at ss and -40 C
------------------------------------------------

With an output pfet of 80/0.18 um and an output nfet of 20/0.5 um the two
output gates rested 35 mV apart at ss, 1.7 V, -40 C in the follower operating
point (``benches/blocks/opamp_dc.sp``). The floating nfet ``xmab`` was in
triode and the output quiescent current fell to 27 uA against 193 uA at
ff_cold. The output pfet is now short and wide, the output nfet
120/1 um (lowest nfet threshold), both in weak inversion, and ``xmab`` 96/0.5
um. The gap is about 105 mV and the quiescent current stays between 94 and
105 uA over the corners (``runs/headroom.md``).

Hold loop gain lost at ff, 1.7 V, 105 C
---------------------------------------

With the output pfet at 240/0.15 um the crossing run at ff, 1.7 V, 105 C
(``make run-crossings``) found the hold loop gain at 39 dB with the output at
0.4 V, and loop_hold missed its output level by 11.7 mV. The pfet's threshold
there is so low that its gate rose to 1.44 V and pushed the right folded
cascode out of saturation. At 0.17 um the gap at ss and -40 C became too small
for ``xmab``. The pfet is now 400/0.16 um, which gives 58 dB there and keeps
``xmab`` 58 mV above saturation at ss and -40 C.

Noise estimate above its limit
------------------------------

The first run of the noise bench on the whole circuit gave 183 uV at tt (kT/C 51 uV, op-amp in hold
137 uV, in track 110 uV) against the 150 uV limit. The largest parts were the
input pair, the summing mirror, the folding sources, the output nfet and the
Miller nulling resistors, whose contact heads (about 680 ohm each on a 0.35 um
poly) added about 50 uV. The fixes, in order: tail from 40 to 60 uA with a
60/1 um pair, Miller capacitors from 1.5 to 5 pF each without nulling resistors,
a 3 kohm degeneration under the summing mirror, MIM decoupling on the bias
lines, and a 0.8 MHz filter on ``ab_n``. The estimate is now 144.6 uV at
ss_hot, its worst corner, in ``signoff run signoff/rietrackhold.toml``.

Operating-point aids that stalled or drifted
--------------------------------------------

The loop and noise benches hold the boosted gates and ``x`` at their transient
levels with aids. A 1 GH inductor from ``out`` to ``x`` made the transient that
precedes the operating point stop at its first step ("timestep too small") for
outputs away from 0.9 V. The level path is now a noiseless 1 Gohm resistor.
The 10 Gohm aids on the boosted gates left the gates up to 0.4 V below their
transient level at tt (loop_hold, output at 1.4 V), because those nodes leak
about 1 nA at 105 C. The aids are now noiseless 10 Mohm resistors that a chord
iteration sets to the transient level. While such an aid sat at 0 V during the
transient it discharged the reset switch's boosted gate (190 to 233 ohm at
ff_cold in loop_track), so each aid now starts at the boosted level expected
from a 0.94 boost ratio. Giving the phase sources a dc value for the operating point
also broke the transient at its start, because the transient then began from
that dc state; the phase sources are now reset to their final state with
``alter`` after the transient.

Minimum-current comparator close to its threshold
-------------------------------------------------

With a 1.5/1 um sink (1.2 uA) the comparator node ``s`` sat at 1.17 V, halfway,
in the loop_hold operating point at out = 0.4 V. There the output pfet has 1.4 V across it, and its short-channel
barrier lowering lets it carry the quiescent current at a gate voltage that
leaves its replica, with almost no drain voltage, close to the sink current. The sink is now 0.75/1 um (0.6 uA), and the
floating device is an nfet driven through an inverter, which needs no pfet
threshold between the gates.

Input switch outside its resistance window
------------------------------------------

A plain bootstrapped 9.5/0.15 um switch ran from 47 ohm (ff_cold) to 140 ohm
(ss_hot) in ``benches/blocks/switch_ron.sp``, because a MOS switch varies about three times over the corners, and
loop_track refused the low end. The input path is now a 114 ohm wide poly
resistor (res_high_po_5p73, body nearly half of it) in series with a
96/0.15 um switch of 5 to 14 ohm, so the poly sets the path at 101 to 145 ohm
in loop_track.
The boost capacitor grew to 2.25 pF to keep the boost ratio above 0.92. The
flip switch, an instance of the same cell, follows.

Noise summary with nan parts
----------------------------

At ff_cold in the noise bench ngspice wrote nan for the thermal part of an input-switch device
that is off in hold, and the noise post script refused the whole summary. The
script now refuses nan only in the op-amp's devices and in the total, and
reports every other nan on its error output.

Bootstrap stress above vdd
--------------------------

The first bootstrap_switch exceeded vdd by 46 to 73 mV in
``benches/blocks/bootstrap_stress.sp``, through capacitive kicks of the clock
edges onto the cascode source and the delayed-phase nets. Reordering the
turn-off (the capacitor bottom collapses first, then the pull-down starts and
the boost device opens) and small MIM decoupling on the delayed phases cut it to
29 to 36 mV. With the 96 um switch the stress run at ff, 1.9 V
(``make run-stress``) peaks at 1.938 V. The rest is open and stands in
signoff/pending.

Folded cascode at the edge of saturation at ff, 1.7 V, 105 C
------------------------------------------------------------

In the headroom run (``make run-headroom``) the right folded cascode ``xmc2``
sat 14 mV and its folding source ``xmf2`` 44 mV above saturation at ff, 1.7 V
and 105 C, against 50 mV. The output pfet's low threshold there leaves only
about 0.4 V between vdd and ``gp`` for both devices. The cascodes and their
bias diode ``xmpc_r`` were doubled in width (96/0.5 um and 24/0.5 um), which
lowers the cascode's saturation voltage by about 30 mV at the same gate
level, the folding sources grew to the same current density at 91/1 um with
their reference diode, and the pcas resistor was shortened to 25.5 um so that
the two devices share the room. Both now keep at least 50 mV.

Slow tail after the hold step
-----------------------------

The step at ss_hot showed a tail of about 0.1 mV at 180 ns that decayed with
about 150 ns (``benches/step.sp`` with ``pcas`` and ``ncas`` written out). The
gates of the folded cascodes and of the mirror cascodes kick ``pcas`` and
``ncas`` by 3 to 5 mV at every hold step, and those lines recover through
their diodes and poly resistors. Their decoupling grew from 1 pF to 4 pF each,
which halved the settling error at 180 ns and took 1 uV off the noise
estimate.

Slew rate of 10 V/us not reached
--------------------------------

The step at ss_hot slews at about 5 V/us. The output noise in hold is set by
kT over the Miller capacitance, so the slew rate can only rise with the tail
current, and every variant that raised it cost noise or margin
(``make run-tradeoff``, ``runs/tradeoff.md``). A tail of 80 uA gave 6.3 to
6.8 V/us but 144 uV and 57.5 degrees in track, because the crossover moves
toward the summing mirror's pole and the noise peaks. With 6 pF Miller
capacitors as well the noise came back to 136 uV and the slew fell to 5.3 to
5.7 V/us. A doubled first stage slewed at 7.2 to 9.3 V/us but kept only 30
degrees in track and never settled. The design keeps 70 uA of tail with a
150 uA output stage, which settles to 0.5 mV in 134 and 138 ns at ss_hot on
the schematic. The 10 V/us figure stays open in signoff/pending.

Miller capacitors larger once extracted
---------------------------------------

With the output stage drawn, the settling error at ss_hot rose from 0.104 to
0.228 mV (``signoff sim signoff/rietrackhold.toml step``). Magic's extraction
counts metal 4 over metal 3 across each MIM top plate (about 84 aF/um2), which
the capacitor model already holds, so every drawn MIM gains about 5 percent
(239 fF on each 5 pF Miller capacitor, 95 fF on Cs). The output stage now runs
at about 140 uA and the tail at 70 uA, which brings the error at ss_hot to
0.11 mV with every leaf drawn.

Benches that named devices
--------------------------

Once the leaves were simulated from their extracted layouts, the devices were
renumbered and every bench that read a device by name failed: the noise bench
read Cs from its instance, loop_hold read the output nfet's current and
loop_track read the switch resistances. The noise bench now measures Cs in a
second sampling network with its switches open, loop_hold reads the output
stage's current on its own supply branch, and loop_track takes the input and
reset switch resistances from a 1 MHz drive of the input.

Delay chains slowed by their wiring
-----------------------------------

With the switch leaves drawn, SFDR at ss_hot fell from 91.0 to 78.8 dB. The
wiring adds 10 to 35 fF to each delay-chain net, so at ss_cold the switches
opened 4.5 ns after their phase instead of 2.3 ns and closed after 3.4 ns
instead of 1.6 ns, and the flip switch's slower turn-on cost the held tone.
The 15 transistors of the three delay stages were doubled in width, which
brings the delays back near their schematic values and SFDR at ss_hot to
86.4 dB with every leaf drawn (``signoff sim signoff/rietrackhold.toml tone
--corner ss_hot``).

Layout slips found by the checks
--------------------------------

The generated guard rings with metal on all four sides failed DRC at their
corners, so the rings carry metal on top and bottom only. Dummy fingers of the
input pair that shared the end drain diffusion were counted by LVS as extra
nfets, so the dummies sit on their own diffusion. A tail split into 13 fingers
left one drain stripe off its rail (LVS), so it is 14 fingers of 6.5 um. In
the top level two wires meeting at a corner left a 0.2 um notch in metal 3
(KLayout m3.1), so every wire now ends square by half its width.

Switch stress at ff, 1.9 V
--------------------------

Doubling the delay-chain widths raised the bootstrap switch's peak from 1.938
to 1.946 V (``make run-stress``), because sharper edges drive more current
through each gate-drain capacitance into the net that a partner transistor is
still holding. Twice the area on every edge-decoupling and delay capacitor
brought it to 1.936 V at -40 C and 1.935 V at 105 C, and four times the area
only to about 1.925 V at the cost of another 0.5 ns of turn-off, which the
5 ns gap between hold and track cannot spare at ss_cold. A kick from a 0.3 ns
phase edge is never zero, so the bound of vdd could not be met on thin
oxide; the logic is now thick oxide (below).

A reset stress bench of the whole track-and-hold (since replaced by the
stress bench) showed a larger fault: the reset switch closes onto the held
output with its gate already boosted from the private vcm copy, so with a held
output of 0.4 V its gate-to-source voltage reaches 2.24 V and stays above
1.9 V for about 60 ns while the op-amp brings out back to vcm. The reset
switch was then redesigned with a lower boost (below).

Later reset pull-down and SFDR
------------------------------

A reset turn-off in which the boost device opens before the gate pull-down
(the boost pull-up split into two pfets on reset_d and reset_dd, the pull-down
moved to a buffered reset_delay3) opened the boost device 0.12 to 0.32 ns
first, but SFDR at tt with every leaf drawn fell from 86.5 to 82.0 dB
(``signoff sim signoff/rietrackhold.toml tone --corner tt``), with HD2
setting it. The change was taken back: with the capacitor bottom collapsed
first, the gate is near 1.6 V when the pull-down starts, so the protecting
cascode sees no boosted voltage either way. The order stays open in
signoff/pending.

Model fitted to dc levels missed the second harmonic
----------------------------------------------------

The first model took its static curve from nine dc levels held for 745 ns
and its input switch from an on-resistance sweep into a 5 kohm load, which
varies by only 1 ohm over the range. At tt that first version of the model
bench (not kept) gave 95 dB of SFDR against 86.4 dB on transistors. A one-off tone at 93.75 kHz (the tone bench with its
frequency changed, tt, leaves extracted, not kept under runs/) held 97.7 dB on
transistors, and the one at 968.75 kHz of runs/r3.md 88.7 dB, so the second
harmonic is not set by the input switch's resistance, which would grow with
frequency. The held value depends on the sample before it: in the
sign-off run's model bench at tt the quadratic term of the curve after a
0.9 V sample is -97.6 uV/V^2 and that of the previous sample +80.8 uV/V^2,
so the two nearly cancel on dc levels. The static deck now reads every level after a
mid-scale sample and after itself, at the normal phases and read instant, and
the model carries the previous sample's term. With it the model comes within
1 dB at tt (``model_check``).

At 968.75 kHz and 0.9 Vpp (``make run-r3``, runs/r3.md) the model still
misses the transistors' second harmonic, which stays near -89 dBc at tt. With
the input switch from the dc sweep the model gave -107.5 dBc (18.8 dB off).
The tracking error of the input switch and sampling network with an ideal
hold buffer, fitted at 16 sampling instants of a 968.75 kHz tone, gave
-98.2 dBc (9.4 dB off), and the same error taken from the whole circuit in
track, with the part that does not move with dvin/dt left to the static
curve, gave -97.1 dBc (8.4 dB off; 4.2 dB at ss_hot). The track phase
therefore accounts for no more than about -96 dBc at that frequency, and the
rest is not explained by the model's terms. The first two figures come from the
command logs of ``make run-r3`` with those fits, which runs/r3.md no longer holds. The last
fit is the one in the model; the miss is open in signoff/pending.

Probes of a flattened subcell in the model's own decks
------------------------------------------------------

signoff maps a schematic name such as ``xsample.xflip.gate`` to the extracted
netlist for the benches it runs, but a command bench includes the netlist as
it is, and Magic had flattened the flip switch into sampling_network as
``xflip_gate``. The gate aid of the model's hold decks was therefore tied to a
new, empty node. At ss_cold the flip switch's real gate decayed in the
operating point, the hold loop showed a 19 dB peak at 1 MHz and the noise
estimate read 643 uV. model/fit.py now renames such probes when the netlist
holds the flattened net, and inlines every included deck so that it can.

Signal source of the static deck with repeated times
----------------------------------------------------

The static deck's source is written by model/fit.py. Printed to four
significant figures in seconds, a level's end and the next level's start fell
on the same time. The times are now written in nanoseconds to a picosecond,
and tests/test_fit.py checks that every level holds through the track phase
before its edge.

Thin-oxide drivers at the highest supply
----------------------------------------

Redrawn with a lower boost, the reset switch itself stayed near 1.75 V, but
every device of its phase logic read 1.90 to 1.99 V at ff, 1.9 V, -40 C in the
stress bench (schematic), and 2.19 V on the delay stage once extracted. Each
logic node overshoots its rail at an edge through gate-drain capacitance, and
at vdd = 1.9 V any overshoot puts the next gate or the holding device past
1.9 V; even the phase pin reads 0.1 mV over. Every device whose terminals
meet a logic node is now thick oxide (nfet_g5v0d10v5, pfet_g5v0d10v5), and
only the reset switch and the device that lifts the capacitor bottom stay
thin.

Reset boost capacitor past vdd at turn-on
-----------------------------------------

With the logic on thick oxide, the boost capacitor of the reset switch still
read above 1.9 V in the stress bench at ff_cold (schematic):

- Released before the boost device closed, the capacitor bottom floated while
  the top shared its charge with the gate, fell to -0.7 V and left 1.906 V
  across the capacitor. The bottom is now held until the charge has reached
  the gate.
- A charge device with a gate of its own lifted the top as it opened
  (1.904 V). Its gate is now the reset gate, which the boost device has
  joined to the top by then. An 8 fF capacitor from the top to a falling
  phase, tried first, carried that phase's own overshoot onto the top
  (1.9006 V).
- The edge of reset_close reached the top through the boost device's gate
  (1.9008 to 1.9086 V with a slowed edge). A cascode now shields that gate
  from reset_close (1.90002 V).

With the leaves extracted the thick logic is slower, and a bottom release on
its own delayed phase came before the boost device had closed (1.9155 V). The
release now follows reset_close through a slow inverter. The extracted
wiring then coupled reset_close and track_early onto the top and the gate
tracks (2.5 and 8.5 fF, 1.9057 V); those tracks now run between the capacitor
bottom and the quiet vcm copy. The top, recharged to exactly vdd, still read
0.1 mV over for 60 ns after each track, so a 1 uA bleed through a long
thick nfet keeps it 20 to 27 mV under vdd through the charge device. The
first bleed left the top 91 mV low at ff_cold, and the reset switch at
1083 ohm at ss_hot (reset_resistance, sampling_network configuration), so
the charge device is now 1.5 um wide. Once the gate was also driven to vdd at
the start of track (below), that drive lifted the top through the boost
device's capacitances to 1.9085 V across the capacitor, so the boost device
is held open while the gate is driven and the bleed is shorter, for about
60 mV under vdd (1.861 V).

Floating reset gate and SFDR
----------------------------

With a 250 fF boost capacitor and the gate near 1.95 V at ss_hot, SFDR with
the leaves extracted fell from 84.0 to 73.8 dB at ss_hot and to 75.4 dB at
ss_cold (tone bench), with HD2 to HD9 all raised; the schematic stayed at
90.8 dB. The held error carried 0.09 mV rms that no polynomial of the present
and previous sample explained. The gate floats through track, and the
channel of the reset switch, which starts at the previous held output, moved
it by 14 mV between samples, so the switch's resistance in the path of the
tracking current changed from sample to sample. A 500 fF capacitor with a
0.84 boost ratio gave 80.4 dB, and 1 pF with the same ratio 84.0 dB.

Injection of a wider reset switch
---------------------------------

At the lower gate the reset switch was first made 7.5 um wide, which put the
held output 2.9 mV (tt) and 3.5 mV (ff_cold) from the input in the function
bench (schematic), against 1.0 to 1.4 mV before. It is 5 um wide, and with the
final drive the function row reads 2.05 mV at tt and 2.72 mV at ff_cold
(leaves extracted) and the reset_resistance row of the sampling network
204 to 693 ohm.

Late reset gate and a memory of the previous sample
---------------------------------------------------

With its turn-on passing through thick-oxide logic, the reset gate stayed low
for about 8 ns after track_early rose at ss_hot (leaves extracted). The input
switch moves the capacitor bottom to the new input at once, so with a 1.4 V
held output and a 0.4 V input x fell to 0.02 V before the reset switch
closed, and the op-amp recovered so slowly from that overload that the held
0.4 V differed by 0.23 mV between a sample after 1.4 V and one after 0.4 V
(step bench, 0.31 mV settling error against 0.12 mV before). A wider boost
device and a shorter turn-on path left it at 0.2 mV. The gate is now driven
to vdd through a thick pfet from the rise of track_early until the boost
device has closed, so the switch conducts within about 2 ns and x stays
above 0.3 V; the settling error at ss_hot is 0.089 mV.

Op-amp reference disturbed by the reset boost
---------------------------------------------

The 1 pF boost capacitor's bottom drew about 0.9 pC from the private vcm
copy at each lift, which sagged by half and was still recovering from the
vcm pin through 47 kohm at the sampling instant and into hold. vcm is the
op-amp's reference, so the settling error at ss_hot rose to 0.25 mV (step
bench, leaves extracted). The bottom is now lifted to a divider from vdd with
3.6 pF on it, which never touches vcm.

Reset switch leakage against the level check
--------------------------------------------

At 5 um the reset switch's drain on x leaked 13 pA at ss_hot, which the
1 Gohm level path of loop_hold and the supply bench turned into 13 mV, past
their 10 mV check. The switch is now two fingers with x on the shared middle
diffusion, which halves the junction on x (6.2 mV).

Solver error read as distortion
-------------------------------

After the switches were redrawn, the model's static curve carried 16 uV rms
that no cubic explained, and the fitted cubic and memory terms came out with
opposite signs, so the model predicted HD3 at -80.8 dBc against -93.3 dBc on
transistors, and model_agreement read 5.5 dB at tt. The same static deck at
reltol 1e-4 gave a smooth curve with 3.3 uV rms and a cubic term 28 times
smaller: the scatter was the transient's own error at the default reltol of
1e-3. The tone, step and the model's static and tracking decks now run at
reltol 1e-4, and model_agreement reads 1.96 dB.

Bootstrap switch attempts at ff, 1.9 V
--------------------------------------

The input and flip switches are one cell, and each attempt was run on both at
-40 C and 105 C (runs/stress.md, schematic of every leaf):

- The phase input through 10 kohm and 50 fF left the figure at 1.938 V,
  because the logic kicks itself at every internal edge and the flip switch's
  gate still undershoots when bottom moves.
- A two-stage input buffer with a slow edge made it worse (1.977 V): its own
  output is weakly held and loaded through long-channel gate-drain
  capacitance, so the 0.3 ns pin edge kicks it 76 mV past the rail.
- Removing a boost capacitor unit (a lower boost ratio) changed nothing
  (1.937 V), because no worst pair depends on the boost level.
- Thick-oxide logic and drivers with the capacitor charged to vdd left the
  plates at 1.903 V, because the gate's rise before the boost device closes
  lifts the top plate while the bottom is held. A bleed keeps it about 17 mV
  under vdd (1.887 V, kept).

A first thick sizing released the capacitor bottom 4.5 ns after track at
ss_hot and gave SFDR 78.1 dB at ss_hot with the leaves extracted, and at tt
the transistors' 82.5 dB against the model's 87.9 dB. On the schematic only
the flip switch's logic moved SFDR (thick flip alone 80.8 dB, thick input
switch alone 91.0 dB). The kept timing, with faster delay stages, was found
by trial on extracted runs; those runs are not kept under runs/.

Shield and coupling runs
------------------------

The planted layout fault that ran hold across Cs on metal 5 no longer
applied once the shield was drawn, and rebased it shorted hold to vss through
the plate (LVS). It is replaced by the plate tied to a hold wire in place of
the vss rail. The schematic part of the coupling run looked for a comment
that had left sampling_network.spice when the leaves were drawn, and stopped;
it now adds its capacitor before .ends. A plate slotted over Cs saved only
8.5 fF, because Magic counts the fringe at every strip edge, and its first
draw left 1.5 um metal 5 strips (m5.1); the solid plate is kept.

MIM and supply runs
-------------------

signoff takes a cell's own extraction only with at least half of Magic's
wiring, and the bias network kept 36 % once the MIM double count was removed,
so every corrected run failed until that leaf was passed as a netlist. In the
supply bench the first 10 MHz measure fell on the end of the sweep and found
nothing (the sweep now runs from 5 kHz to 20 MHz), and a second ac sweep
opened a new plot and lost the first one's measures, which are now taken
before it. A capacitor of 1 pF from gp to vdd and pcas decoupled to vss left
the rejection where it was (runs/supply.md), and the gp capacitor cost 1.1
to 1.6 deg of margin.

Reset switch wiring beside x
----------------------------

With the reset switch drawn in two fingers and x on the middle diffusion,
every stripe first took its own metal 2 stub straight up to its track. The two
out stubs ran 10 um beside the x stub, 0.28 um away, and the x stub then
crossed the out track. A function run at tt on the whole track-and-hold
extracted (not kept under runs/) found 2.73 fF from out to x and a held error
that fell by 1.31 mV for each volt of input. In hold the open switch leaves
this capacitance beside Cs with no charge from track, so it lowers the gain by
its ratio to Cs. x now leaves the top end of its stripe, and out leaves the
bottom ends of the outer stripes and rises left of the body stub, so the x
stub crosses no out wiring and vss runs between them. The coupling run
(runs/coupling.md, whole extracted, tt) gives 0.91 fF and -0.46 mV/V, and
-0.02 mV/V with the capacitors between out and x deleted. About 0.77 fF of
what is left lies between the stripes that the kit's generator draws (Magic's
extraction of the lone device, not kept under runs/).

Reset switch turn-off through its boost device
----------------------------------------------

The reset gate was pulled down while the boost device still joined it to the
capacitor top, so the top followed the gate down and the bottom floated below
vss: at every corner the n-wells on reset_top fell to about 0.9 V under their
vdd sources and the bottom to -0.7 V (stress bench, leaves extracted,
junction figure 0.92 V at tt). The boost device is now opened at the fall of
track_early, a gate delay before the pull-down, and the bottom is clamped once
the gate is down, so the top returns to its precharge. Three faults were met
on the way, each on the schematic stress bench at tt:

- A first opening device took its charge from reset_top, whose only
  capacitance to ground is the small well of the boost devices while the
  bottom floats, and dragged the top 0.4 V down before the pull-down began. It
  now draws from vdd.
- The boost device's channel charge, released as it opens, lifted the floating
  top and bottom together by 0.27 V and pushed the gate's level through the
  bottom follower onto its supply node (1.0 V on a 0.34 V node). The bottom
  now carries 0.5 pF to vss and the gate 50 fF.
- The bottom follower, thin oxide, held a boosted gate over the 0.34 V
  reference: 1.81 V from gate to drain, 1.95 V estimated at ff_cold. It is
  thick oxide.

Lowering the boost to 0.19 vdd, so that out and not the reference limits it
at no corner, left the reset switch at 979 ohm at ss_cold against 1000 ohm
(reset_resistance row of the sampling network, extracted). A 16 um limiter,
whose subthreshold drop is 85 mV smaller than a 1 um one's, let the level be
0.22 vdd again: 790 ohm. With the leaves extracted the boost capacitor then
read 1.896 V across its plates at ff_cold, because the gate drive lifts the
top through the drive device's well before the boost device closes, and the
bleed was made stronger to hold the top about 0.1 V under vdd. Four faults
followed, each found by the sign-off run of the sampling network or by the
stress bench with the leaves extracted:

- The stronger bleed, on the slow reset_hold, went on draining the top after
  reset_charge had turned off at the rise of reset_d: 1091 ohm at ss_cold. The
  level went to 0.24 vdd (995 ohm), and the bleed now turns off at the fall
  of reset_b, before reset_charge does: 914 ohm.
- Between the rise of reset_d, which turns reset_boostkeep off, and the fall
  of reset_e, which turns reset_boostend on, the boost gate floated, and the rising
  switch gate kicked it to 2.07 V through the boost device's overlap while the
  top sat at 1.81 V: 0.30 V of forward bias on the drains in that well
  (ff_cold). A 2 um device on reset_b, reset_booststart, now holds the boost
  gate at vdd from the fall of reset_b.
- At ss_cold reset_d, loaded by its 50 fF capacitor, took 6 ns to rise, and
  the boost gate, let go by reset_boostoff at the rise of track_early,
  floated until reset_d armed the pull-down and was kicked 0.35 V over the
  top. The reset_d buffer is three times wider.
- Taking reset_boostdn onto the faster reset_c instead turned the boost device
  on while reset_charge still conducted, and the reset switch read 1031 ohm at
  ss_cold; it stays on reset_d.
- The stronger bleed itself left the top 0.124 V under vdd at ss_cold, where
  the switch has only about 0.12 V of overdrive: the reset switch read
  913 ohm in its own bench but 1221 to 1239 ohm in the track loop, whose
  gate sat 31 mV lower (loop_track, leaves extracted), and the track margin
  fell to 53.5 deg. The bleed is 3 um long again: it rests the top some
  60 mV under vdd, the loop sees 730 to 735 ohm with 58.2 deg, and with the
  boost gate now held through the drive the boost capacitor reads 1.876 V at
  ff_cold (stress bench), under 1.9 V.

Reset switch closing onto a rail
--------------------------------

The reset switch closed at the rise of track_early, before the input switch,
while the capacitor bottom floated between the open flip and input switches.
With a held output at vss it pulled x down to out, and the bottom followed to
-0.54 V through Cs; with a held output at vdd the bottom went above vdd and
the off switches took 2.2 to 2.4 V across their gate oxide (stress_rails
bench, schematic, ff_cold). The switch now closes at the fall of hold, set by
a latch, while the flip switch still holds the bottom at out, so x, out and
the bottom join before the bottom floats, over the range. With out held at
vdd the unboosted switch still cannot pull x up to out in time, and the
bottom rises over vdd once the flip switch opens (stress_rails row, in
signoff/pending). Two faults followed:

- The first drive window ran from the gate's own turn-on to reset_e, a single
  gate delay once both came from reset_b, and the gate rose to 0.13 V. The
  drive now lasts until track_early rises and the boost device closes.
- The flip switch still opened before the reset switch conducted, and the
  bottom fell to -0.54 V at ff_cold. The flip phase is hold through two thick
  stages. A delay of four stages left only 0.4 ns between the flip switch
  opening and the input switch closing at ss_cold with the leaves extracted,
  because the wiring of the long channel slows the small logic, which was
  widened.
- A thick pfet beside the reset switch, on while reset_b is low, was tried so
  that x joins a held output at vdd before the flip switch opens. The rails'
  thin-oxide figure rose from 2.250 to 2.776 V (runs/junction.md, schematic,
  ff_cold), and it was not kept.

Bootstrap switch junctions
--------------------------

The junction figure found two diffusions of the input and flip switches near
0.3 V (stress bench, schematic). At turn-on the top of the boost capacitor
shares charge with the gate and the release of the bottom hold kicks the
bottom down, and with a vss input nothing lifts the bottom afterwards, so the
charge device's vdd source sat 0.34 V over its well on boost_top (tt) and
0.30 V at ff_cold in the range. The second capacitor unit grew from 0.45 to
1.25 pF, and the bottom hold was narrowed from 60 um to 20 um. At turn-off the gate edge of
the pull-down kicked cascode_source 0.3 V over vdd while neither park device
held it (ss_cold). It carries 0.2 pF to vss.

Supply path attempts
--------------------

Referencing the fold nodes to vss, with pc_top taken from a pfet source into
poly to vss, raised the rejection at 100 kHz only to 31.3 dB at ss_hot and
raised the noise to 152.3 uV, past its 150 uV limit (supply run, schematic).
Isolating the inp gate with a copy of Cs, so that C_NM injects in common mode,
gave 42.4 dB but 153.4 uV of noise. pcas low-passed through a replica-biased
pair of 0.5/20 um nfets into 4 pF to vss, with the folded cascodes' wells on
their sources, gave 41.0 dB at no cost in noise or margin, and stands. None
of the three moves the 1 MHz figure past 24 dB, where the loop gain has
fallen.

Review runs that read a missed row as a crash
---------------------------------------------

The review scripts took every non-zero exit of ``signoff sim`` as a failed
run, so the junction run recorded the stress_rails and powerup runs whose
rows are missed as failed, without their figures. A run that printed its
figures and only missed a row is now recorded with them. The coupling run's
variant with an ideal 10 fF capacitor stopped in the stress save-card
generator, whose netlist reader refused any element but a subcircuit; it now
passes over ideal capacitors, resistors and inductors and still refuses a
source (tests/test_stress.py).

Power-on state at ss_cold
-------------------------

The idle detector charged its 0.2 pF through a thick pfet 10 um long, which at
ss, -40 C conducts only once vdd passes about 1.2 V, so idle never rose
within the 5 us ramp. The phase latch and reset_b were left between the rails,
reset_charge half on, and the reset boost capacitor's top sat 0.62 V under
its vdd source after the ramp (powerup bench, leaves extracted, judged from
4.9 us). The charge device is 3 um long: idle rises at about 4.4 us at ss_cold
and every junction is within 0.271 V after the ramp (runs/junction.md).

Model agreement at tt
---------------------

With the reset switch closing at the fall of hold the transistors' held tone
at tt fell to -107.7 dBc of third and -112.5 dBc of second harmonic (tone
bench, leaves extracted), while the model, whose tracking terms are fitted on
one tone at one amplitude, keeps -100.6 dBc of second harmonic: 7.0 dB apart
against the 3 dB of model_agreement (model_check, sign-off run). Before, at
-86 dBc, it lay within 2 dB. The fix is the identification of those terms (W4
of the design review); until then the row stands in signoff/pending.

A settling error printed as not measured
----------------------------------------

With the bleed at 3 um the step's error at 180 ns at ss_hot is 0.014 mV, and
``signoff sim`` at that corner alone read it as a figure without its unit's
prefix and stopped the step plot. The step bench of both sign-off
configurations now lists its errors as printed in mV.
