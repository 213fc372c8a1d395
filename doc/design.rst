Design
======

alkwake-radar-lna is a single-ended, three-stage low-noise amplifier for 6.0 to 8.5 GHz in
IHP SG13G2. It is built from sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. The input stage
is a cascoded common-source transistor (M1 with cascode M1C) whose drain, node a, drives the
source follower M2. The follower's output f returns to M1's gate x through R_F and C_F. This
active shunt-shunt feedback sets the input resistance and returns part of M1's channel noise
to the gate in antiphase. A cascode gain stage (M3, M4) with a series peaking inductor
between them is driven from node a. The follower M5 drives the 50-ohm input of the mixer
through C_out, with L_out from rf_out to vss. A bias block makes every gate bias, filters it,
and switches the amplifier to leakage when en is low.

Every figure in this document comes from the schematic (no layout exists yet), from
`signoff sim signoff/lna.toml BENCH --corner CORNER` runs of the benches in benches/, unless
it is named as a hand estimate.

Hierarchy
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - File
     - Contents
   * - lna
     - circuits/lna.sp
     - the macro, lna_open with the feedback joined to the gate
   * - lna_open
     - circuits/lna.sp
     - lna_core and the five inductor models, feedback end fb left as a port
   * - lna_core
     - circuits/lna_core.sp
     - the core that will be drawn: the blocks below, C_in and wire-load estimates
   * - input_stage
     - circuits/input_stage.sp
     - M1, M1C, follower M2 with its sink and footer, R_F and C_F, R_L1
   * - gain_stage
     - circuits/gain_stage.sp
     - M3, cascode M4, R_L2, coupling capacitor and gate bias resistor
   * - buffer
     - circuits/buffer.sp
     - follower M5, sink M6 with footer, C_out
   * - bias
     - circuits/bias.sp
     - reference with start-up, replicas, RC filters, wake boost, enable inverters
   * - decap
     - circuits/decap.sp
     - 4 pF of undamped MIM and 103 pF of MIM damped by rppd
   * - inductor
     - circuits/inductor.sp
     - L with a series R for Q = 10 at 7.25 GHz

The feedback end fb is a port of lna_core so that the loop bench can break the input loop
between fb and x. In lna the two are joined outside the core.

Ports of lna
------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in
     - input
     - RF input, AC-coupled on chip through C_in (2.65 pF)
   * - rf_out
     - output
     - RF output to the mixer's 50-ohm input, AC-coupled, DC at vss through L_out
   * - en
     - input
     - high enables, low is power-down, CMOS level of vdd
   * - vdd
     - supply
     - 1.08 to 1.32 V, 1 nH bond wire to the board
   * - vss
     - ground
     - die ground, 0.1 nH down-bonded paddle to the board

Input stage equations
---------------------

Let A1 = gm1 Z_a be the stage's voltage gain to node a, with Z_a the load of node a (R_L1 in
parallel with L_d1, the node capacitance and the gate of M2), and a2 the follower's gain. The
feedback path from x to f has the resistance R_F' = R_F + 1/gm2. The current drawn through it
is (v_x - v_f)/R_F' with v_f = -a2 A1 v_x, so the input resistance at mid-band is

.. math::

   R_{in} = \frac{R_F + 1/g_{m2}}{1 + a_2 A_1}

in parallel with the input capacitance (Cgs1, the Miller part of Cgd1, C_F's share, pad and
wiring), which L_in resonates. The match condition R_in = R_S gives
R_F' = R_S (1 + a2 A1).

The stage's gain from the gate is -A1 = -gm1 Z_a. With the source matched, v_x is half of the
source voltage, so the transducer gain of the whole amplifier is S21 = v_out / v_x.

Noise terms
~~~~~~~~~~~

Every noise term is referred to the source at T0 = 290 K, so F is 1 plus the sum of the terms.
A device at temperature T gives T/T0 times its value at T0, and the hand values below include
that factor.

