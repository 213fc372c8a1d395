Design
======

alkwake-radar-lna is a single-ended, three-stage low-noise amplifier for 6.0 to 8.5 GHz in
IHP SG13G2. It is built from sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim. The input stage
is a cascoded common-source transistor (M1 with cascode M1C) whose drain, node a, drives the
source follower M2. The follower's output f returns to M1's gate x through R_F and C_F. This
active shunt-shunt feedback sets the input resistance and returns part of M1's channel noise
to the gate in antiphase. A cascode gain stage (M3, M4) with a series peaking inductor
between them is driven from node a, and g1 and g0 steer part of its current into vdd in steps
of 6 dB (Gain control). The follower M5 drives the 50-ohm input of the mixer
through C_out, with L_out from rf_out to vss. A bias block makes every gate bias, filters it,
and switches the amplifier to leakage when en is low.

The core, lna_core, is drawn and passes DRC, LVS and its LEF check (see Layout). rf_in is
bonded to a pad with the kit's ESD pair, and a pad inductor L_pad joins it to C_in (Input as
bonded). Figures come from `signoff sim signoff/lna.toml BENCH --corner CORNER` runs of the
benches in benches/ unless they are named as hand estimates. The benches that instantiate lna
simulate the extracted core, whose wiring is extracted as capacitance only, and the fixture's
pad, ESD pair and enable buffer. The noise_terms, bias, sense_loop and bias_offset benches
hold the blocks one by one and stay on the schematic. The extracted core is simulated from
its joined netlist (Layout, Joined netlist). On it the `signoff run signoff/lna.toml` of the
clean-clone CI run at commit f56c803 gives 15.93 mW at tt, 17.10 mW at mean plus three sigma
over 20 samples, and 0.93 uA in power-down at ff, 1.32 V and 85 C. The README gives every row
from that run.

