Design review
=============

The architecture was reviewed before any circuit was designed, by reading and hand
calculation. Each finding below has a failing case, a fix as built and the run that covers
it. A second reading of the plan added case R1, which concerns the wake measurement.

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
