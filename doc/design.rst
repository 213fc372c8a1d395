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

For the noise factor, M1's drain noise current i_n1 (4 k T gamma gm1) flows into Z_a with the
signal. Solving the node equation at x with the feedback gives an equivalent source voltage
of (i_n1/gm1)(1 + R_S/R_F'), so

.. math::

   F_{M1} = \frac{\gamma \left(1 + R_S/R_F'\right)^2}{g_{m1} R_S}

The feedback resistor's noise voltage enters in series with R_F' and is divided down by
R_S/R_F', and the follower's noise adds in the same way through 1/gm2:

.. math::

   F_{R_F} = \frac{R_F R_S}{R_F'^2}, \qquad
   F_{M2} \approx \frac{\gamma_2 R_S}{g_{m2} R_F'^2}

The terms of R_L1, M1C and the stages behind are divided by the stage gain. With the sizes
below (gm1 about 65 mS, gamma 0.84 from the sizing tables, R_F' about 300 ohm), F_M1 is
about 0.35, F_RF 0.11 and F_M2 0.04 by hand. The simulated noise figure at tt is 3.92 dB
(F = 2.47), so the rest of the amplifier adds about 1.0 to F. In a .noise run at tt with the
first cut of the bias block and M1 at 320 um, the largest contributors were, in order, M1,
M1C, R_F, R_L1, the loss of L_in and M3.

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
     - 380 / 0.13
     - 5.7 mA
     - 15 uA/um, gm/ID 11.5, f_T 20 GHz, gamma 0.84
   * - M1C
     - 200 / 0.13
     - 5.7 mA
     - 28.5 uA/um, gm/ID 9.4
   * - M2
     - 50 / 0.13
     - 1.0 mA
     - 20 uA/um, gm/ID 10.5
   * - M2 sink
     - 100 / 0.25
     - 1.0 mA
     - 10 uA/um, gm/ID 12.1, V_DSsat 0.16 V
   * - M3, M4
     - 160 / 0.13
     - 3.0 mA
     - 18.8 uA/um, gm/ID 10.7
   * - M5
     - 150 / 0.13
     - 2.0 mA
     - 13.3 uA/um, gm/ID 11.9
   * - M6
     - 200 / 0.25
     - 2.0 mA
     - 10 uA/um, gm/ID 12.1

The resistors are R_F 203 ohm, R_L1 148 ohm and R_L2 140 ohm. The inductors are L_in 1.0 nH,
L_d1 1.2 nH, L_pk 0.5 nH, L_d2 1.8 nH and L_out 1.2 nH, each with Q = 10 at 7.25 GHz.

Every fingered device uses 5 um fingers, as do the replicas in the bias block. M1's current
is set by a 20 um replica, so its ratio is 19. M1 is wider than the plan's 320 um, which
costs 0.7 mA and buys about 0.15 dB of noise figure and 0.5 dB of gain.

Bias
----

The reference is a beta multiplier of 50 uA per branch. Its two NMOS have equal W/L but
different lengths (0.18 and 2 um), so their threshold difference sets most of the 0.15 V
across the 3 kohm rppd (node vres). This holds the reference within -7% to +10% over the
corners, where a constant-gm pair spread from -27% to +43%. A weak pull-up starts the
multiplier while en is high and is turned off by the multiplier's own current.

PMOS mirror units of 12.5 uA, each with a series PMOS switch, feed three replicas:

* vb1 from a 20 um replica of M1 with a replica of its cascode. A small loop trims the
  driving diode until the replica carries its share at M1's drain voltage, because M1's
  drain follows vdd and a plain diode replica ran M1 22% high at ff, 1.32 V.
* vb3 from a 10 um diode replica of M3.
* vbs from a 5 um replica of the follower sinks with its own footer and a level shift, so its
  drain sits near the sinks' 0.35 V.

Each output reaches its node through a 4.2 kohm rppd and a cap_cmim to vss (6 pF on vb1,
4.1 pF on vb3, 2 pF on vbs). A wake boost shorts the three resistors for about 85 ns after en
rises at ss_cold (58 ns at ff_cold), set by an 82 kohm and 1 pF delay.

The cascode gates of M1C and M4 take enh through a 217 ohm and 2 pF (1 pF for M4) filter.
Without it the noise of the enable inverters reached the output through M1C, and the noise
figure was 7.5 to 10.8 dB.

Supply decoupling
-----------------

The decap cell holds 4 pF of undamped MIM for RF and fourteen 7.4 pF MIM units, each with
41 ohm of rppd in series, about 2.9 ohm and 103 pF in all. With the 1.1 nH of bond wire and
paddle this resonates near 470 MHz with a Q of about 1.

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

At ss_cold (1.08 V, -20 C) the enabled operating point has M1's drain d1 at 0.37 V, the
follower's source f at 0.37 V, M3's drain at 0.41 V and M5's source at 0.41 V. These are
at least 0.15 V above the V_DSsat of the devices below them (0.16 to 0.2 V from the
sizing tables), with the footers' drop of under 50 mV taken off. The bias
block's tightest device is its cascode replica of M1C, with 74 mV of V_DS above V_DSsat.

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
     - 2.0 mA
   * - bias
     - 1.1 mA
   * - total
     - 13.3 mA, 16.0 mW at 1.2 V

The buffer runs at 2 mA rather than the plan's 3 mA so that the power over mismatch (mean plus
three sigma) stays below 18 mW.
