alkwake-radar-lna datasheet
===========================

alkwake-radar-lna is a hard-macro low-noise amplifier for 6.0 to 8.5 GHz in IHP SG13G2,
made for the receiver of an ultra-wideband impulse-radar chip. It drives the 50-ohm input of
the mixer and runs from a 1.2 V rail shared with the digital baseband. Between radar frames
it sleeps with en low, drawing leakage alone, and it returns to full gain within a bounded
time after en rises. The drawn core, lna_core, holds every transistor, resistor and
capacitor. The six inductors are placed outside it and are models here. rf_in meets a bond pad
with the kit's 2 kV ESD pair. Over the five corners the extracted layout, bonded that way,
gives 12.65 dB or more of S21 and a noise figure of 4.71 dB or less across the band, S11 of
-12.44 dB or less, 15.93 mW at tt, and a wake-up of 127.1 ns or less (runs and limits under
Electrical characteristics). These figures hold at full gain. Two pins, g1 and g0, lower the
gain by 6, 12 or 18 dB (Variable gain).

Every figure in this document comes from an extracted layout unless it says otherwise. The
core is extracted for capacitance only, and the inductors, bond wires and test fixture are
models around it.

Block diagram
-------------

::

                 +---------------------+      +-------------------+      +--------------+
    rf_in --C_in-+ x  input stage      | a    | gain stage        | b    | buffer       | rf_out
                 |   M1, cascode M1C   +------+ M3, L_pk, M4      +------+ M5, C_out    +---+--- mixer
                 |   follower M2       |      | in segments, twins|      | sink M6      |   |    50 ohm
                 |   R_F, C_F to x     |      | load L_d2, R_L2   |      +--------------+  L_out
                 |   load L_d1, R_L1   |      +---------+---------+
                 +----------+----------+                |
                        L_in to vb1             g1, g0 -+ code decoder

      bias: reference with start-up, replicas, RC filters, wake boost and enable inverters
      (vb1, vb3, vbs, enh); decap across vdd and vss
      rf_in: pad with the kit's 2 kV ESD pair, then L_pad (0.7 nH) in series before C_in

The input stage is a cascoded common-source transistor with active shunt-shunt feedback
through a source follower, which sets the input match near 1/gm. A cascode gain stage with a
series peaking inductor and a source follower into the mixer follow it. Both RF ports are
AC-coupled on chip, rf_in through C_in (2.65 pF) and rf_out through C_out.

Pins
----

lna_core has fourteen pins. rf_in, rf_out, en, g1, g0, vdd and vss are the pins of the
amplifier. The other seven are the terminals of five of the inductors, and fb must be joined to x outside the
core to close the input stage's feedback loop. The sixth inductor, L_pad, joins the bond pad
to rf_in.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - RF input through L_pad from the bond pad and its ESD pair, AC-coupled to x through C_in
   * - rf_out
     - output
     - RF output to the mixer's 50-ohm input, AC-coupled, held at vss through L_out
   * - en
     - input
     - high enables, low is power-down, CMOS level of vdd
   * - g1, g0
     - input
     - gain code, 11 for full gain, 10, 01 and 00 for 6, 12 and 18 dB less (Variable gain),
       CMOS level of vdd, static, may change while enabled or in power-down
   * - vdd
     - supply
     - 1.08 to 1.32 V through the supply bond wire
   * - vss
     - ground
     - die ground, down-bonded to the paddle
   * - x
     - analog
     - gate of M1, to L_in and to fb
   * - fb
     - analog
     - feedback end of R_F and C_F, joined to x
   * - vb1
     - analog
     - gate bias of M1, to the far end of L_in, with L_in's 6 pF RF ground at the pin
   * - a
     - analog
     - input stage drain, to L_d1
   * - pk1, pk2
     - analog
     - ends of the peaking inductor L_pk between M3 and M4
   * - b
     - analog
     - gain stage drain, to L_d2

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - supply, board side of the bond wire
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - source impedance at rf_in
     -
     - 50
     -
     - ohm
   * - load at rf_out, referred to die vss
     -
     - 50
     -
     - ohm
   * - en, high level
     -
     - vdd
     -
     - V
   * - en, low level
     -
     - vss
     -
     - V