M1's drain noise current i_n1, of density S_id = 4 k T gamma gm1, flows into Z_a with the
signal. Solving the node equation at x with the feedback gives an equivalent source voltage
of (i_n1/gm1)(1 + R_S/R_F'), so

.. math::

   F_{M1} = \frac{\gamma \left(1 + R_S/R_F'\right)^2}{g_{m1} R_S}

A common-source stage of the same gm1 driven straight from R_S has gamma/(gm1 R_S). The loop
returns M1's drain noise to the gate in antiphase, but it returns the signal in the same way,
so the input-referred channel noise is not reduced, and the feedback path adds the factor
(1 + R_S/R_F')^2.

The kit's PSP model splits S_id in two. Its idid source holds S_id (1 - c^2), where c is the
correlation of gate and drain noise (the operating-point value cigid, 0.46 for M1 at tt). The
remaining c^2 S_id is driven by the same source as the induced gate noise and is reported with
it under igig. The M1 channel rows below are the idid part alone, so their hand values use
S_id (1 - c^2). This is gamma = 0.62 at tt, against 0.79 for the whole drain noise.

The noise voltage of R_F enters in series with R_F' and is divided down by R_S/R_F'. The noise
currents of the follower and of its sink both flow at node f and act through 1/gm2 in the same
way. R_L1's noise current enters node a as M1's does, and the series loss r of L_in acts at the
gate as a shunt resistance (omega L_in)^2 / r:

.. math::

   F_{R_F} = \frac{R_F R_S}{R_F'^2}, \qquad
   F_{M2} = \frac{\left(S_{M2} + S_{sink}\right) R_S}{4 k T_0 \, g_{m2}^2 R_F'^2}

.. math::

   F_{R_{L1}} = \frac{\left(1 + R_S/R_F'\right)^2}{g_{m1}^2 R_{L1} R_S}, \qquad
   F_{L_{in}} = \frac{R_S \, r}{\left(\omega L_{in}\right)^2}

M1C's channel noise reaches node a through the capacitance at d1, so its term grows nearly
with the square of frequency. The terms of M3 and the later stages are divided by the gain to
node a. Neither has a hand value here.

The hand values use the operating point that the noise_terms bench prints in its log at tt
(`signoff sim signoff/lna.toml noise_terms --corner tt --samples 0`, on the schematic). There
gm1 is 67.0 mS, R_F is 211.9 ohm (the kit's rppd with its end resistance) and 1/gm2 is
92.3 ohm, so R_F' is 304 ohm. R_L1 is 154.4 ohm, and S_id is 1.52e-22 A^2/Hz for M2 and
1.75e-22 A^2/Hz for its sink. The inductor model gives L_in an r of 4.56 ohm. The bench values
are the 7.25 GHz column of the tt table in the next section.

.. list-table::
   :header-rows: 1

   * - Term
     - Hand, tt
     - Bench, tt, 7.25 GHz
   * - M1 channel (idid)
     - 0.262
     - 0.322
   * - R_F
     - 0.118
     - 0.137
   * - M2, sink and footer
     - 0.094
     - 0.091
   * - R_L1
     - 0.041
     - 0.113
   * - L_in loss
     - 0.114
     - 0.141

M2 and its sink agree with the hand value to 3%, and the sink adds a little more than M2
itself. The terms at the gate (M1, R_F and L_in) read 15 to 25% above their hand values. R_L1
reads 2.8 times its hand value and rises from 0.093 at 6.0 GHz to 0.154 at 8.5 GHz, so the
terms at node a are taken from the bench and not from the equations.

Channel noise and the feedback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The feedback removes none of M1's channel noise. With the loop closed the channel term is 1.60
to 1.75 times the open-loop value at equal gm1, where the equation predicts (1 + R_S/R_F')^2,
which is 1.32 to 1.40. The bench lies 22 to 25% above the equation at every corner, about the
excess that R_F and L_in show at the gate.

The closed-loop value is the idid term of the four M1 instances at 7.25 GHz. The open-loop value
is S_id (1 - c^2) / (4 k T0 gm1^2 R_S), which is gamma/(gm1 R_S) for the idid part, scaled by
T/T0. Its gm1 and S_id are the sums of gm and sid over the four instances at the bench's
operating point, and c is the cigid of the first instance (the four are alike). The equation value is the open-loop value times (1 + R_S/R_F')^2, with
R_F from the r_dc of the rppd and gm2 from the same operating point. The columns are the figures
m1_channel_closed, m1_channel_open and m1_channel_equation of
`signoff sim signoff/lna.toml noise_terms --corner CORNER --samples 0`, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm1 (mS)
     - R_F' (ohm)
     - Closed
     - Open
     - Equation
     - Closed / open
     - Closed / equation
   * - tt
     - 67.0
     - 304
     - 0.322
     - 0.193
     - 0.262
     - 1.67
     - 1.23
   * - ss_cold
     - 68.7
     - 330
     - 0.262
     - 0.159
     - 0.211
     - 1.64
     - 1.24
   * - ss_hot
     - 61.1
     - 341
     - 0.414
     - 0.259
     - 0.340
     - 1.60
     - 1.22
   * - ff_cold
     - 73.0
     - 271
     - 0.263
     - 0.150
     - 0.211
     - 1.75
     - 1.25
   * - ff_hot
     - 65.0
     - 280
     - 0.414
     - 0.244
     - 0.339
     - 1.70
     - 1.22

Noise contributors
------------------

The noise_terms bench (benches/noise_terms.sp) is the noise bench with .noise at 6.0, 7.25 and
8.5 GHz. Its post step takes each device's output noise power from ngspice, groups the devices
by circuit element and gives each group its share of the output noise power times F - 1, so the
groups add up to F - 1. M1 holds the four instances, and the rows below it are its parts (other
is its flicker, junction and gate leakage noise). M2 includes its sink and footer, and L_in loss
is the series resistor inside the inductor model. The buffer holds M5, M6, its footer and C_out,
and the bias block holds every device of xbias. The rest is mostly the loss of L_d1 (0.032 of
0.048 at tt and 7.25 GHz).

At tt, from `signoff sim signoff/lna.toml noise_terms --corner tt --samples 0`, on the
schematic:

.. list-table::
   :header-rows: 1

   * - Contributor
     - 6.0 GHz
     - 7.25 GHz
     - 8.5 GHz
   * - M1
     - 0.486
     - 0.416
     - 0.454
   * - M1, channel (idid)
     - 0.363
     - 0.322
     - 0.365
   * - M1, induced gate (igig)
     - 0.105
     - 0.081
     - 0.078
   * - M1, gate resistance
     - 0.017
     - 0.013
     - 0.011
   * - M1, other
     - 0.001
     - 0.001
     - 0.001
   * - M1C
     - 0.116
     - 0.163
     - 0.224
   * - M2, sink and footer
     - 0.080
     - 0.091
     - 0.105
   * - R_F
     - 0.142
     - 0.137
     - 0.131
   * - R_L1
     - 0.093
     - 0.113
     - 0.154
   * - L_in loss
     - 0.225
     - 0.141
     - 0.098
   * - M3
     - 0.206
     - 0.143
     - 0.106
   * - M4
     - 0.025
     - 0.027
     - 0.032
   * - R_L2
     - 0.050
     - 0.029
     - 0.019
   * - buffer
     - 0.035
     - 0.030
     - 0.037
   * - bias block
     - 0.008
     - 0.005
     - 0.004
   * - rest
     - 0.065
     - 0.048
     - 0.048
   * - F - 1
     - 1.531
     - 1.344
     - 1.413
   * - NF (dB)
     - 4.03
     - 3.70
     - 3.83

ss_hot has the largest noise figure of the five corners, 4.79 dB at 6.0 GHz from
`signoff sim signoff/lna.toml noise --samples 0` (ff_hot follows with 4.78 dB). At ss_hot, from
`signoff sim signoff/lna.toml noise_terms --corner ss_hot --samples 0`, on the schematic:

.. list-table::
   :header-rows: 1

   * - Contributor
     - 6.0 GHz
     - 7.25 GHz
     - 8.5 GHz
   * - M1
     - 0.622
     - 0.525
     - 0.566
   * - M1, channel (idid)
     - 0.475
     - 0.414
     - 0.463
   * - M1, induced gate (igig)
     - 0.126
     - 0.095
     - 0.090
   * - M1, gate resistance
     - 0.020
     - 0.015
     - 0.012
   * - M1, other
     - 0.001
     - 0.001
     - 0.001
   * - M1C
     - 0.174
     - 0.244
     - 0.337
   * - M2, sink and footer
     - 0.086
     - 0.100
     - 0.118
   * - R_F
     - 0.150
     - 0.144
     - 0.138
   * - R_L1
     - 0.128
     - 0.153
     - 0.207
   * - L_in loss
     - 0.260
     - 0.165
     - 0.115
   * - M3
     - 0.299
     - 0.196
     - 0.138
   * - M4
     - 0.048
     - 0.050
     - 0.057
   * - R_L2
     - 0.081
     - 0.045
     - 0.031
   * - buffer
     - 0.060
     - 0.047
     - 0.057
   * - bias block
     - 0.008
     - 0.005
     - 0.004
   * - rest
     - 0.099
     - 0.071
     - 0.070
   * - F - 1
     - 2.015
     - 1.746
     - 1.838
   * - NF (dB)
     - 4.79
     - 4.39
     - 4.53

M1 holds 30 to 33% of F - 1 at every corner and frequency, and 73 to 84% of that is its idid
part. The terms of M1C, R_L1 and M2 grow across the band while those of L_in, M3 and R_L2
fall. The noise figure is greatest at 6.0 GHz, where L_in's loss and M3 follow M1. The
figures nf_center_db and the three largest terms at 7.25 GHz at each corner come from
`signoff sim signoff/lna.toml noise_terms --corner CORNER --samples 0`, and the last column
from the noise bench, all on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - NF, 7.25 GHz (dB)
     - Largest
     - Second
     - Third
     - NF, greatest in band (dB)
   * - tt
     - 3.70
     - M1, 0.416
     - M1C, 0.163
     - M3, 0.143
     - 4.03
   * - ss_cold
     - 3.13
     - M1, 0.325
     - M1C, 0.136
     - L_in loss, 0.117
     - 3.42
   * - ss_hot
     - 4.39
     - M1, 0.525
     - M1C, 0.244
     - M3, 0.196
     - 4.79
   * - ff_cold
     - 3.21
     - M1, 0.339
     - R_F, 0.131
     - L_in loss, 0.123
     - 3.49
   * - ff_hot
     - 4.41
     - M1, 0.547
     - M3, 0.205
     - M1C, 0.200
     - 4.78

Sizing
------

Devices are sized from the gm/ID tables that `make tables` builds into build/gmid/ (the script
is tools/gmid.py). Each device line in circuits/ carries the table point that set it.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Current at tt
     - Table point (tt)
   * - M1
     - 4 x 95 / 0.13
     - 5.7 mA
     - 15 uA/um, gm/ID 11.5, f_T 20 GHz, gamma 0.84
   * - M1C
     - 100 / 0.13
     - 5.7 mA
     - 57 uA/um, gm/ID 7
   * - M2
     - 50 / 0.13
     - 1.0 mA
     - 20 uA/um, gm/ID 10.5
   * - M2 sink
     - 100 / 0.25
     - 1.0 mA
     - 10 uA/um, gm/ID 12.1, V_DSsat 0.16 V
   * - M3
     - 4 x 40 / 0.13
     - 3.0 mA
     - 18.8 uA/um, gm/ID 10.7
   * - M4
     - 160 / 0.13
     - 3.0 mA
     - 18.8 uA/um, gm/ID 10.7
   * - M5
     - 190 / 0.13
     - 2.5 mA
     - 13.2 uA/um, gm/ID 11.9
   * - M6
     - 250 / 0.25
     - 2.5 mA
     - 10 uA/um, gm/ID 12.1

The resistors are R_F 212 ohm, R_L1 154 ohm and R_L2 140 ohm at res_typ, with their
contacts. The inductors are L_in 1.0 nH,
L_d1 1.2 nH, L_pk 0.5 nH, L_d2 1.8 nH and L_out 1.2 nH, each with Q = 10 at 7.25 GHz.

Every fingered device uses 5 um fingers, as do the replicas in the bias block. M1's current
is set by a 20 um replica, so its ratio is 19. M1 is wider than the plan's 320 um, which
costs 0.7 mA and buys about 0.15 dB of noise figure and 0.5 dB of gain.

M1 and M3 are netlisted as four instances each, and their replicas as two. The kit's
mismatch model draws one length error of 2 nm for each instance (1.5% of L at 0.13 um), so
a single instance of 76 fingers would carry one draw for the whole array. The layout draws
the instances side by side, and LVS merges them.

Bias
----

The reference is a beta multiplier of 50 uA per branch. Its two NMOS (20/0.18 and
220/2 um) have equal W/L but different lengths, so their threshold difference sets most of
the 0.15 V across the 3 kohm rppd (node vres). This holds the reference within -7% to +10% over the
corners, where a constant-gm pair spread from -27% to +43%. A weak pull-up starts the
multiplier while en is high and is turned off by the multiplier's own current.

PMOS mirror units of 5/0.5 um and 12.5 uA, each device behind a series PMOS switch, feed
three replicas:

* vb1 from a 20 um replica of M1 (drawn beside M1 in the input stage) with a 5 um replica of
  its cascode at M1C's current density. A small loop trims the driving diode until the
  replica carries its share at M1's drain voltage, because M1's drain follows vdd and a
  plain diode replica ran M1 22% high at ff, 1.32 V. M1 runs 1.4 to 2.1% over its ratio of
  19 at the five corners (row m1_replica).
* vb3 from a 10 um diode replica of M3.
* vbs from a 5 um replica of the follower sinks with its own footer and a level shift, so its
  drain sits near the sinks' 0.35 V.

Each output reaches its node through a 4.2 kohm rppd and a cap_cmim to vss (6 pF on vb1,
4.1 pF on vb3, 2 pF on vbs). A wake boost shorts the three resistors for about 85 ns after en
rises at ss_cold (58 ns at ff_cold), set by an 82 kohm and 1 pF delay. An NMOS on enb empties
the delay capacitor within a few nanoseconds whenever en is low, so the boost runs in full
after a power-down of any length and after an en edge inside the boost (rewake bench, rows
rewake_short and rewake_edge, 102 ns or less at every corner).

The cascode gates of M1C and M4 take enh through a 217 ohm and 2 pF (1 pF for M4) filter.
Without it the noise of the enable inverters reached the output through M1C, and the noise
figure was 7.5 to 10.8 dB.

Supply decoupling
-----------------

The decap cell holds 4 pF of undamped MIM for RF and fourteen 7.4 pF MIM units, each with
200 ohm of rppd in series, about 14 ohm and 103 pF in all, or about 4.4 times the Z0 of the
1.1 nH of bond wire and paddle against that capacitance. The psr bench gives the die rail
(vdd to die vss) 0.19 to 0.33 dB over the board-side ripple at its peak over the corners
(row die_vdd_peak). A series-RC shunt behind an inductance always lifts the rail a little
below sqrt(2) f0, by about 10 log(1 + Z0^2/R^2), so the project's 0 dB row is out of reach
and listed in signoff/pending with its three attempts. The mixer's input port is referred to
die vss: the supply gain of the psr bench (row supply_gain) is the voltage from rf_out to
die vss over the board-side ripple, -32.2 dB or lower at every corner.

Power-down leakage
------------------

In power-down every path from vdd to vss has two devices off in series:

.. list-table::
   :header-rows: 1

   * - Path
     - Off devices
     - Bound (nA)
   * - M1 branch
     - M1C (gate at vss through its filter), M1 (gate at vss through L_in)
     - 566
   * - M2 branch
     - M2 sink (gate vbs at vss), footer (gate enh at vss)
     - 283
   * - M3 branch
     - M4, M3
     - 453
   * - M5 branch
     - M6, footer
     - 566
   * - bias block
     - series PMOS switches and stacked inverters
     - 300
   * - total
     -
     - 2168

The bound of each path is the off current of its narrower L = 0.13 um device with the whole
supply across it, from build/gmid/ioff.csv (2.83 nA/um for nmos at ff, 85 C and 1.32 V).
The bound is pessimistic because the stack holds the lower device's V_DS near zero, and the
pd bench measures 0.66 uA at ff, 85 C and 1.32 V, against the 2 uA limit and a 1.5 uA
target.

Headroom
--------

Every device that must stay saturated, in the bias block and in the signal path, has at least
100 mV of V_DS above V_DSsat at every corner (row bias_headroom). The bias bench
(benches/bias_block.sp) holds the bias block with the signal-path blocks that it biases, and
its run log lists each device's value. The table gives V_DS - V_DSsat in mV from
`signoff sim signoff/lna.toml bias --samples 0`, on the schematic, sorted by the least value.
A split device is represented by its first instance.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``xbias.xm1c``
     - M1C replica
     - 120
     - 148
     - 160
     - 107
     - 105
   * - ``xbias.xmsr``
     - sink replica
     - 201
     - 290
     - 202
     - 192
     - 105
   * - ``xbias.xmp3``
     - vb1 sense mirror
     - 187
     - 244
     - 134
     - 203
     - 105
   * - ``xinput.xm1r_1``
     - M1 replica
     - 260
     - 114
     - 117
     - 407
     - 412
   * - ``xbias.xmn2``
     - reference, long NMOS
     - 288
     - 133
     - 123
     - 454
     - 449
   * - ``xinput.xm1_1``
     - M1
     - 284
     - 136
     - 139
     - 430
     - 437
   * - ``xbias.xmn1``
     - reference, short NMOS
     - 263
     - 364
     - 262
     - 258
     - 155
   * - ``xbias.xmy``
     - steering diode
     - 275
     - 336
     - 248
     - 278
     - 198
   * - ``xinput.xm2s``
     - M2 sink
     - 363
     - 231
     - 226
     - 500
     - 497
   * - ``xgain.xm3_1``
     - M3
     - 389
     - 254
     - 266
     - 516
     - 527
   * - ``xbias.xmp2``
     - reference mirror diode
     - 347
     - 423
     - 347
     - 332
     - 256
   * - ``xbias.xmp4``
     - vb1 driver mirror
     - 444
     - 263
     - 268
     - 618
     - 633
   * - ``xbuffer.xm6``
     - M6
     - 403
     - 268
     - 267
     - 539
     - 538
   * - ``xbias.xmp5``
     - vb3 mirror
     - 433
     - 268
     - 269
     - 596
     - 603
   * - ``xbias.xmz``
     - steering sink
     - 410
     - 532
     - 440
     - 378
     - 272
   * - ``xbias.xmh``
     - vb1 diode
     - 385
     - 481
     - 406
     - 362
     - 277
   * - ``xbias.xm3r_1``
     - M3 replica
     - 391
     - 479
     - 405
     - 372
     - 294
   * - ``xgain.xm4``
     - M4
     - 424
     - 495
     - 426
     - 415
     - 345
   * - ``xbias.xmp6``
     - vbs mirror
     - 543
     - 379
     - 375
     - 708
     - 705
   * - ``xbuffer.xm5``
     - M5
     - 458
     - 522
     - 453
     - 458
     - 387
   * - ``xinput.xm1c``
     - M1C
     - 463
     - 530
     - 476
     - 446
     - 387
   * - ``xinput.xm2``
     - M2
     - 481
     - 544
     - 479
     - 476
     - 409
   * - ``xbias.xmp1``
     - reference mirror
     - 611
     - 433
     - 454
     - 768
     - 792
   * - ``xbias.xsu``
     - start-up pull-up
     - 518
     - 551
     - 504
     - 512
     - 475
   * - ``xbias.xmx``
     - sense loop
     - 654
     - 540
     - 548
     - 784
     - 777

The least is 104.6 mV, for the M1C replica xbias.xm1c at ff_hot, where the sink replica
xbias.xmsr and the sense mirror xbias.xmp3 lie within 0.5 mV of it. At ss_cold and ss_hot
the tightest are the M1 replica, M1 itself and the long reference NMOS xbias.xmn2, with 114
to 139 mV.

Budgets as built
----------------

.. list-table::
   :header-rows: 1

   * - Branch
     - Current at tt
   * - M1, M1C
     - 5.7 mA
   * - M2 and its sink
     - 1.0 mA
   * - M3, M4
     - 3.0 mA
   * - M5, M6
     - 2.5 mA
   * - bias
     - 1.1 mA
   * - total
     - 13.9 mA, 16.6 mW at 1.2 V

The buffer runs at 2.5 mA rather than the plan's 3 mA so that the power over mismatch (mean
plus three sigma) stays below 18 mW: 17.80 mW over 60 samples at seed 7, with sigma(P) of
0.40 mW (`signoff sim signoff/lna.toml power --corner tt --samples 60 --seed 7`).