Input as bonded (with its contributor table at ss_hot), Bias and Layout come from the present
circuits and layout. The figures in Power-down leakage and Budgets as built come from
runs on the schematic with the wire-load estimates that the drawn core has replaced, and the
headroom table from the circuits of commit 9a38cfc, whose bias sizes are unchanged. The
S-parameter, noise and model tables of Noise contributors and Model come from the core as
drawn at commit 50dadb6, with the old input network and without the ESD pair, and are kept
as the record of that core. Between that core and the present one, whose M3 also runs at
2.2 mA in place of 3.0 mA, the worst S21 over the corners moved from 15.49 to 13.31 dB, the
worst noise figure from 4.68 to 4.64 dB and the worst S11 from -8.99 to -11.25 dB (CI run at
commit 7ab0e1d). The segmented cascode of the gain control then moved them to 12.65 dB,
4.71 dB and -12.44 dB (README, from the CI run at commit f56c803).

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
     - lna_core, the five inductor models and the pad inductor L_pad, feedback end fb left
       as a port
   * - lna_wired
     - circuits/lna.sp
     - lna with each core port through the resistance of its drawn wire (benches/wires.inc)
   * - lna_core
     - circuits/lna_core.sp
     - the drawn core: the blocks below, C_in, L_in's RF ground xcf1 and the 2 pF MIMs at the
       stage loads
   * - input_stage
     - circuits/input_stage.sp
     - M1, M1C, follower M2 with its sink and footer, R_F and C_F, R_L1
   * - gain_stage
     - circuits/gain_stage.sp
     - M3 with its replica, cascode M4 in four segments with three twins into vdd, their gate
       lines, the code decoder, R_L2, coupling capacitor and gate bias resistor
   * - buffer
     - circuits/buffer.sp
     - follower M5, sink M6 with footer, the sink replica, C_out
   * - bias
     - circuits/bias.sp
     - reference with start-up, M1C replica and sense loop, mirrors, RC filters, wake boost,
       enable inverters
   * - decap
     - circuits/decap.sp
     - 103 pF of MIM damped by rppd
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
     - RF input at the pad with its ESD pair, through L_pad (0.7 nH) and C_in (2.65 pF) to x
   * - rf_out
     - output
     - RF output to the mixer's 50-ohm input, AC-coupled, DC at vss through L_out
   * - en
     - input
     - high enables, low is power-down, CMOS level of vdd
   * - g1, g0
     - input
     - gain code, 11 for full gain, 10, 01 and 00 for 6, 12 and 18 dB less (Gain control),
       CMOS level of vdd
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
R_F' = R_S (1 + a2 A1). With R_F' of 431 ohm at tt (below), the match asks for a2 A1 of 7.6.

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
gm1 is 67.0 mS, R_F is 338.5 ohm (the kit's rppd with its end resistance) and 1/gm2 is
92.3 ohm, so R_F' is 431 ohm. R_L1 is 314.4 ohm, and S_id is 1.52e-22 A^2/Hz for M2 and
1.75e-22 A^2/Hz for its sink. The inductor model gives L_in an r of 3.78 ohm. The bench values
are the 7.25 GHz column of the tt table in the next section.

.. list-table::
   :header-rows: 1

   * - Term
     - Hand, tt
     - Bench, tt, 7.25 GHz
   * - M1 channel (idid)
     - 0.240
     - 0.313
   * - R_F
     - 0.094
     - 0.104
   * - M2, sink and footer
     - 0.047
     - 0.046
   * - R_L1
     - 0.018
     - 0.047
   * - L_in loss
     - 0.137
     - 0.173

M2 and its sink agree with the hand value to 2%, and the sink adds a little more than M2
itself. The terms at the gate read above their hand values, R_F by 10%, L_in by 26% and M1 by
30%. R_L1 reads 2.6 times its hand value and is 0.050, 0.047 and 0.058 at 6.0, 7.25 and
8.5 GHz, so the terms at node a are taken from the bench and not from the equations.

Channel noise and the feedback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The feedback removes none of M1's channel noise. With the loop closed the channel term is 1.58
to 1.66 times the open-loop value at equal gm1, where the equation predicts (1 + R_S/R_F')^2,
which is 1.22 to 1.28. The bench lies 29 to 31% above the equation at every corner, a little
more than the excess of L_in's loss at the gate.

The closed-loop value is the idid term of the four M1 instances at 7.25 GHz. The open-loop
value is S_id (1 - c^2) / (4 k T0 gm1^2 R_S), which is gamma/(gm1 R_S) for the idid part,
scaled by T/T0. Its gm1 and S_id are the sums of gm and sid over the four instances at the
bench's operating point, and c is the cigid of the first instance (the four are alike). The
equation value is the open-loop value times (1 + R_S/R_F')^2, with R_F from the r_dc of the
rppd and gm2 from the same operating point. The columns are the figures m1_channel_closed,
m1_channel_open and m1_channel_equation of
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
     - 431
     - 0.313
     - 0.193
     - 0.240
     - 1.62
     - 1.30
   * - ss_cold
     - 68.7
     - 468
     - 0.252
     - 0.159
     - 0.195
     - 1.58
     - 1.29
   * - ss_hot
     - 61.1
     - 480
     - 0.413
     - 0.259
     - 0.316
     - 1.60
     - 1.31
   * - ff_cold
     - 73.0
     - 386
     - 0.248
     - 0.150
     - 0.192
     - 1.65
     - 1.29
   * - ff_hot
     - 65.0
     - 395
     - 0.404
     - 0.244
     - 0.309
     - 1.66
     - 1.31

Input as bonded
---------------

rf_in meets the bond pad and the kit's 2 kV ESD pair (diodevdd_2kv and diodevss_2kv, their
rail pins on the die's vdd and vss) before C_in. With the pad's 50 fF the shunt capacitance at
the pad, C_p, is about 103 fF, a susceptance of b = omega C_p Z0 = 0.28 at 8.5 GHz. On the
core as drawn at commit fd93b53, whose match was centred on a bare 50 fF pad, the pair took
S11 at ss_cold from -8.87 to -7.58 dB at 8.5 GHz, because the core's own input is already
capacitive there.

The pad is absorbed into a low-pass section. A series inductance L_pad between the pad and
C_in forms, with C_p on one side and the capacitive part of the core's input on the other, a
third-order ladder whose cut-off

.. math::

   f_c = \frac{1}{\pi \sqrt{L_{pad} C_p}}

is 23 GHz for L_pad = 0.7 nH and 103 fF, far above the band. For the ladder to work, the
core's input must itself look capacitive over the upper half of the band, so L_in is raised
from 0.83 to 1.2 nH. Its resonance with the input capacitance then falls from near the top of
the band to its middle. The larger L_in also has a larger shunt loss resistance,
Q omega L_in = 550 ohm against 380 ohm at 7.25 GHz, which lowers its term of the noise factor.

L_pad is the sixth inductor of lna (circuits/lna.sp), a lumped model with Q = 10 like the
others, to be drawn as a spiral beside the pad. Its 3.2 ohm of loss costs about 0.1 dB of
noise figure, and the larger L_in gives back more. The values were chosen from sweeps of L_in
and L_pad (`signoff sim signoff/lna.toml sp noise --samples 0 --at ...`) on the extracted core
of commit fd93b53 with the ESD pair in the fixture:

.. list-table::
   :header-rows: 1

   * - L_in (nH)
     - L_pad (nH)
     - S11 at ss_cold (dB)
     - the same, 50 fF more at the pad (dB)
     - NF at ss_hot (dB)
   * - 0.83
     - none
     - -7.65
     - -6.59
     - 4.67
   * - 0.83
     - 0.4
     - -12.99
     - -10.88
     - 4.96
   * - 1.0
     - 0.6
     - -13.52
     - -11.72
     - 4.69
   * - 1.2
     - 0.7
     - -12.07
     - -11.24
     - 4.48
   * - 1.3
     - 0.7
     - -11.00
     - -10.40
     - 4.51

A larger L_pad alone buys match for noise figure (0.4 nH at the old L_in already gives
4.96 dB), while a larger L_in alone buys noise figure for match. Raised together they improve
both up to about 1.2 nH of L_in. The row s11_pad holds S11 to -8 dB at every corner with
50 fF at the pad beyond the fixture's, so that the integrator's own pad and routing have that
much room.

The noise_terms bench (Noise contributors) on the present circuits gives these terms of F - 1
at ss_hot, on the schematic blocks with L_pad and the ESD pair
(`signoff sim signoff/lna.toml noise_terms --corner ss_hot --samples 0`):

.. list-table::
   :header-rows: 1

   * - Contributor
     - 6.0 GHz
     - 7.25 GHz
     - 8.5 GHz
   * - M1
     - 0.664
     - 0.504
     - 0.433
   * - M1C
     - 0.176
     - 0.246
     - 0.336
   * - L_in loss
     - 0.228
     - 0.155
     - 0.116
   * - M3
     - 0.218
     - 0.116
     - 0.066
   * - R_F
     - 0.127
     - 0.132
     - 0.137
   * - L_pad loss
     - 0.080
     - 0.081
     - 0.081
   * - ESD pair
     - 0.001
     - 0.001
     - 0.002
   * - every other term
     - 0.321
     - 0.249
     - 0.254
   * - F - 1
     - 1.815
     - 1.483
     - 1.425

L_pad's loss costs about 0.13 dB at 6.0 GHz here, and the ESD diodes themselves are almost
silent because they are reverse biased.

Noise contributors
------------------

The noise_terms bench (benches/noise_terms.sp) is the noise bench with .noise at 6.0, 7.25 and
8.5 GHz. Its post step takes each device's output noise power from ngspice, groups the devices
by circuit element and gives each group its share of the output noise power times F - 1, so the
groups add up to F - 1. M1 holds the four instances, and the rows below it are its parts (other
is its flicker, junction and gate leakage noise). M2 includes its sink and footer, and L_in loss
is the series resistor inside the inductor model. The buffer holds M5, M6, its footer and C_out,
and the bias block holds every device of xbias. The rest is mostly the loss of L_d1 (0.027 of
0.038 at tt and 7.25 GHz).

The bench holds the core's blocks one by one as schematics, with C_in but without the wiring
of the drawn core, so that every term keeps its schematic name. Its figures are therefore those
of the schematic. The noise bench, which simulates the extracted core, gives a noise figure
0.08 to 0.12 dB lower at 6.0 GHz and 0.40 to 0.66 dB higher at 8.5 GHz over the five corners.
The difference is the core's wiring capacitance, on which the input network is centred. No
contributor split was run on the extracted core.

At tt, from `signoff sim signoff/lna.toml noise_terms --corner tt --samples 0`, on the
schematic:

.. list-table::
   :header-rows: 1

   * - Contributor
     - 6.0 GHz
     - 7.25 GHz
     - 8.5 GHz
   * - M1
     - 0.631
     - 0.422
     - 0.376
   * - M1, channel (idid)
     - 0.461
     - 0.313
     - 0.289
   * - M1, induced gate (igig)
     - 0.144
     - 0.091
     - 0.072
   * - M1, gate resistance
     - 0.025
     - 0.018
     - 0.014
   * - M1, other
     - 0.001
     - 0.001
     - 0.001
   * - M1C
     - 0.118
     - 0.156
     - 0.208
   * - M2, sink and footer
     - 0.039
     - 0.046
     - 0.056
   * - R_F
     - 0.107
     - 0.104
     - 0.100
   * - R_L1
     - 0.050
     - 0.047
     - 0.058
   * - L_in loss
     - 0.280
     - 0.173
     - 0.119
   * - M3
     - 0.149
     - 0.079
     - 0.047
   * - M4
     - 0.015
     - 0.013
     - 0.014
   * - R_L2
     - 0.033
     - 0.013
     - 0.006
   * - buffer
     - 0.023
     - 0.014
     - 0.013
   * - bias block
     - 0.012
     - 0.007
     - 0.005
   * - rest
     - 0.063
     - 0.038
     - 0.035
   * - F - 1
     - 1.519
     - 1.113
     - 1.036
   * - NF (dB)
     - 4.01
     - 3.25
     - 3.09

On the extracted core the noise bench gives 3.91 dB at 6.0 GHz and 3.59 dB at 8.5 GHz at tt
(`signoff sim signoff/lna.toml noise --samples 0`).

ss_hot has the largest noise figure of the five corners on the extracted core, 4.68 dB at
6.0 GHz and 4.38 dB at 8.5 GHz from `signoff sim signoff/lna.toml noise --samples 0`, and
ff_hot follows with 4.63 dB at 6.0 GHz. At ss_hot, from
`signoff sim signoff/lna.toml noise_terms --corner ss_hot --samples 0`, on the schematic:

.. list-table::
   :header-rows: 1

   * - Contributor
     - 6.0 GHz
     - 7.25 GHz
     - 8.5 GHz
   * - M1
     - 0.815
     - 0.544
     - 0.477
   * - M1, channel (idid)
     - 0.611
     - 0.413
     - 0.375
   * - M1, induced gate (igig)
     - 0.173
     - 0.110
     - 0.085
   * - M1, gate resistance
     - 0.029
     - 0.021
     - 0.016
   * - M1, other
     - 0.002
     - 0.001
     - 0.001
   * - M1C
     - 0.179
     - 0.235
     - 0.312
   * - M2, sink and footer
     - 0.043
     - 0.052
     - 0.064
   * - R_F
     - 0.115
     - 0.111
     - 0.107
   * - R_L1
     - 0.069
     - 0.065
     - 0.079
   * - L_in loss
     - 0.323
     - 0.202
     - 0.139
   * - M3
     - 0.236
     - 0.116
     - 0.064
   * - M4
     - 0.031
     - 0.025
     - 0.026
   * - R_L2
     - 0.058
     - 0.022
     - 0.010
   * - buffer
     - 0.043
     - 0.022
     - 0.020
   * - bias block
     - 0.011
     - 0.007
     - 0.005
   * - rest
     - 0.097
     - 0.057
     - 0.050
   * - F - 1
     - 2.019
     - 1.457
     - 1.352
   * - NF (dB)
     - 4.80
     - 3.90
     - 3.71

M1 holds 35 to 43% of F - 1 at every corner and frequency, and 72 to 80% of that is its idid
part. The terms of M1C and M2 grow across the band while those of M1, L_in, M3 and R_L2 fall,
and R_L1 is least at 7.25 GHz. The noise figure is greatest at 6.0 GHz, where L_in's loss
comes second to M1 at every corner. The figures nf_center_db and the three largest terms at
7.25 GHz at each corner come from
`signoff sim signoff/lna.toml noise_terms --corner CORNER --samples 0`, on the schematic, and
the last column from `signoff sim signoff/lna.toml noise --samples 0`, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - NF, 7.25 GHz, schematic (dB)
     - Largest
     - Second
     - Third
     - NF, greatest in band, extracted (dB)
   * - tt
     - 3.25
     - M1, 0.422
     - L_in loss, 0.173
     - M1C, 0.156
     - 3.91
   * - ss_cold
     - 2.74
     - M1, 0.328
     - L_in loss, 0.143
     - M1C, 0.131
     - 3.32
   * - ss_hot
     - 3.90
     - M1, 0.544
     - M1C, 0.235
     - L_in loss, 0.202
     - 4.68
   * - ff_cold
     - 2.77
     - M1, 0.335
     - L_in loss, 0.150
     - M1C, 0.112
     - 3.36
   * - ff_hot
     - 3.87
     - M1, 0.556
     - L_in loss, 0.213
     - M1C, 0.192
     - 4.63

Gain control
------------

Two CMOS pins, g1 and g0, select the gain. Code 11 is full gain, and codes 10, 01 and 00 lower
S21 at 7.25 GHz by 6, 12 and 18 dB. The pins are static inputs on the rail of en. A code may
change while the amplifier is enabled or while it sleeps, and a code set in power-down holds
when en rises.

.. list-table::
   :header-rows: 1

   * - g1 g0
     - Segments into b
     - Twins into vdd
     - Gain from code 11 (dB)
   * - 11
     - a, b, c, d
     - none
     - 0
   * - 10
     - a, b, c
     - d
     - -6
   * - 01
     - a, b
     - c, d
     - -12
   * - 00
     - a
     - b, c, d
     - -18

The gain is set in the gain stage's cascode. M4 is cut into four segments (xm4a to xm4d) with
their sources on pk2 and their drains on b. Segments b, c and d each have a twin of the same
size (xm4bx to xm4dx) whose drain is on vdd. At every code exactly one of each pair is on, so
160 um of cascode carries M3's 2.2 mA at 13.75 uA/um whatever the code. M3, its bias, the DC
levels of pk2 and b and the supply current do not depend on the code. The share of M3's signal
current that reaches R_L2 and L_d2 is the share of the on width that drains into b, so to
first order

.. math::

   S_{21}(k) = S_{21}(11) \, \frac{W_{\mathrm{on},b}(k)}{W_{\mathrm{M4}}}

and widths in the ratio 1 : 1 : 2 : 4 would give steps of 6.02 dB. A triode shunt on the load
would lower R_L2 and with it the Q of the b node, so the output pole and the step would move
together. Steering in the cascode leaves the b node's elements alone.

Return of b's swing
~~~~~~~~~~~~~~~~~~~

The width ratio does not give 6 dB steps. b swings about 2.5 times as far as pk2 at code 11,
and the segments that are on return part of that swing to pk2 through their output admittance,
and from there through C_gd of M3 to node a. At code 11 every segment returns it and b swings
farthest. At the lower codes fewer segments see a smaller swing. Node a's gain therefore rises
by 1.1 dB from code 11 to code 00 on the schematic, S11 moves from -18 to -12 dB at tt, and
segments of 20, 20, 40 and 80 um give steps of 5.1, 4.9 and 4.5 dB (signoff sim of sp on the
schematic at commit a85c9ea; doc/design_notes.rst, Gain steps from the width ratio). The widths are therefore fitted on the extracted core
(`signoff sim signoff/lna.toml steps --corner tt`, commit 90a1343):

.. list-table::
   :header-rows: 1

   * - Segment
     - W (um)
     - Fingers
     - On at codes
   * - xm4a
     - 8.7
     - 2
     - every code
   * - xm4b, twin xm4bx
     - 16
     - 4
     - 01, 10, 11 (twin at 00)
   * - xm4c, twin xm4cx
     - 40.5
     - 8
     - 10, 11 (twin at 00, 01)
   * - xm4d, twin xm4dx
     - 94.8
     - 19
     - 11 (twin at 00, 01, 10)

The same return sets the group delay. Codes 10, 01 and 00 lie within 14 ps of one another,
but at code 11 the delay at 7.25 GHz is 21 to 35 ps shorter on the extracted core (8 ps on
the schematic), against the 10 ps of the delay_change row. A larger R_L2 doubles the return,
and longer cascodes, quieter gate lines, twins sized for a constant pk2 admittance or load and
twin supplies of their own each move it by 4 ps or less (signoff/attempts/delay_change_*.txt).
The row stays open. A gain step after node b, where the swing does not depend on the code,
would remove the return, and is not built.

Decoder and power-down
~~~~~~~~~~~~~~~~~~~~~~

Each segment and twin has its own gate line with a MIM capacitor to vss, which holds it at RF
ground as xccg did for the single cascode (0.13 pF for segments a and b, 0.25 pF for c and
0.5 pF for d). Segment a's line is fed from enh through xrcg as before. Every other line is
the output of a two-input NOR of enb (made from enh inside the gain stage) and one decoded
signal:

.. list-table::
   :header-rows: 1

   * - Line
     - High when
     - Driver
   * - cgb, cgbx
     - g1 or g0, neither
     - nor(enb, none), nor(enb, any), with none = nor(g1, g0)
   * - cgc, cgcx
     - g1, not g1
     - nor(enb, g1b), nor(enb, g1)
   * - cgd, cgdx
     - g1 and g0, not both
     - nor(enb, nand), nor(enb, both), with nand = nand(g1, g0)

The decoder is 40 transistors of 0.5 to 4 um in the gain stage, simulated in every run. In
power-down enb is high, so every line is low
whatever g1 and g0 hold, and each path from vdd through a segment or a twin has that device
and M3 off in series. A twin whose gate stayed with the code would leave M3 alone in its path.
The pd bench gives 0.93 to 0.94 uA at ff_cold, 85 C and 1.32 V at every code (clean-clone CI
at commit f56c803), against 0.84 uA before the gain control (CI at 7ab0e1d).

Budgets at the low codes
~~~~~~~~~~~~~~~~~~~~~~~~

Noise. The terms after the steering point (R_L2, L_d2's loss, the buffer and M4 with its
twins) are referred to the input through the gain ahead of them, so each grows with the square
of the step. At code 11, ss_hot and 6 GHz the noise_terms bench gives 0.085 for R_L2, 0.068
for the buffer and 0.072 for M4 with its twins, of F - 1 = 1.96 (schematic). With the other
terms fixed and F_back - 1 the 0.153 of R_L2 and the buffer,

.. math::

   F(k) - 1 \approx F_{\mathrm{front}} - 1 + 4^{n} (F_{\mathrm{back}} - 1), \qquad n = 0, 1, 2, 3

which gives 5.3, 7.2 and 11.0 dB at codes 10, 01 and 00 against the rows' 5.5, 7.5 and
11.0 dB. The schematic reads 5.8, 8.1 and 11.5 dB, the rest coming from L_d2's loss and M4
with its twins. The extracted core reads 5.84, 8.96 and 12.77 dB at ss_hot (clean-clone CI at
commit f56c803), and ff_hot misses at codes 01 and 00 as well. R_L2 at 250 ohm brings the
schematic within the rows, at the cost of twice the return described above
(signoff/attempts/nf_codes_*.txt). The three rows stay open.

Linearity. At code 11 the output follower sets IIP3, and node b's own intercept lies 7.5 dB
higher (-8.4 dBm at tt on the extracted core), set by the input stage and M3 ahead of the
steering. The follower's swing falls with each step, so IIP3 rises until node b's intercept
takes over. The iip3 bench at each code on the extracted core (tt, tones of -50 and -45 dBm,
signoff sim at commit 90a1343) gives -15.9, -11.4, -9.7 and -11.0 dBm at codes 11, 10, 01 and 00, against the -12 dBm of
the iip3_code00 row. Node b's intercept itself falls to -11.6 dBm at code 00, so the gain in
linearity ends near code 01.

Power. The twins take their current from vdd directly, so the supply current is the same at
every code: 15.93 to 15.95 mW at tt, 0.16% apart at the operating point (clean-clone CI at
commit f56c803).

Settling. A code change moves only the gate lines, each a NOR output into its capacitor, and
the DC level of b by about 16 mV. The code_change bench, from the enabled operating point at code 11, steps
to 00 at 5 ns and to 10 at 65 ns, and the output is within 1 dB of each code's .ac amplitude
2.3 to 5.4 ns after each edge over the corners. With code 00 set in power-down, the wake bench
settles in 111 ns at ss_cold and 53 ns at ff_cold (clean-clone CI at commit f56c803).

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
     - 2.2 mA
     - 13.75 uA/um, gm/ID 11.7
   * - M4
     - 160 / 0.13 on, in four segments and three twins (Gain control)
     - 2.2 mA
     - 13.75 uA/um, gm/ID 11.7
   * - M5
     - 190 / 0.13
     - 2.5 mA
     - 13.2 uA/um, gm/ID 11.9
   * - M6
     - 250 / 0.25
     - 2.5 mA
     - 10 uA/um, gm/ID 12.1

The load and feedback resistors are rppd, and R_F and R_L1 are sized for the extracted core.
The values are the kit model's at res_typ and 27 C with the end resistance. For R_F and R_L1
they are the r_dc that the noise_terms bench prints at tt.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Instance
     - W / L (um)
     - Value at tt (ohm)
   * - R_F
     - xinput.xrf
     - 2.5 / 3.0
     - 338.5
   * - R_L1
     - xinput.xrl1
     - 6 / 7.0
     - 314.4
   * - R_L2
     - xgain.xrl2
     - 6 / 3.1
     - 145.7

The inductors are not drawn. lna adds them outside the core as an L with a series R for
Q = 10 at 7.25 GHz (circuits/inductor.sp).

.. list-table::
   :header-rows: 1

   * - Inductor
     - Between
     - L (nH)
     - Series R (ohm)
   * - L_in
     - x, vb1
     - 0.83
     - 3.78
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

M1, M1C, M2, M3 and M4 use 5 um fingers, as do the replicas of M1 and M3 and the mirror
units of the bias block. The sinks M6 and the M2 sink use 10 um fingers, as does their
replica. The footers, the power-down switches, the output follower M5 and the bias block's
steering and boost devices use fingers of 8 to 25 um, where no ratio or noise term depends
on the finger width, because the extracted core simulates each finger as a transistor
(doc/design_notes.rst, Fewer transistors in the extraction). M1's current is set by a 20 um
replica, so its ratio is 19. M1 is wider than the plan's 320 um, which
costs 0.7 mA and buys about 0.15 dB of noise figure and 0.5 dB of gain.

M1 and M3 are netlisted as four instances each, and their replicas as two. The layout draws
the instances side by side, and LVS merges them. The kit's mismatch model draws one length
error of 2 nm for each instance (1.5% of L at 0.13 um). The rows simulate the joined netlist
(Layout, Joined netlist), where M1's 76 fingers are three instances (69 inner fingers and two
kinds of end finger) and so take three length draws.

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
* vb3 from a 10 um diode replica of M3 at 0.1375 mA (11 units), drawn beside M3 in the gain
  stage.
* vbs from a 10 um replica of the follower sinks at 0.1 mA (8 units), with its own footer
  and a level shift, so its drain sits near the sinks' 0.35 V. It is drawn beside M6 in the
  buffer.

Each replica lies in the row of its device, at the same finger width and orientation, so
that the two share one ground and one length draw. Each output reaches its node through a
4.2 kohm rppd and a cap_cmim to vss (6 pF on vb1, 4.1 pF on vb3, 2 pF on vbs). The 6 pF on
vb1 (xcf1) is also the RF ground of L_in's cold end, so it sits in lna_core at the vb1 pin
rather than in the bias block. A wake boost shorts the three resistors for about 85 ns after en
rises at ss_cold (58 ns at ff_cold), set by an 82 kohm and 1 pF delay. An NMOS on enb empties
the delay capacitor in about 3 ns whenever en is low, so the boost runs in full after the
30 ns power-down of rewake_short and after the en edge of rewake_edge (benches and rows of
the same names). A power-down of a few nanoseconds collapses the bias before the capacitor
is empty, and the boost is then shortened or skipped.

The vb1 sense loop (xm1r, xm1c, the cascode node with xcx, xmx, xmy, xmz and xmh, damped by
xrbb) is broken by Tian's method between the bias block's gate1 and the gate of xm1r in the
sense_loop bench, on the schematic blocks with xcf1 and C_in. Its loop gain is 27.9 dB at DC
and crosses unity at 144 MHz at tt. The phase margin is 60.7 degrees at ff_cold, the least of
the five corners (69.8 at tt), and 64.4 to 80.3 degrees at the seven crossings (row
sense_margin, `signoff sim signoff/lna.toml sense_loop --samples 0`).

The extraction joins vss into one node, so it cannot show a drop between a replica's ground
and its device's. The layout script computes those offsets from the drawn return paths
(Layout, Replica ground offsets), and the bias_offset bench gives each device its offset as a
source of -dv in series with its gate bias, which to first order is the same as raising its
ground by dv. Each device's ground lies 0.09 to 0.17 mV below its replica's, and the
currents of M1, M3, the M2 sink and M6 rise by 0.07 to 0.20% over the five corners, the most
for the M2 sink at ss_cold (row replica_offset, at most 1%,
`signoff sim signoff/lna.toml bias_offset --samples 0`). 1 mV of offset would move them by
0.84 to 1.19%.

The cascode gate of M1C takes enh through a 217 ohm and 2 pF filter, and M4's segment a takes
it through 217 ohm and 0.13 pF. Without it the noise of the enable inverters reached the
output through M1C, and the noise figure was 7.5 to 10.8 dB. M4's other gate lines are NOR
outputs of the code decoder, each with its own capacitor (Gain control).

Supply decoupling
-----------------

Two undamped 2 pF MIMs (xdec1 and xdec2 in lna_core) sit at the vdd taps of the two stage
loads, under the vdd pins where L_d1 and L_d2 meet the core. The decap cell holds fourteen
7.4 pF MIM units, each with 200 ohm of rppd in series, about 14 ohm and 103 pF in all, or about 4.4 times the Z0 of the
1.1 nH of bond wire and paddle against that capacitance. The psr bench gives the die rail
(vdd to die vss) 0.34 to 0.59 dB over the board-side ripple at its peak over the corners on
the extracted core (the clean-clone CI run at commit 7ab0e1d, 0.29 to 0.48 dB with M3 at
3.0 mA), and 0.19 to 0.33 dB on the
schematic of the core before the local load MIMs (row die_vdd_peak,
`signoff sim signoff/lna.toml psr --samples 0`). A series-RC shunt behind an inductance always lifts the rail a little
below sqrt(2) f0, by about 10 log(1 + Z0^2/R^2), so the project's 0 dB row is out of reach
and listed in signoff/pending with its three attempts. The mixer's input port is referred to
die vss: the supply gain of the psr bench (row supply_gain) is the voltage from rf_out to
die vss over the board-side ripple, -31.8 dB or lower at every corner on the extracted core.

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
     - each segment or twin of M4 (gate line low through the decoder), M3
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
pd bench measures 0.85 uA at ff, 85 C and 1.32 V (the clean-clone CI run at 9a38cfc), against the 2 uA limit and a 1.5 uA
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
     - 119
     - 147
     - 159
     - 105
     - 103
   * - ``xbuffer.xmsr``
     - sink replica
     - 201
     - 289
     - 202
     - 192
     - 106
   * - ``xbias.xmp3``
     - vb1 sense mirror
     - 188
     - 244
     - 135
     - 205
     - 107
   * - ``xinput.xm1r_1``
     - M1 replica
     - 260
     - 114
     - 117
     - 406
     - 412
   * - ``xbias.xmn2``
     - reference, long NMOS
     - 288
     - 133
     - 122
     - 454
     - 448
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
     - 267
     - 618
     - 633
   * - ``xbias.xmp5``
     - vb3 mirror
     - 433
     - 268
     - 268
     - 596
     - 602
   * - ``xbias.xmz``
     - steering sink
     - 410
     - 532
     - 440
     - 379
     - 273
   * - ``xbias.xmh``
     - vb1 diode
     - 385
     - 481
     - 406
     - 362
     - 277
   * - ``xbuffer.xm6``
     - M6
     - 420
     - 285
     - 283
     - 555
     - 555
   * - ``xgain.xm3r_1``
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
   * - ``xbuffer.xm5``
     - M5
     - 442
     - 507
     - 437
     - 442
     - 371
   * - ``xinput.xm1c``
     - M1C
     - 463
     - 529
     - 476
     - 445
     - 387
   * - ``xbias.xmp6``
     - vbs mirror
     - 560
     - 397
     - 394
     - 724
     - 721
   * - ``xinput.xm2``
     - M2
     - 481
     - 545
     - 480
     - 477
     - 410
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
     - 783
     - 777

The least is 102.7 mV, for the M1C replica xbias.xm1c at ff_hot, where the sink replica
xbuffer.xmsr and the sense mirror xbias.xmp3 lie within 4.2 mV of it. At ss_cold and ss_hot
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
     - 2.2 mA
   * - M5, M6
     - 2.5 mA
   * - bias
     - 1.10 mA
   * - total
     - 13.3 mA, 15.93 mW at 1.2 V

The buffer runs at 2.5 mA rather than the plan's 3 mA so that the power over mismatch (mean
plus three sigma) stays below 18 mW. M3 runs at 2.2 mA for the same reason (Power over
mismatch, below).

Power over mismatch
~~~~~~~~~~~~~~~~~~~

The kit draws each MOS instance's length and width offsets (sigma 2 and 4 nm) once, however
many fingers it holds, and its threshold and mobility factors with a sigma that falls as the
square root of the instance's area. The rows simulate the joined netlist, where a class of
identical fingers is one instance and takes one length draw, as the schematic's instances do.
Magic's netlist gave each finger its own draw and so averaged the length error away (design
review D2). On the joined netlist of commit 9fba0c3, with M3 at 3.0 mA, sigma(P) over the 20
samples at tt was 2.70% of P against 1.73% on Magic's, and the mismatch_power row read
18.16 mW (mean 16.79 mW) against the specification's 18 mW.