No absolute maximum ratings were simulated. Every transistor is a 1.2 V device of the kit
(sg13_lv_nmos, sg13_lv_pmos), so the kit's ratings for those devices bound the supply and
the voltage on every pin.

RF input
--------

rf_in is meant for a bond pad of about 50 fF with the kit's 2 kV ESD pair (diodevdd_2kv to
vdd and diodevss_2kv to vss, about 53 fF together), placed between the pad and L_pad. The
benches hold the pad and the pair in the fixture (benches/fixture.sp), so every figure of this
document includes them. The pad sits at DC ground through the 50-ohm source and C_in blocks
the gate bias, so the ESD diodes stay reverse biased or at zero bias. The power-down current
with the pair is 0.93 uA at ff, 85 C and 1.32 V (row pd_current). The pd bench on the core of
commit fd93b53 gave the same current with and without the pair, and that comparison was not
repeated on the present core.

The match leaves room for the integrator's own pad and routing. With 50 fF at the pad beyond
the fixture's, S11 stays at -8 dB or lower at every corner (row s11_pad). A larger pad, a
4 kV ESD pair or a long feed line at the pad must be resimulated, because L_pad is centred on
the capacitance above.

Electrical characteristics
--------------------------

The benches place the macro in the fixture of benches/fixture.sp: a 1 nH bond wire with
0.1 ohm from the board supply to vdd, a 0.1 nH paddle with 0.01 ohm from vss to board ground,
50 fF of pad capacitance with the kit's 2 kV ESD pair at rf_in, and the kit's sg13g2_buf_1
driving en from vdd. The source at rf_in is 50 ohm and the mixer input is 50 ohm from rf_out
to die vss. lna_core in every run is its Magic extraction with identical fingers joined (the
same circuit, doc/design_notes.rst, Joined fingers), and the enable buffer is extracted from
the kit's own layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -20
     - bcs
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs

Min and max are the least and greatest value over the five corners and Typ is the value at
tt. Limits are the specification's, and an own row is one that the project adds. Every row
below comes from the `signoff run signoff/lna.toml` of the clean-clone CI run at commit
f56c803, on the extracted layout, at gain code 11.

.. list-table::
   :header-rows: 1

   * - Parameter (row)
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - S21 (s21)
     - least over 6.0 to 8.5 GHz
     - 12.65
     - 14.91
     - 16.61
     - at least 10
     - dB
   * - noise figure (nf)
     - greatest over 6.0 to 8.5 GHz, from .noise
     - 3.26
     - 3.85
     - 4.71
     - at most 5.0
     - dB
   * - S11 (s11)
     - greatest over 6.0 to 8.5 GHz
     - -14.02
     - -13.38
     - -12.44
     - at most -8
     - dB
   * - S11 with 50 fF more at the pad (s11_pad, own row)
     - greatest over 6.0 to 8.5 GHz
     - -12.92
     - -12.38
     - -11.54
     - at most -8
     - dB
   * - S21 with the wires' resistance (wired_s21, own row)
     - least over 6.0 to 8.5 GHz
     - 11.92
     - 14.16
     - 15.89
     - at least 10
     - dB
   * - S11 with the wires' resistance (wired_s11, own row)
     - greatest over 6.0 to 8.5 GHz
     - -14.03
     - -13.22
     - -12.14
     - at most -8
     - dB
   * - noise figure with the wires' resistance (wired_nf, own row)
     - greatest over 6.0 to 8.5 GHz
     - 3.35
     - 3.96
     - 4.84
     - at most 5.0
     - dB
   * - supply gain (supply_gain)
     - rf_out to die vss over the board-side ripple, greatest over 1 MHz to 1 GHz
     - -34.75
     - -33.05
     - -31.50
     - at most -15
     - dB
   * - die rail peak (die_vdd_peak, own row)
     - vdd to die vss over the board-side ripple, greatest over 1 MHz to 1 GHz
     - 0.37
     - 0.37
     - 0.61
     - at most 0, unmet and out of reach
     - dB
   * - power-down current (pd_current)
     - en low, 85 C, supply 1.08, 1.2 and 1.32 V
     - 0.026
     - 0.199
     - 0.935
     - at most 2
     - uA
   * - power (power)
     - enabled, no signal, tt only
     -
     - 15.93
     -
     - at most 18
     - mW
   * - stability factor mu (stability)
     - Edwards-Sinsky, least over 1 to 30 GHz
     - 1.222
     - 1.256
     - 1.256
     - at least 1
     -
   * - loop phase margin (loop_margin)
     - input stage's feedback loop, input port open
     - 113.5
     - 152.2
     - 154.2
     - at least 45
     - deg
   * - start-up (startup)
     - reference after a supply ramp or an en edge over its operating point
     - 1.000
     - 1.000
     - 1.000
     - 0.95 to 1.05
     -

