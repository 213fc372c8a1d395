Design review
=============

The architecture was reviewed before any circuit was designed, by reading and hand
calculation. Each finding below has a failing case, a fix as built and the run that covers
it. A second reading of the plan added case R1, which concerns the wake measurement. Cases R2
to R8 come from simulations of the first landed circuit, with probe copies of its benches.
Runs named as `BENCH at CORNER` are `signoff sim signoff/lna.toml BENCH --corner CORNER` on
the schematic. Cases R9 to R14 come from simulations of the drawn core of commit fd93b53 under
the conditions of the bonded part, and case P4 from a reading of the plan for it; their fixes
are covered by runs on the present extracted core unless the row names the schematic. Case D2
comes from a reading of the plan for the simulation cost, and its figures from runs on the
joined netlist. Cases P1, P2, P3 and P5 come from a reading of the plan for the gain control,
and G1 to G3 from the runs that built it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR1
     - ff_hot, en low: the follower sinks hold about 0.9 V with their gates at vss, and
       M1 alone leaks 1 to 2 uA, so the total is 4 to 10 uA against 2 uA.
     - high
     - Two off devices in series in every path from vdd to vss. M1 has the cascode M1C,
       whose gate is pulled to vss. Each follower sink has an NMOS footer switch, and each
       PMOS mirror output in the bias block has a series PMOS switch. The leakage budget
       is kept path by path in the design document.
     - pd bench at every corner at 85 C and 1.08, 1.2 and 1.32 V (row pd_current), and
       the I_off table of tools/gmid.py (build/gmid/ioff.csv).
   * - DR2
     - ss_hot: M1's noise term is 0.68 to 0.85 at gm1 = 35 mS, so NF reaches 5.1 to 5.4 dB.
     - high
     - M1 is 320 um at L = 0.13 um and near 5 mA (gm/ID about 11). R_L1 and R_F were
       raised above the plan (about 150 and 200 ohm), which lifts A1 and shrinks the
       terms of M1, R_F and the second stage. gamma is read from .noise of the kit device.
     - noise bench at every corner (rows nf and nf_stretch), with the source and
       mixer-input resistors noiseless, and the gamma column of the sizing tables.
   * - DR3
     - ss_cold, en rising: vb1 must deliver several picocoulombs from a branch of about
       0.1 mA, so the wake-up took 180 to 290 ns.
     - high
     - M1's reference branch carries about 0.3 mA. A wake boost shorts the bias filter
       resistors for a fixed time after en rises.
     - wake bench at every corner (row wake). The bench log gives the time at which vb1,
       vb3 and vbs come within 1% of their operating points.
   * - DR4
     - tt at 1 GHz: measured to board ground, the follower path and the paddle return add
       in phase, and the supply gain reaches -15 to -16 dB.
     - high
     - The output is taken across the mixer-input model, rf_out to the die's vss. The
       bulk decoupling is damped (about 3 ohm of rppd in series with 100 pF of MIM).
     - psr bench at every corner, from 1 MHz to 1 GHz (row supply_gain).
   * - DR5
     - A beta multiplier left at zero current gives bias_ratio = 1.00, 180 degrees of loop
       margin and about 0 mW of power, so every one of those rows passes.
     - medium
     - bias_ratio divides by the reference at an operating point found with a nodeset.
       Where the reference is dead even there, the ratio is taken over its design current
       and reads near 0, so the row fails rather than voiding the run.
       Every post script refuses a log that shows ngspice's transient-op fallback or an
       error, and the AC benches refuse an enabled supply current below half its design
       value. The power bench withholds p_mw when the reference current is below half its
       design value. The loop bench's open input has 1 Gohm to ground.
     - startup bench at every corner (row startup), the planted start-up fault, and
       tests/test_post.py with tests/test_measure_*.py.
   * - DR6
     - tt at 8.5 GHz: the buffer loses 5.0 to 5.6 dB and M3's coupling capacitor costs
       1.5 dB, so S21 was about 11.9 dB.
     - medium
     - M3 is driven from node a. The stage loads are stagger-tuned on their real node
       capacitances, and R_L1 is raised, which gives back the margin.
     - sp bench at every corner (rows s21 and mismatch_s21).
   * - R1
     - The wake record ends 380 ns after en. Judged against its own last value, an output
       still 0.79 dB low at the end passes at about 134 ns, though it is truly within 1 dB
       only at 308 ns.
     - high
     - The settled amplitude comes from the .ac gain at the enabled operating point, in
       the same deck and fixture. settle_time returns the last entry into the 1 dB band
       around it, and refuses a record that is outside the band anywhere in its last 60 ns.
       The project's own row wake_tail holds the last 30 ns of the record within 0.5 dB
       of that amplitude.
     - wake bench (rows wake and wake_tail), and the 308 ns case in
       tests/test_measure_settle.py and tests/test_post.py.
   * - R2
     - tt, tones of -25 dBm: the output fundamental sits 4.5 dB under linear and the IM3
       slope is 1.4:1, so the printed -16.6 dBm was read in compression.
     - medium
     - The iip3 bench runs two levels, -45 and -40 dBm. measure.intercept refuses the figure
       when the fitted IM3 slope lies outside 2.7 to 3.3 or the fundamental's outside 0.9 to
       1.1, and extrapolates the lower level at 1:3. It reads -18.7 dBm on the first circuit
       and -17.5 dBm with the buffer at 2.5 mA (-9.4 dBm at node b). On the extracted core the
       slope between -45 and -40 dBm is 2.58, so the levels are -50 and -45 dBm, which give
       -18.8 dBm. The stretch row stays unmet.
     - iip3 at tt (rows iip3, figure iip3_node_b_dbm), and tests/test_measure_intercept.py
       with a known cubic in both orders of the levels and a compressing case.
   * - R3
     - Wire-load estimates doubled, ss_cold at 8.5 GHz: S11 -7.76 dB.
     - high
     - On the extracted core (x carries 92 fF against the 25 fF estimate) S11 first reached
       -7.64 dB and NF 5.21 dB at ss_hot. The stage-1 load R_L1 went from 154 to 310 ohm and
       R_F from 212 to 340 ohm, which raises the loop gain and holds R_in, and L_in went from
       1.0 to 0.83 nH. S11 was then -8.99 dB or lower at every corner on the core of commit
       50dadb6 and -8.87 dB on that of 9a38cfc, against the aim of -10 dB. The input network
       was re-centred for the pad's ESD pair afterwards (R9).
     - sp at every corner on the extracted core (row s11); the trade of L_in against noise is
       in doc/design_notes.rst, and the aim is listed in signoff/pending.
   * - R4
     - ff_hot at 6 GHz: NF 4.70 dB, and the hand budget held a third of the simulated F - 1.
     - high
     - The contributor table of doc/design.rst comes from the noise_terms bench, beside the
       equation of each term. With the higher loop gain of R3, NF is 4.68 dB or lower on the
       extracted core at every corner, against the aim of 4.4 dB. The feedback raises M1's
       channel term to about 1.6 times the open-loop value at equal gm; it buys the match,
       not a cancellation.
     - noise at every corner on the extracted core (rows nf and nf_stretch), noise_terms at
       every corner on the schematic blocks.
   * - R5
     - tt: die vdd peaks +2.7 dB over the board ripple at 355 MHz, with 3 ohm of damping in
       series with 103 pF.
     - medium
     - Each bulk decap unit has 200 ohm in series (14 ohm in all, about 4 Z0), and the peak
       is +0.19 to +0.33 dB over the corners on the schematic, +0.38 to +0.71 dB on the
       extracted core. 0 dB is out of reach: behind an inductive
       bond wire any capacitive or series-RC shunt lifts the die rail above the source below
       sqrt(2) f0, by about 10 log(1 + Z0^2/R^2). The mixer's port is referred to die vss.
     - psr at every corner (rows supply_gain and die_vdd_peak, the latter out of reach with
       three recorded attempts).
   * - R6
     - ff_hot: the M1C replica in the bias block has 26 mV of V_DS over V_DSsat, xmsr 70 mV,
       xmp3 79 mV; ss_hot: xmn2 79 mV.
     - medium
     - M1C runs at 57 uA/um and its replica xm1c at the same density, so the replica's
       source sits at d1 with more V_GS to spare. The mirror units are 5/0.5 um (gm/ID about
       9.5), xmx is 100 um so that xmp3 and xm1c share what is left, and the level shift of
       the sink replica drops 71 mV (0.71 kohm at 0.1 mA). Every saturated device has
       102.7 mV or more at every corner.
     - bias at every corner (row bias_headroom, 100 mV or more), table in doc/design.rst.
   * - R7
     - 60 samples, seed 7: power 17.53 mW at mean plus three sigma (sigma 3.8%), S21 sigma
       0.6 dB, and the buffer had been cut to 2 mA to pass.
     - medium
     - The reference pair has twice its area, and M1, M3 and their replicas are split into
       instances that draw their lengths apart (the kit draws a 2 nm length error for each
       instance, 1.5% of L at 0.13 um). Sigma(P) is 0.40 mW (2.5%) and sigma(S21) 0.47 dB,
       over the aims of 1.5% and 0.3 dB. The buffer is back at 2.5 mA, and power is
       17.80 mW at mean plus three sigma.
     - power at tt over 60 samples (seed 7) and the locked mismatch rows over 20; listed in
       signoff/pending as mismatch_aim.
   * - R8
     - en low for 30 ns, then high: the wake boost's timer is still charged, so the boost is
       skipped while the bias nodes have been pulled to vss. The output needs 193 ns at tt,
       and at ss_cold it is still outside the 1 dB band 240 ns after the edge.
     - high
     - An NMOS on enb empties the timer's capacitor within a few nanoseconds once en falls.
       Two records hold the 200 ns at every corner: a 30 ns power-down, and an edge that
       falls 40 ns into a wake-up and rises 20 ns later. Both take about 72 ns at tt. A
       power-down of a few nanoseconds still shortens or skips the boost. No bench records
       it.
     - rewake_short and rewake_edge at every corner (rows of the same names), and the records in
       tests/test_post.py.
   * - R9
     - ss_cold, the kit's 2 kV ESD pair (diodevdd_2kv, diodevss_2kv, about 53 fF) at rf_in
       beside the 50 fF pad: S11 -7.58 dB at 8.5 GHz on the core of commit fd93b53.
     - high
     - The fixture carries the pair on the die rails. A 0.7 nH L_pad between the pad and C_in
       forms a low-pass section with the pad, and L_in is raised from 0.83 to 1.2 nH, which
       also lowers its noise term (doc/design.rst, Input as bonded). On the present core S11
       is -10.82 dB at ss_cold, and -10.15 dB with 50 fF more at the pad; NF is 4.54 dB at
       ss_hot.
     - sp and noise at every corner (rows s11, nf and s11_pad with pad_extra = 50f).
   * - R10
     - ss_hot, 2.5 ohm in series at vb1 (the drawn strap from the bias block's xcf1 was about
       3.2 ohm): NF 5.28 dB at 6.0 GHz and 0.55 dB less S21. The capacitance-only extraction
       shows none of it.
     - high
     - xcf1, L_in's RF ground, sits in lna_core at the vb1 pin (0.003 ohm). The layout script
       computes every RF and return wire's resistance from its drawn geometry, and lna_wired
       puts them at the core's ports: NF 4.67 dB at ss_hot and 16.13 dB of S21 at tt.
     - wired_sp and wired_noise at every corner (rows wired_s21, wired_s11 and wired_nf), the
       resistance table in doc/design.rst (Layout, Wire resistance), and the rebuilt check on
       benches/wires.inc.
   * - R11
     - ss_hot, 8 mV between the signal row's vss and the bias block's: M3 -8.3% and the sinks
       -7.7%, because their replicas sat in the bias block.
     - high
     - M3's replica moves beside M3 in the gain stage and the sink replica beside M6 in the
       buffer, each at its device's finger width and orientation, as M1's was; vss is a mesh
       on the upper metals. The offsets between each device and its replica are -0.09 to
       -0.17 mV, and the currents move by 0.07 to 0.20%.
     - bias_offset at every corner (row replica_offset, at most 1%), with the offsets that
       tools/layout/lna_core.py writes into benches/wires.inc.
   * - R12
     - ss_cold, rf_out's 300 um Metal5 run as 4.4 ohm and 0.25 nH: S21 0.5 dB lower. All
       decoupling sat 250 to 340 um from the stage loads, and a quarter of the 0.304 mm2 core
       was empty.
     - medium
     - A compact floorplan of 0.161 mm2: rf_out leaves the buffer's edge after 4.6 um
       (0.03 ohm), 2 pF MIMs sit at the two load taps under their vdd pins, and the bulk
       tiles surround and overlap the bias block. Each inductor port faces its spiral.
     - `signoff run signoff/lna_core.toml` (rows s21 and core_area, DRC, LVS, lef), and
       wired_sp.
   * - R13
     - None seen: the vb1 sense loop's phase margin was in no bench.
     - medium
     - The sense_loop bench breaks the loop by Tian's method at the gate of xm1r. Its margin
       is 60.7 degrees at ff_cold, the least of the five corners, and 64.4 degrees or more at
       the seven crossings, with no change to the loop.
     - sense_loop at every corner (row sense_margin, 45 degrees or more), on the schematic
       blocks.
   * - R14
     - Every row of lna printed "met on the schematic", though the decks held the extracted
       core, because the fixture's kit cell sg13g2_buf_1 had no layout listed.
     - low
     - signoff/lna.toml lists sg13g2_buf_1 with the kit's GDS and SPICE, so signoff extracts it
       and the rows of lna_core's benches print "met". The bias block's own rows stay on the
       schematic and say so in their about.
     - every row of `signoff run signoff/lna.toml`.
   * - P4
     - R11 again: the extraction joins vss into one node, so a resistor at the vss port
       moves a replica and its device together and shows no error.
     - high
     - The layout script solves the drawn vss return paths with the block currents at tt for
       the offset between each replica and its device, and the bias_offset bench applies them
       to the bias block at every corner.
     - bias_offset (row replica_offset) and the offset table in doc/design.rst (Layout,
       Replica ground offsets).
   * - D2
     - tt, 20 samples: the kit draws each instance's length and width offsets once, whatever
       its m, so a netlist with identical fingers joined takes far fewer length draws than
       Magic's, which has one device a finger. On the joined netlist of commit 9fba0c3
       sigma(P)/P was 2.70% against 1.73%, and mismatch_power 18.16 mW (mean 16.79 mW)
       against 18 mW.
     - high
     - The joined netlist is adopted after every row at the five corners agreed with Magic's
       within tolerances written before the runs (doc/design_notes.rst, Joined fingers). One
       length draw an instance is taken as the kit's intent. tools/mismatch_terms.py found the
       current setters that carry the spread (doc/design.rst, Power over mismatch). M3 runs at
       2.2 mA (11 vb3 mirror units in place of 15), which lowers the power at tt to 15.93 mW
       and mismatch_power to 17.11 mW.
     - power bench at tt with 20 samples on the joined netlist (row mismatch_power), in every
       `signoff run signoff/lna.toml`.
   * - P1
     - ss_hot, 6 GHz, steering after M3: the terms after the steering point (R_L2, the buffer
       and M4, about 0.13 of F) grow by 4, 16 and 64, so codes 10, 01 and 00 reach about 5.2,
       6.9 and 10.5 dB against first limits of 5.0, 7.0 and 10.0 dB.
     - medium
     - The rows are 5.5, 7.5 and 11.0 dB, with the budget of each code in doc/design.rst (Gain
       control, Budgets at the low codes). The extracted core reads 5.84, 8.96 and 12.77 dB at
       ss_hot, so the three rows stand in signoff/pending after three recorded attempts.
     - noise at every corner at codes 10, 01 and 00 (rows nf_code10, nf_code01, nf_code00).
   * - P2
     - tt: node b's intercept (about -10 dBm) is set ahead of the steering, so code 00 reaches
       about -10.4 dBm at best, against a first row of -10 dBm and an aim of -5 dBm.
     - medium
     - The row is -12 dBm with -10 dBm as a stretch row. Node b's intercept at code 11 is
       -8.4 dBm at tt on the extracted core, and code 00 gives -11.0 dBm.
     - iip3 at tt at code 00 (rows iip3_code00, iip3_code00_aim).
   * - P3
     - One combined record of code changes, power-down and wake is about 485 ns, 780 to 1410 s
       a corner, and does not start from a full power-down.
     - medium
     - A 125 ns code_change record from the enabled operating point (11 to 00, then 00 to 10),
       and the wake deck at code 00 at ss_cold and ff_cold only.
     - code_change at every corner (row code_change) and wake at code 00 (row wake_code00);
       CI time in doc/design_notes.rst.
   * - P5
     - ff_hot, en low: a steering pair whose dump device keeps its gate high leaves M3 as the
       only off device in its path, 160 um at 12 to 25 nA/um, 1.9 to 4.0 uA.
     - high
     - Every gate line is a NOR of enb and its decoded code, so in power-down every segment
       and twin is off in series with M3, whatever g1 and g0 hold.
     - pd at 85 C at every supply corner and every code (row pd_codes).
   * - G1
     - tt, segments in the ratio 1 : 1 : 2 : 4: steps of 5.1, 4.9 and 4.5 dB, and S11 from
       -18 dB at code 11 to -12 dB at code 00 on the schematic, because the segments that are
       on return b's swing to node a.
     - high
     - Segment widths fitted on the extracted core (8.7, 16, 40.5 and 94.8 um).
     - steps at every corner (rows gain_step, gain_step_band) and with 20 samples at tt.
   * - G2
     - Every corner on the extracted core: the group delay at 7.25 GHz at code 11 is 21 to 35
       ps shorter than at the lower codes, against 10 ps.
     - medium
     - None built. Longer cascodes, quieter gate lines, twins sized for a constant pk2
       admittance and separate load and twin supplies move it by 4 ps or less; a gain step
       after node b is the remedy left. The row stands in signoff/pending.
     - steps at every corner (row delay_change).
   * - G3
     - R_L2 at 250 ohm for the noise of the low codes doubles the return of b's swing: 58 ps
       of group delay between codes and a first step of 4.1 dB on the extracted core.
     - medium
     - R_L2 stays at 140 ohm.
     - signoff/attempts/delay_change_1.txt and nf_codes_3.txt.