tools/mismatch_terms.py moves each instance of the joined netlist by one sigma of each draw in
turn and reruns the power bench at tt. At commit 9fba0c3 the root-sum-square of its terms was
0.41 mW (0.45 mW over the samples), and 0.35 mW with one length draw a finger (0.29 mW over
the samples on Magic's netlist). The largest terms, each device's instances taken together:

.. list-table::
   :header-rows: 1

   * - Device
     - Length term (uW)
     - Threshold term (uW)
     - Share of the variance
   * - xm1r, M1's replica (4 fingers)
     - 123
     - 167
     - 26%
   * - xmn1, the reference's short NMOS (4 fingers)
     - 87
     - 179
     - 23%
   * - M1 (76 fingers)
     - 150
     - 41
     - 14%
   * - xmp2, the mirror diode
     - 49
     - 122
     - 10%
   * - xm3r, M3's replica
     - 52
     - 116
     - 10%
   * - xmsr, the sinks' replica
     - 22
     - 113
     - 8%
   * - M3 (32 fingers)
     - 77
     - 31
     - 4%

Every large term is a current setter, and its error scales a branch: M1 and its replica
(40% of the variance) the 5.7 mA of M1, the reference and the mirror diode (34%) every branch.
None of them is cheap to shrink. A replica's threshold term falls as the square root of its
area, but at its device's current density its area is its current, so twice M1's replica
would cost 0.38 mW of mean power for about 0.05 mW of three sigma. M1 and its replica must
keep 0.13 um for the noise figure, so their length terms cannot be diluted by a longer
channel. The reference pair is already at twice its first area, and four times would put about
6 pF on ngate (doc/design_notes.rst, Current spread over mismatch).

The mean is the cheaper figure. M3's current enters the noise figure only through the second
stage's terms, which the first stage's gain divides, and S21 stood 4.75 dB over its limit at
ss_hot. The vb3 mirror now has 11 units in place of 15, so M3 runs at 2.2 mA (13.75 uA/um,
gm/ID 11.7) with its width, its capacitances and the peaking network unchanged, and gm3 falls
from 32 to 26 mS. The tool gives 0.40 mW of sigma(P) for the new circuit, with the same terms
leading. On the joined netlist (`signoff sim signoff/lna.toml power sp noise --corner tt`
and the five corners for sp and noise, commit ed617bd) the power at tt is 15.93 mW, the row
reads 17.11 mW at mean plus three sigma (sigma 0.34 mW over the 20 samples), the least S21
13.31 dB and the greatest noise figure 4.64 dB (both ss_hot), against 14.75 and 4.54 dB before.
The lower gain ahead of the output follower raises IIP3 at tt from -18.8 to -17.3 dBm.
With less current drawn, the die rail is less damped behind the bond wire, and its peak over
the board ripple (die_vdd_peak, out of reach) rises from 0.48 to 0.59 dB at ss_hot.

Layout
------

lna_core is drawn by tools/layout/lna_core.py, which `make layout` runs to write
build/gds/lna_core.gds, its LEF build/gds/lna_core.lef and the wire table
build/gds/wires.inc (committed as benches/wires.inc, which `signoff run
signoff/lna_core.toml` holds equal to the built one). The script places the cells of the five
blocks, each built by its own script in tools/layout/ from the kit's pcells, adds C_in, xcf1,
xdec1, xdec2 and the decap tiles, and wires them. The inductors are not part of the core. The
image below (doc/img/lna_core_layout.png) is rendered from the GDS by tools/layout/render.py.

.. image:: img/lna_core_layout.png
   :width: 100%

Floorplan
~~~~~~~~~

The core measures 349.15 x 500.57 um, or 1.75e5 um2 (figure lna_core.area_um2, row
core_area, at most 2.0e5 um2, clean-clone CI at commit f56c803). The signal path runs along the top edge, where every inductor
port lies on the edge that faces its spiral. The left column holds C_in, with xcf1 above it at
the vb1 pin. The input stage follows with xdec1 directly over its vdd tap, then a channel for
the a riser, the gain stage against the top edge, a channel for the b riser, and the buffer
with xdec2 over it beside the gain stage's vdd tap. rf_out leaves the buffer's right edge
after 4.6 um. In the gain stage the twins and the segments of M4 stand in one row at M3's
right, twins first, with their sources on one pk2 plate. The seven gate-line capacitors lie in
two tiers under the row, and the code decoder is a row of small PMOS over small NMOS under
xcc, with its own vss and vdd rails. g1 and g0 enter on Metal4 pins on the core's left edge and
run to the decoder on the lowest tracks of the bias channel.

The bias block sits below the signal row, with its Metal4 bias tracks in a channel above it
and a TopMetal1 vss spine under the signal row. Fourteen decap tiles of 71.2 um fill the
rest: three in a column at the left of the bias block, three over the bias block's lower
rows (MIM over devices and lower-metal wiring, with their damping resistors just below the
block), and eight in two rows along the bottom. The stage loads' 2 pF MIMs sit within a few
micrometres of their vdd pins, and the nearest bulk tile within about 100 um.

vss is a mesh: the TopMetal1 spine, via stacks up from each block, TopMetal1 strips to the
gain stage and buffer, Metal3 fingers from the bias block, the two channel straps, Metal5
straps along both side edges and the decap tiles' Metal3 lines. vdd enters at the bottom edge
on TopMetal1 and at two TopMetal1 pins on the top edge, above xdec1 and xdec2, where the cold
ends of L_d1 and L_d2 land.

The spirals are meant to sit around the core as follows: L_in to the west beside the upper
left edge (x and vb1), with the rf_in feed and L_pad from the west just below it, and fb
joined to x outside the core; L_d1 to the north above the input stage; L_pk to the north
above the gain stage; L_d2 to the north-east above the buffer; and L_out to the east, level
with rf_out, returning to the vss pin just below it. Three spirals cannot stand in a row on
a 324 um edge, so L_d1 and L_d2 spread beyond the north-west and north-east corners.

Ports
~~~~~

Positions are along the named edge, from the lower left corner of the core.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Position (um)
     - Outside the core
   * - rf_in
     - TopMetal1
     - left
     - 389.20 to 409.20
     - L_pad, then the pad
   * - x
     - Metal5
     - left
     - 415.40 to 423.40
     - L_in, and fb in lna
   * - fb
     - Metal5
     - left
     - 426.15 to 432.15
     - x in lna, loop break in the loop bench
   * - vb1
     - TopMetal1
     - left
     - 453.80 to 473.80
     - L_in
   * - en
     - Metal3
     - left
     - 165.65 to 167.65
     - enable
   * - a
     - Metal3
     - top
     - 149.80 to 155.80
     - L_d1
   * - pk1
     - Metal3
     - top
     - 203.82 to 211.82
     - L_pk
   * - pk2
     - Metal3
     - top
     - 224.59 to 232.59
     - L_pk
   * - b
     - Metal3
     - top
     - 246.23 to 252.23
     - L_d2
   * - rf_out
     - Metal5
     - right
     - 431.00 to 452.20
     - L_out and the mixer
   * - vdd
     - TopMetal1
     - top, bottom
     - 119.10 to 140.30 and 268.93 to 290.13 (top), 6.60 to 289.20 (bottom)
     - supply, and the cold ends of L_d1 and L_d2 at the top
   * - vss
     - Metal5, TopMetal1
     - left, right
     - 0 to 372.80 (left), 0 to 430.40 (right)
     - ground, and the cold end of L_out at the right

The LEF (build/gds/lna_core.lef) gives each pin on its own metal and the rest of every metal
layer as obstruction. Its lef check in `signoff run signoff/lna_core.toml` passes.

Wire resistance
~~~~~~~~~~~~~~~

The extraction holds capacitance only, so tools/layout/lna_core.py computes the series
resistance of each RF and return wire from its drawn rectangles and vias, with the typical
sheet values of the kit's process specification (sections 2.13 and 2.14): 110 mohm per square
for Metal1, 88 for Metal2 to Metal5, 18 for TopMetal1, 9 ohm for each of Via1 to Via4 and
2.2 ohm for each TopVia1.

.. list-table::
   :header-rows: 1

   * - Wire
     - Resistance (ohm)
   * - x, pin to the input stage
     - 0.681
   * - fb
     - 1.006
   * - vb1, pin to xcf1
     - 0.003
   * - a
     - 0.646
   * - pk1, pk2
     - 0.077 each
   * - b
     - 0.103
   * - rf_out
     - 0.030
   * - rf_in, pin to C_in
     - 0.003
   * - vdd, pin to the input stage, gain stage, buffer and bias block
     - 0.543, 0.384, 0.395, 0.264
   * - vss, pin to the input stage, gain stage, buffer and bias block
     - 0.160, 0.384, 0.218, 0.284

The wired_sp and wired_noise benches put each of these in series with its core port
(subcircuit lna_wired, with the worst block's value for vdd and vss) and hold S21, S11 and NF
to the specification's limits at every corner (rows wired_s21, wired_s11 and wired_nf). At
tt they cost 0.83 dB of S21 and 0.10 dB of NF, and at ss_hot 0.13 dB of NF
(`signoff sim signoff/lna.toml sp wired_sp noise wired_noise --samples 0`). The old core's
3.2 ohm vb1 strap, which gave 5.28 dB at ss_hot with 2.5 ohm, is gone: xcf1 now sits at the
pin.

Replica ground offsets
~~~~~~~~~~~~~~~~~~~~~~

The script also solves a resistor network of the drawn vss return paths with the block
currents at tt (the input stage's M1, replica and M2 footer, the gain stage's M3 and replica,
the buffer's M6 footer and replica, and 1.3 mA of the bias block through its Metal3 fingers;
its return through the decap lines is left out). It gives the ground of each device less that
of its replica:

.. list-table::
   :header-rows: 1

   * - Device against replica
     - Offset (mV)
   * - M1 against xm1r
     - -0.097
   * - M3 against xm3r
     - -0.145
   * - M2 sink (at the footers' sources) against xmsr
     - -0.168
   * - M6 against xmsr
     - -0.089

Every replica now lies in its device's row, so the offsets are below 0.2 mV, against the
8 mV that the old floorplan put between the signal row and the bias block's replicas. The
bias_offset bench turns them into current errors (Bias).

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The extraction of `signoff run signoff/lna_core.toml` on the present layout gives 4.34 pF of
wiring capacitance in all (figure lna_core.wiring_fF) and no wire resistance, because the core
is extracted for capacitance only. The table gives the capacitance of the signal-path nodes to
every other net in that extracted netlist, the wiring inside the blocks included, beside the
same figure for the core of commit 9a38cfc.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted (fF)
     - Of it to vss (fF)
     - Core of 9a38cfc (fF)
   * - x
     - 98
     - 75
     - 91
   * - a
     - 89
     - 56
     - 64
   * - b
     - 68
     - 28
     - 59
   * - vb1
     - 107
     - 37
     - 70
   * - pk1
     - 36
     - 28
     - 44
   * - pk2
     - 35
     - 5
     - 43
   * - fb
     - 38
     - 24
     - 33
   * - rf_in
     - 11
     - 5
     - 11
   * - rf_out
     - 9
     - 7
     - 41

The a and b risers climb to the top edge past the gain stage, which raises a by 25 fF and b by
9 fF. Together with the new input network (Input as bonded), the least S21 at ss_hot from 15.70 to 14.75 dB
(the core's own row in `signoff run signoff/lna_core.toml`), against the 10 dB limit. vb1 is
larger because xcf1's plate is now part of the pin's wire.

Matching
~~~~~~~~

M1's four instances and the two halves of its replica xm1r lie in one row at the same 5 um
fingers and pitch, with a two-finger dummy at each end. M1's gate is joined by a poly bar with
a Metal1 and a Metal2 bar at both ends of every finger, and x enters both Metal2 bars through
a Metal3 column at the left end of the row.

The 88 PMOS mirror units of the bias block (xmp1 to xmp6, 5/0.5 um each) are single fingers
in one row, placed symmetrically about its centre with a dummy at each end. Each device's
units are spread evenly over each half. xmp3 and xmp5 have an odd number of units (25 and 11),
and their odd units take the two centre places. The reference pair xmn1 and xmn2 is placed
side by side in the same orientation.

M1's gate resistance, seen from x, is a hand estimate from the drawn geometry and the kit's
sheet values:

.. list-table::
   :header-rows: 1

   * - Part
     - Resistance (ohm)
   * - poly fingers, contacted at both ends
     - 0.30
   * - poly leads from the fingers to the bars
     - 0.15
   * - contacts (152)
     - 0.10
   * - Metal2 bars, fed from the left end
     - 0.62
   * - vias and Metal3 column
     - 0.1
   * - total
     - 1.3

With the worst sheet values of the process specification the total is 1.5 ohm, small against
the 50-ohm source. The extraction holds no resistance, so this resistance is in no simulation.
The row M1, gate resistance of the noise tables is the kit model's own gate resistance term.

Guard ring and substrate
~~~~~~~~~~~~~~~~~~~~~~~~

The input stage is enclosed by a p+ guard ring 1 um wide, contacted on Metal1 and Metal2 along
its length and joined to the stage's Metal3 vss bus, and a p tap runs beside the follower
column. The gain stage has the same ring. The buffer has p taps above and below its transistor
stack, and one up the right side of M6's footer on its outer source strip, so that the left
ends of the footer's 25 um fingers and of M6 lie within 20 um of a tie (LU.b). Each row of the
bias block has its own tap strip (p to vss in the NMOS rows, n to vdd in the PMOS rows); the
replica row, whose 20 um finger of xi2n reaches 21.2 um over its strip, has a second p strip
over its devices. Each decap tile has its own p tap under its plate. Each segment cap's top
plate stack keeps its Metal5 pad 0.24 um from the cap's bottom plate (M5.e).

Checks
~~~~~~

`signoff run signoff/lna_core.toml` checks the drawn core:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation in the kit's deck (density rules are not run on this cell, antenna rules
       are not run)
   * - Mx.e and LU.b
     - no violation in tools/layout_rules.py, which `make layout` runs after it builds the core
       and which fails the build on any (see below)
   * - LVS
     - 142 devices and 12 ports match the schematic
   * - extraction
     - capacitance only, 4.34 pF of wiring
   * - lef
     - 12 pins, each on its own net's metal, and every other metal under obstruction
   * - rebuilt
     - benches/wires.inc equals the one just built
   * - s21
     - 13.31 dB least over 6.0 to 8.5 GHz (ss_hot), limit at least 10 dB, on the extracted core
       at the five corners, without mismatch
   * - core_area
     - 1.61e5 um2, limit at most 2.0e5 um2
   * - planted fault
     - xcin_plate_via_missing caught by LVS

The planted fault, tests/faults/xcin_plate_via_missing.patch, leaves out the via stack between
the Metal3 wire of x and the Metal5 bottom plate of C_in, which also carries the x pin. The
input stage's gate is then cut off from C_in and from the pin. The faults check applies it to a copy of the project, rebuilds the core and
finds it in LVS, where port x lacks one cap_cmim bottom plate.

Two rules pass the kit's deck where their text forbids the layout. The deck measures Mx.e (0.24
um beside a line wider than 0.39 um over a run of more than 1 um; 0.22 and 0.3 um on Metal1)
as the space from the metal to its own wide parts, in which a wide part's own copy in the metal
shields it: a narrow line too close to a wide one is found, two wide lines too close are not.
It passes LU.b for an n+ active of which any part lies within 20 um of a p tie, where the rule
asks it of each part. tools/layout_rules.py checks both as written: Mx.e on Metal1 to Metal5
for any pair of edges with such a run where one edge lies on a wide part, and LU.b as the n+
active outside the nwells less each tie grown by a 64-sided polygon inside a 20 um circle. Its
tests in tests/test_layout_rules.py draw small cells with known answers.

Joined netlist
~~~~~~~~~~~~~~

signoff/lna.toml simulates lna_core from build/joined/lna_core.spice, which `make joined`
writes from Magic's netlist with tools/join_fingers.py. Fingers with the same model, the same
four nets (drain and source in either order, with their junction areas exchanged to match)
and the same w, l, ad, as, pd and ps become one instance with m equal to their count.
Capacitors, resistors and MIMs pass unchanged. signoff holds the file to the schematic and to
Magic's capacitance before a bench reads it, and lna_core.toml keeps Magic's own netlist.
The 498 fingers of the present core become 114 instances. The comparison of every row on both
netlists is in doc/design_notes.rst (Joined fingers).

Model
-----

model/ holds a Python model of the amplifier over frequency. It takes its parameters at each
corner from the netlist that signoff hands to the command bench model (the extraction of
lna_core), so its figures are those of the drawn core, reduced to a few stages.

Parameters
~~~~~~~~~~

model/decks.py writes two decks around the core with every port held at ac ground through a
large capacitor. The five inductors are replaced by their loss resistance in series with
1 H, and fb is fed from x through 1 H, so the operating point is that of the amplifier and the
feeds are open at every frequency swept. An ac source on one port at a time gives a column of
the core's port admittance matrix Y (ports rf_in, x, fb, vb1, a, pk1, pk2, b, rf_out and vdd,
referred to die vss), over 1.5 to 12.5 GHz and over 100 kHz to 2.5 GHz. The noise deck gives
the short-circuit noise current of each port from .noise through a current-controlled source,
with x and fb summed, and the cross spectra of five port pairs from the noise of their sum
and of one current added in quadrature through an inductor. The pair of x and fb with rf_in
carries the noise of C_in's series resistance, which leaves the shorted capacitor at both ends
with opposite signs. Without it the model read the noise figure 0.3 dB high at 8.5 GHz once
L_pad raised the impedance at the core's rf_in (tt, schematic).

The gain code is a parameter of the model. A row that sets g1 and g0 (model_code00 sets both
to 0) reaches the command as SIGNOFF_G1 and SIGNOFF_G0, and the decks tie the core's g1 and g0
to vdd or vss, so the admittances and noise currents are those of that code. With neither set
the code is 11. At code 00 the model agrees with the transistors on S21 at 7.25 GHz within
0.47 to 0.63 dB over the corners (clean-clone CI at commit f56c803).

A third deck holds the fixture's ESD pair alone, its lines taken from benches/fixture.sp, with
the pad at 0 V and the rails at the corner's vdd and temperature as in the amplifier. An ac
source on the pad and then on vdd gives the pair's admittance matrix (pad and die vdd, referred
to die vss) over the same two sweeps, and the model fits and interpolates it as it does the
core's entries. At tt the pair is 55 fF at the pad, 22 fF of it to vdd, with little loss.