The power-down current is least at ss and 1.08 V and greatest at ff and 1.32 V. The Typ
value is tt at 1.2 V. At tt the noise figure of 3.85 dB also meets the stretch row nf_stretch
(at most 4.0 dB).

A -40 dBm tone at 7.25 GHz drives rf_in while en rises from full power-down (wake), after a
30 ns power-down (rewake_short), or after an en edge 40 ns into a wake-up (rewake_edge).

.. list-table::
   :header-rows: 1

   * - Parameter (row)
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - wake-up time (wake)
     - en rising to the output within 1 dB of its settled amplitude
     - 56.0
     - 77.6
     - 127.1
     - at most 200
     - ns
   * - transient gain (function_tt, function)
     - settled tone, source EMF to rf_out into 50 ohm
     - 14.85
     - 16.66
     - 18.07
     - at least 10
     - dB
   * - wake tail (wake_tail, own row)
     - last 30 ns of the record against the settled amplitude from .ac
     - 0.072
     - 0.082
     - 0.130
     - at most 0.5
     - dB
   * - wake after a short power-down (rewake_short, own row)
     - en low for 30 ns, then high, to within 1 dB
     - 55.8
     - 78.1
     - 128.2
     - at most 200
     - ns
   * - wake after an en edge during wake-up (rewake_edge, own row)
     - en falls 40 ns into a wake-up and rises 20 ns later, to within 1 dB
     - 56.2
     - 79.3
     - 135.2
     - at most 200
     - ns

The mismatch rows use 20 fixed-seed mismatch samples at tt on the joined netlist, with no
trim. The kit draws each MOS instance's length offset once, however many fingers it holds, so
the samples spread as the schematic's instances do (doc/design_review.rst, D2).

.. list-table::
   :header-rows: 1

   * - Parameter (row)
     - Least
     - Mean
     - Greatest
     - Sigma
     - Mean less or plus 3 sigma
     - Limit
     - Unit
   * - S21 at 7.25 GHz (mismatch_s21)
     - 15.38
     - 16.56
     - 17.26
     - 0.519
     - 15.00
     - at least 10, mean less 3 sigma
     - dB
   * - power (mismatch_power)
     - 14.61
     - 15.80
     - 16.49
     - 0.434
     - 17.10
     - at most 18, mean plus 3 sigma
     - mW

The bias rows, which run on the schematic bias block, and the IIP3 stretch row are not part
of these tables.

The figures of this document were drawn by tools/plots.py (`make plots`) from runs of the
circuits and layout of commit f56c803, on the joined extracted netlist. Their commands are
given under each figure.

.. figure:: img/lna_sparameters.png
   :width: 100%

   S21 and S11 at the five corners with the band shaded and the limits dashed, from
   `signoff sim signoff/lna.toml sp noise psr pd power loop startup --samples 0 --out build/datasheet/corners`,
   extracted layout.

