Class-AB output stage at 1.8 V
==============================

The hold buffer's output stage is a floating class-AB stage driven from the
folded-cascode summing circuit. The output pfet (``xmp``) is driven at its gate
``gp`` by the output branch of the summing circuit. The output nfet (``xmn``)
is driven at ``gn``, which is joined to ``gp`` by the floating nfet ``xmab``.
Both gates move in phase. Two Miller capacitors of 5 pF each run from the
output to the two gates, ``xcm1a`` to ``xcm1d`` on ``gp`` and ``xcm2a`` to
``xcm2d`` on ``gn``. Each is four 25 x 25 um MIM units, because the kit's
generator draws no side above 30 um.

Quiescent current
-----------------

The quiescent current is set by a translinear loop. The reference stack in
``bias_network`` carries iref through a replica of ``xmab`` (``xmab_r``) on a
replica of the output nfet (``xmn_r``), so

    V(ab_n) = Vgs(xmn_r, 10 uA) + Vgs(xmab_r, 10 uA)

and with ``xmab`` at the replica's current density, ``gn`` rests at
``Vgs(xmn_r)``. The output nfet is fifteen times ``xmn_r`` and rests near
140 uA (129 to 143 uA over the corners and at ff, 1.7 V, 105 C in the
headroom run on the schematic).
The op-amp loop forces the same current through the output pfet. The stack top
is the iref pin itself, so ``ab_n`` needs no pfet source above it. An RC
(``xr_ab``, 92 um of 0.35 um high-resistance poly, about 85 kohm, and ``xc_ab``,
about 2 pF) filters the reference's noise before it reaches ``xmab``. Its
corner lies near 0.9 MHz.

Why the pfet half of the control was dropped
--------------------------------------------

The 3.3 V original (Zaidi, Grout and A'ain, section 3.5) places a floating
pfet beside the floating nfet, with its gate two pfet drops below the supply.
On this kit the pfet_01v8 threshold is 1.12 V at L = 0.5 um and 0.93 V at
L = 0.15 um at ss and -40 C (one-device sweeps of the kit models, ``make char``). With the output pfet
gate resting at 1.7 V - 0.93 V = 0.77 V, the control pfet would need its gate
near -0.2 V. A coupling capacitor to the nfet gate does not help, because the
control pfet's source stays on ``gp``.

The control therefore keeps only its nfet half. Its function for the pfet, a
minimum current while the output sinks hard, is kept by a comparator with one
pfet drop:

* ``xmps`` is a 1/27 copy of the output pfet and feeds node ``s``.
* ``xmmin`` sinks 0.6 uA (a 0.75/1 um copy of the 12/1 um reference) from ``s``.
* an inverter turns ``s`` into ``s_b``.
* ``xmx`` is an nfet from ``gp`` to ``gn`` with its gate on ``s_b``.

At rest the copy wins, ``s`` sits near vdd and ``s_b`` near vss, so ``xmx`` is
off. When the output pfet falls below about 16 uA, ``s`` drops, ``s_b`` rises
and ``xmx`` passes the summing circuit's current from ``gp`` to ``gn``. The
output nfet then takes the drive instead of ``gp`` rising further. The only
pfet gate-source drop in the loop is the inverter's, between vdd and ``s``.
In the fold-node run (``make run-fold_edge``) the output pfet keeps at least
27 uA while the output sinks through the hold edge at ss and -40 C.

Headroom
--------

The two gates rest one output pfet drop below vdd and one output nfet drop
above vss. Their gap must carry ``xmab`` in saturation at ss, 1.7 V and
-40 C. The output pfet is short (L = 0.16 um) and wide (550 um), and the output
nfet is long (L = 1 um, the lowest nfet threshold) and wide (180 um), so both
run in weak inversion and the gap is about 110 mV there. ``xmab`` is 96 um
wide so that its saturation voltage stays near 50 mV, and it keeps 61 mV of
margin at ss and -40 C.

The pfet length is a compromise. At L = 0.15 um the gap at ss and -40 C is
largest, but at ff, 1.7 V and 105 C the pfet gate rises to 1.44 V with the
output at 0.4 V, the right folded cascode leaves saturation and the hold loop
gain falls to 39 dB. At L = 0.17 um the cascode is safe there, but the gap at
ss and -40 C leaves ``xmab`` 16 mV above saturation. At L = 0.16 um the
remaining room at ff, 1.7 V and 105 C is shared by the folding source and the
folded cascode, which is why the cascode is 96 um wide (low saturation
voltage) and the pcas drop is 25.5 um of poly. There the right folded cascode
keeps 54 mV and its folding source 56 mV above saturation with the output at
0.9 V, now that pcas comes through its low-pass and the cascodes' wells sit
on their sources.

The headroom run (``make run-headroom``, results in ``runs/headroom.md``)
checks every op-amp device at the four corners and at ff, 1.7 V, 105 C. All
figures in this section come from schematic operating points of that run and
of loop_hold.