Each kept entry of Y is fitted over 1.5 to 12.5 GHz as a cubic in s = j f / 7.25 GHz. Below
1.5 GHz the model interpolates the low sweep in log frequency. The model keeps these entries:

.. list-table::
   :header-rows: 1

   * - Stage
     - Entries of Y
   * - input coupling
     - rf_in with x (C_in), and rf_in's own
   * - input stage
     - x, fb, vb1 and a with themselves; a from x (g_m1 through M1C); fb from a (the follower
       through R_F and C_F); x with fb; x from a
   * - gain stage
     - pk1 from a (g_m3 through C_c); a from pk1 (C_gd3); pk1, pk2; b from pk2 and pk2 from b
       (the cascode M4)
   * - buffer
     - b, rf_out; rf_out from b (M5 through C_out); b from rf_out
   * - sink gate line
     - fb from b and from rf_out (M6 and the follower's sink xm2s share vbs)
   * - supply
     - vdd with itself and with every port

Every other coupling between ports is dropped, and its share stays in the self terms.

Equations
~~~~~~~~~

The stages are joined as y-parameter two-ports on the nodes they share, with the inductors,
the bond wire, the paddle, the pad and the two 50-ohm ports as branches (model/network.py).
Die vdd, the pad and the board ground are nodes of their own. L_pad is read from lna_open in
circuits/lna.sp with the loss of the other inductors, and joins the pad to the core's rf_in.
The ESD pair is stamped as a two-port on the pad and die vdd, so it loads the input in S11,
S21 and the noise figure and couples the die rail to the pad in the supply gain. Its loss adds
thermal noise as that of any passive two-port. The stage currents return through the
bond wire and the paddle, and taking them as ideal grounds moved S21 by 2 dB at 7 GHz (see
doc/design_notes.rst).

In these terms the input stage reads as in Input stage equations. A1 = v_a/v_x, the follower's
gain is a2 = -Y_fb,a / Y_fb,fb, R_F' = Re(1/Y_fb,fb), and the feedback path's input
resistance is Re(Z_F' / (1 - a2 A1)). At tt and 7.25 GHz the bench prints g_m1 = 57.3 mS,
A1 of magnitude 6.5, a2 of magnitude 0.54, R_F' = 212 ohm and 64 ohm for that resistance, which is in parallel
with the gate and L_in.

The noise factor is 1 plus each port's noise current, each cross spectrum and each inductor's
loss noise, carried to the mixer port by the network's transimpedances and divided by the
output noise of the 50-ohm source at 290 K. At tt and 7.25 GHz the largest terms are node a
(0.85, M1's channel noise with M1C, R_L1 and the gain stage's input), x with fb (0.35), the
correlation between those two (-0.30) and L_in's loss (0.17), for F - 1 = 1.28.

Agreement
~~~~~~~~~

The bench runs the same netlist on transistors in the fixture (sp, noise and supply decks as
in benches/) and prints the differences. These decks take subcircuit lna from circuits/lna.sp
and the whole fixture from benches/fixture.sp, so they hold the amplifier exactly as the
benches do. From `signoff sim signoff/lna.toml model --samples 0 --out build/pulse-trains`
(inside `make pulse-trains`), extracted layout before L_pad and the ESD pair:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 error at 7.25 GHz (dB)
     - S21 error over the band (dB)
     - S11 error over the band (dB)
     - NF error over the band (dB)
     - Supply gain error (dB)
   * - tt
     - 0.18
     - 0.19
     - 0.64
     - 0.21
     - 0.15
   * - ss_cold
     - 0.13
     - 0.14
     - 0.76
     - 0.24
     - 0.14
   * - ss_hot
     - 0.05
     - 0.06
     - 0.87
     - 0.26
     - 0.12
   * - ff_cold
     - 0.26
     - 0.29
     - 1.17
     - 0.17
     - 0.17
   * - ff_hot
     - 0.14
     - 0.16
     - 0.90
     - 0.18
     - 0.15

model_s21 (1.0 dB) is met at every corner, and so are the stretch aims of 0.3 dB on S21 over
the band and on NF. The S11 error is largest where S11 is deep, near -16 dB at mid-band,
where a small error in the input admittance moves the dB figure most. At the band's upper edge,
where S11 is worst, the model reads 0.22 to 0.48 dB lower (better) than the transistors, so
its S11 row carries that much less margin than it shows. The model's own rows
(model_s21_min, model_s11 and model_nf) hold the specification's limits on its figures.

With L_pad, the ESD pair, L_in of 1.2 nH, the compact floorplan and M3 at 2.2 mA, the model
bench of the clean-clone CI run at commit 7ab0e1d (joined extracted netlist) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 error at 7.25 GHz (dB)
     - S21 error over the band (dB)
     - S11 error over the band (dB)
     - NF error over the band (dB)
     - Supply gain error (dB)
   * - tt
     - 0.042
     - 0.068
     - 0.62
     - 0.015
     - 0.15
   * - ss_cold
     - 0.024
     - 0.037
     - 0.55
     - 0.01
     - 0.14
   * - ss_hot
     - 0.004
     - 0.014
     - 0.38
     - 0.016
     - 0.13
   * - ff_cold
     - 0.079
     - 0.118
     - 0.56
     - 0.012
     - 0.17
   * - ff_hot
     - 0.057
     - 0.095
     - 0.65
     - 0.018
     - 0.15

The model's self-admittances carry about 0.1 to 2% of rounding, because its deck drives each
port through 1 F, so its S11 and S21 move by up to 0.13 dB between two netlists of the same
circuit (doc/design_notes.rst, Joined fingers). The S11 errors above are 0.4 to 0.7 dB, where
the same bench read 0.7 to 4.0 dB on Magic's netlist at commit a1c2533.

The S11 error over the band is again largest where S11 is deep. At the band's worst point,
which the rows judge, the model's S11 lies within 0.10 dB of the transistors' at every corner
(-11.22 against -11.25 dB at ss_cold). The planted fault l_in_decimal_slip (L_in written as
12 nH for 1.2 nH) fails model_s11 at every corner: the faults check of the same CI run reads
-5.47 to -5.06 dB on the extracted core.