.. figure:: img/lna_noise_figure.png
   :width: 100%

   Noise figure at the five corners, from the same run, extracted layout.

.. figure:: img/lna_mismatch_s21.png
   :width: 100%

   S21 at 7.25 GHz over 20 mismatch samples at tt, from
   `signoff sim signoff/lna.toml sp --corner tt --samples 20 --out build/datasheet/mismatch`,
   extracted layout.

Power-down and wake-up
----------------------

With en low the bias block turns every branch off, and every path from vdd to vss holds two
devices off in series. The supply current is then leakage alone, 0.93 uA or less at 85 C over
process and supply, the ESD pair's leakage included.

When en rises, the reference starts and the three gate biases (vb1, vb3 and vbs) charge
through their RC filters. A wake boost shorts the filter resistors for a fixed time after the
rising edge, set by an 82 kohm and 1 pF delay. The output is within 1 dB of its
settled amplitude 127.1 ns or less after the edge at every corner, against a limit of
200 ns. The gate biases come within 1% of their operating points first:

.. list-table::
   :header-rows: 1

   * - Bias line
     - tt (ns)
     - ss_cold (ns)
     - ss_hot (ns)
     - ff_cold (ns)
     - ff_hot (ns)
   * - vb1
     - 38.6
     - 68.3
     - 70.1
     - 34.4
     - 28.0
   * - vb3
     - 52.1
     - 117.5
     - 96.0
     - 22.4
     - 30.4
   * - vbs
     - 43.3
     - 41.2
     - 46.2
     - 33.6
     - 35.9

These times are printed in the post logs of the wake runs of the CI run at commit f56c803, on
the extracted layout.

An NMOS on enb empties the boost's delay capacitor in about 3 ns, while the pull-downs
collapse the bias lines sooner, so a power-down of a few nanoseconds shortens or skips the
boost, and the wake-up after it can take longer than after a full power-down. After 30 ns of
power-down the output is within 1 dB 128.2 ns after en rises again (row rewake_short,
ss_cold), and when en falls 40 ns into a wake-up and rises 20 ns later it is within 1 dB
135.2 ns after the last rising edge (row rewake_edge, ss_cold), in the same CI run.

.. figure:: img/lna_wake.png
   :width: 100%

   Wake-up at ss_cold, the slowest corner, with a -40 dBm tone at 7.25 GHz. The shaded bands
   are 1 dB about the settled amplitude, and en rises at 5 ns. From
   `signoff sim signoff/lna.toml wake --samples 0 --out build/datasheet/wake`, extracted layout.

Supply coupling and decoupling
------------------------------

The macro shares its rail with the digital baseband. Its supply figures are given per volt of
ripple at the board side of the vdd bond wire, which the benches drive from an ideal source
through the 1 nH bond wire, with die vss returned through the 0.1 nH paddle. On the die, two
undamped 2 pF MIMs sit at the vdd pins of the stage loads, and fourteen 7.4 pF MIM units, each
with 200 ohm of rppd in series (about 103 pF and 14 ohm in all), surround the bias block.

The supply gain is the voltage from rf_out to die vss over the board-side ripple. It rises
with frequency and is greatest at 1 GHz, -31.5 dB or lower at every corner, against a limit
of -15 dB. The mixer's input port must be referred to die vss. The benches take it across the
mixer model from rf_out to die vss, and the figure does not hold for a mixer referred to
board ground, where the paddle's return adds to the signal path.

The die rail stands 0.37 to 0.61 dB above the board-side ripple at its peak (the CI run at
commit f56c803). A series-RC
shunt behind an inductance lifts the rail a little below sqrt(2) f0 whatever its damping, so
the project's 0 dB row die_vdd_peak is out of reach and stays unmet.

The board must hold the board side of the bond wire at a low impedance from 1 MHz to 1 GHz
with its own decoupling, because every supply figure here assumes an ideal source at that
node. No board impedance was simulated. Inductance on the board in series with the bond wire
adds to its 1 nH and moves the die rail's peak, and it is not covered by these figures.

.. figure:: img/lna_supply_gain.png
   :width: 100%

   Supply gain at the five corners with the -15 dB limit dashed, from
   `signoff sim signoff/lna.toml sp noise psr pd power loop startup --samples 0 --out build/datasheet/corners`,
   extracted layout.

Inductors
---------

The six inductors are not drawn. circuits/inductor.sp models each as an L with a series R
for a Q of 10 at 7.25 GHz (R = 2 pi f L / 10). The subcircuit inductors holds five of them,
and lna_open in circuits/lna.sp joins it to the core and adds L_pad between the pad and the
core's rf_in. The models hold no shunt capacitance or self-resonance. Q scales
with frequency, from 8.3 at 6.0 GHz to 11.7 at 8.5 GHz. Inductors built for the macro must
come close to these values, because every figure in this document was simulated with them.

.. list-table::
   :header-rows: 1

   * - Inductor
     - Between
     - L (nH)
     - Series R (ohm)
   * - L_pad
     - pad, rf_in of the core
     - 0.7
     - 3.19
   * - L_in
     - x, vb1
     - 1.2
     - 5.47
   * - L_d1
     - a, vdd
     - 1.2
     - 5.47
   * - L_pk
     - pk1, pk2
     - 0.5
     - 2.28
   * - L_d2
     - b, vdd
     - 1.8
     - 8.20
   * - L_out
     - rf_out, vss
     - 1.2
     - 5.47

Layout
------

lna_core measures 349.15 by 500.57 um (1.75e5 um2). `make layout` builds it into
build/gds/lna_core.gds, with its LEF build/gds/lna_core.lef, from the gdstk scripts in
tools/layout/. In the clean-clone CI run at commit f56c803, `signoff run
signoff/lna_core.toml` finds it clean in the kit's DRC deck, in LVS (194 devices and 14
ports) and in the LEF check. That DRC run leaves out the density and antenna rules. `make
layout` also checks rules Mx.e and LU.b as their text reads (tools/layout_rules.py), because
the kit's deck passes some layouts that break them, and it fails on any violation.

Pins are labelled at the core's edge on the layers below. Positions run along the named edge
from the lower left corner of the core, and match the labels of build/gds/lna_core.gds and the
pins of the LEF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - rf_in
     - TopMetal1
     - left
     - 392.17 to 412.17
   * - x
     - Metal5
     - left
     - 418.37 to 426.37
   * - fb
     - Metal5
     - left
     - 429.12 to 435.12
   * - vb1
     - TopMetal1
     - left
     - 456.77 to 476.77
   * - en
     - Metal3
     - left
     - 165.65 to 167.65
   * - g1
     - Metal4
     - left
     - 354.77 to 355.57
   * - g0
     - Metal4
     - left
     - 356.27 to 357.07
   * - a
     - Metal3
     - top
     - 149.80 to 155.80
   * - pk1
     - Metal3
     - top
     - 206.44 to 214.44
   * - pk2
     - Metal3
     - top
     - 238.43 to 246.43
   * - b
     - Metal3
     - top
     - 271.49 to 277.49
   * - rf_out
     - Metal5
     - right
     - 433.97 to 455.17
   * - vdd
     - TopMetal1
     - top, bottom
     - 119.10 to 140.30 and 294.19 to 315.39 (top), 6.60 to 289.20 (bottom)
   * - vss
     - Metal5, TopMetal1
     - left, right
     - 0 to 375.77 (left), 0 to 433.37 (right)

The signal path runs along the top edge, so rf_in, x, fb and vb1 leave at the left, a, pk1,
pk2 and b at the top, and rf_out at the right. The spirals are meant to sit beside the edges
that their pins face: L_pad and L_in to the west, L_d1, L_pk and L_d2 to the north (L_d1 and
L_d2 beyond the north-west and north-east corners), and L_out to the east. The two top vdd
pins take the cold ends of L_d1 and L_d2 over their local 2 pF MIMs. The bias block and the
decap tiles fill the rest of the core below.

The extraction holds capacitance only. The resistance of each RF and return wire, computed
from the drawn geometry, is 1.0 ohm or less (doc/design.rst, Wire resistance), and the rows
wired_s21, wired_s11 and wired_nf hold the specification's limits with those resistances at
the core's ports.

.. figure:: img/lna_core_layout.png
   :width: 100%

   lna_core as drawn at commit f56c803, rendered from build/gds/lna_core.gds by
   tools/layout/render.py.

Model
-----

model/ is a Python model of the amplifier for records too long for transistors. At each
corner the command bench model simulates the extracted core with its ports shorted, fits the
port admittances of each stage and reads the ports' noise currents, then joins the stages,
the five inductors and the fixture as two-ports and solves them over frequency. doc/design.rst
(Model) gives the equations and the parameters.

Run it from the project's root with `signoff sim signoff/lna.toml model --corner CORNER`. Each
run folder then holds model.json, the fitted record of that corner, which
`model.lna.Lna.from_json` reads back. Its methods s_parameters(f), nf_db(f) and
supply_gain(f) give S11 and S21 with 50-ohm ports, the noise figure (6.0 to 8.5 GHz only) and
the mixer-port voltage over the board-side ripple (100 kHz to 12.5 GHz). The model holds the
enabled amplifier only, with no wake-up and no large signal.

Its agreement with the same netlist on transistors, extracted layout, from the
`signoff run signoff/lna.toml` of the clean-clone CI run at commit f56c803 (the model bench's
own log at each corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - Greatest difference over the five corners
     - Limit
   * - S21 at 7.25 GHz (model_s21)
     - 0.084 dB (ff_cold)
     - at most 1.0 dB
   * - S21 over 6.0 to 8.5 GHz (model_s21_aim, stretch)
     - 0.128 dB (ff_cold)
     - aim 0.3 dB
   * - noise figure over 6.0 to 8.5 GHz (model_nf_aim, stretch)
     - 0.020 dB (ss_hot)
     - aim 0.3 dB
   * - S11 over 6.0 to 8.5 GHz
     - 0.32 dB (tt)
     -
   * - supply gain, greatest over 1 MHz to 1 GHz
     - 0.17 dB (ff_cold)
     -

The S11 difference is taken point by point in dB over the band. At the worst point of the
band, which the rows judge, the model's S11 lies within 0.10 dB of the transistors' at every
corner (-12.42 against -12.44 dB at ss_cold).

Pulse trains
------------

`make pulse-trains` runs the model through 10^4 radar frames a corner, each an en burst of 32
pulses with seeded levels and timing, with a seeded baseband ripple on the board side of the
bond wire and the wake-up envelope of the wake bench at that corner. It ran once with seed 7,
on the core as drawn at commit 50dadb6, before the wider fingers of doc/design_notes.rst and
before the bonded input, and was not rerun for the present core.
Over the five corners the ripple at the mixer port stayed at 1.44 mV peak or less, and a
settled burst read 0.16 to 0.24 dB under S21 at 7.25 GHz because its spectrum spans the band.
At ss_cold and ss_hot the bursts that start within the wake time (114 and 110 ns against the
record's own tail, from wake records that were still integrated with gear) lose up to
2.2 dB on their first pulses. The wake row of the present core reaches 127.1 ns (ss_cold), so
the baseband must hold its first pulse 128 ns or more after en rises to avoid that loss at
every corner. doc/design_notes.rst gives the table per corner.

Variable gain
-------------

g1 and g0 select the gain in four steps. Code 11 is full gain, and every row above is held at
it. The twins of the cascode segments take the current that does not reach the load into vdd,
so match, power and power-down current stay as they are at every code (doc/design.rst, Gain
control). The figures below come from the clean-clone CI run at commit f56c803 on the
extracted layout, except where a run is named.

.. figure:: img/lna_gain_codes.png
   :width: 100%

   S21 and S11 at the four codes at tt, from
   `signoff sim signoff/lna.toml steps code_change --corner tt --samples 0 --out build/datasheet/gain`,
   extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at code 11 (dB)
     - Step 11 to 10 (dB)
     - Step 10 to 01 (dB)
     - Step 01 to 00 (dB)
     - Largest step error over the band (dB)
   * - tt
     - 16.74
     - 5.40
     - 6.46
     - 5.82
     - 1.10
   * - ss_cold
     - 17.34
     - 5.47
     - 6.58
     - 5.73
     - 1.18
   * - ss_hot
     - 14.94
     - 5.43
     - 6.42
     - 5.44
     - 1.03
   * - ff_cold
     - 18.16
     - 5.49
     - 6.48
     - 6.04
     - 1.45
   * - ff_hot
     - 16.10
     - 5.40
     - 6.34
     - 5.86
     - 1.35

S21 is taken at 7.25 GHz. Each step holds 6 +/- 1 dB at 7.25 GHz (row gain_step) and 6 +/- 1.5
dB over 6.0 to 8.5 GHz (gain_step_band). Over 20 mismatch samples at tt the steps keep 5.15 to
5.66, 6.21 to 6.68 and 5.13 to 6.43 dB at their mean less and plus three sigma.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Code 11
     - Code 10
     - Code 01
     - Code 00
     - Unit
   * - noise figure, greatest over the band, worst corner (ss_hot)
     - 4.71
     - 5.84
     - 8.96
     - 12.77
     - dB
   * - noise figure, greatest over the band, tt
     - 3.85
     - 4.66
     - 6.89
     - 10.53
     - dB
   * - S11, greatest over the band, worst corner
     - -12.44
     - -11.54
     - -11.06
     - -10.68
     - dB
   * - IIP3, tt (signoff sim of iip3 at commit 90a1343)
     - -15.9
     - -11.4
     - -9.7
     - -11.0
     - dBm
   * - input 1 dB compression, tt (`make compression`)
     - -26.0
     - -19.7
     - -13.2
     - -11.0
     - dBm
   * - group delay at 7.25 GHz, tt
     - 219.1
     - 248.5
     - 253.6
     - 239.7
     - ps
   * - power, tt
     - 15.93
     - 15.94
     - 15.95
     - 15.95
     - mW

The compression point is where the gain has fallen 1 dB below its value at -40 dBm, from a
tone stepped from -40 to -9 dBm (`make compression` on the circuits of commit f56c803). At
codes 01 and 00 the gain first rises, by 0.8 and 1.1 dB at -18 dBm, before it falls.

The noise rows of codes 10, 01 and 00 (5.5, 7.5 and 11.0 dB) are met at tt, ss_cold and ff_cold
and missed at ss_hot, and at ff_hot for codes 01 and 00. The group delay differs by 30.8 to
34.9 ps between codes over the corners, against the 10 ps (1.5 mm of radar range) of the
delay_change row, because code 11 is shorter than the others. These four rows stand in
signoff/pending after three recorded attempts each. The power-down current is 0.94 uA or less
at 85 C at every code and supply corner.

A code change while enabled settles within a few nanoseconds. From the operating point at
code 11 the code_change bench switches to 00 at 5 ns and to 10 at 65 ns, with a -40 dBm tone
at 7.25 GHz at the input. The output is within 1 dB of each code's .ac amplitude 2.3 to 5.4
ns after the edge over the corners (row code_change, at most 50 ns). With code 00 set during
power-down, the output is within 1 dB 111 ns after en rises at ss_cold and 53 ns at ff_cold,
the slowest and fastest wake corners (row wake_code00, at most 200 ns).

.. figure:: img/lna_code_change.png
   :width: 100%

   Code 11 to 00 and 00 to 10 while enabled at tt, with each code's 1 dB band, from the same
   run, extracted layout.

The model takes the code as a parameter and agrees with the transistors on S21 at 7.25 GHz at
code 00 within 0.47 to 0.63 dB over the corners (row model_code00, at most 1.0 dB).

Linearity
---------

The stretch row iip3 (at least -10 dBm at tt) is not met. The two-tone intercept at 7.2 and
7.3 GHz, from tones of -50 and -45 dBm, is -15.9 dBm at rf_out and -8.4 dBm at node b (the
iip3 run of the clean-clone CI at commit f56c803, extracted layout). The output follower sets
it: its 2.5 mA into 50 ohm allows about 125 mV of peak swing, so the output intercept is near
0 dBm and the input intercept is that less the gain of about 17 dB. Raising it to -10 dBm at
full gain would take about five times the follower's current, far past the 18 mW power limit.

A gain step ahead of the buffer raises the follower's share of the intercept by the gain
removed, and the gain codes now provide that step (Variable gain). Node b's own intercept is
lower at the low codes, -11.6 dBm at code 00, so node b rather than the follower limits the
intercept at the lowest gain. It is -11.0 dBm there at tt in the same run (rows
iip3_code00 and iip3_code00_aim).

Open rows
---------

signoff/pending lists every row that is not met, with its reason. The figures are from the
clean-clone CI run at commit f56c803, on the extracted layout unless named. The gain rows are
described in the section Variable gain.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Limit or aim
   * - die_vdd_peak (own row, out of reach after three recorded attempts)
     - 0.37 to 0.61 dB
     - at most 0 dB
   * - delay_change (own row, missed after three recorded attempts)
     - 30.8 to 34.9 ps between codes at 7.25 GHz
     - at most 10 ps
   * - nf_code10 (own row, missed after three recorded attempts)
     - NF 5.84 dB (ss_hot)
     - at most 5.5 dB
   * - nf_code01 (own row, missed after three recorded attempts)
     - NF 8.96 dB (ss_hot) and 7.68 dB (ff_hot)
     - at most 7.5 dB
   * - nf_code00 (own row, missed after three recorded attempts)
     - NF 12.77 dB (ss_hot) and 11.20 dB (ff_hot)
     - at most 11.0 dB
   * - iip3 (stretch)
     - -15.9 dBm at tt
     - at least -10 dBm
   * - iip3_code00_aim (stretch)
     - -11.0 dBm at tt, code 00
     - at least -10 dBm
   * - gain_step_aim (stretch)
     - largest step error at 7.25 GHz of 0.51 to 0.60 dB
     - 0.5 dB
   * - nf_aim (stretch, the design review's aim)
     - NF 4.71 dB (ss_hot)
     - 4.4 dB
   * - mismatch_power_spread (stretch)
     - sigma(P)/P of 2.75% over 20 samples at tt
     - 1.5%
   * - mismatch_s21_spread (stretch)
     - sigma of S21 at 7.25 GHz of 0.52 dB over 20 samples at tt
     - 0.3 dB
   * - bias_headroom at four crossings (own row, three attempts recorded)
     - 64 to 83 mV, schematic bias block, `make crossings` with M3 at 3.0 mA
     - at least 100 mV

The stretch row s11_aim (-12.44 dB against -10 dB) is met. The planted fault
startup_pullup_on_en, a start-up slip drawn in the schematic alone, can no longer be caught on
the extracted core and stays listed as a miss. The crossings of the ranges, run by `make
crossings` at commit 4605733 on the joined extracted core with the bias decks on the
schematic, met every locked row, and the sense loop kept 64 degrees or more there, but the
own row bias_headroom missed at four of them (64 to 83 mV), and the noise rows of the low codes at up to four (doc/design_notes.rst, Crossings).
The clean-clone CI run at commit f56c803 took 1042 s on 8 cores, within the specification's
30-minute aim. Two cores were last timed at commit a992482, before the gain control (1750 s).
