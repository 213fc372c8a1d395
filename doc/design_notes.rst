Design notes
============

Each entry is a failure met while designing, with its cause and its fix. The runs named are
`signoff sim signoff/lna.toml BENCH --corner CORNER` on the schematic.

Enable noise through the cascode
--------------------------------

The first cut had the cascode gates of M1C and M4 on enh directly. The noise bench at tt gave
7.5 to 10.8 dB. .noise showed the PMOS of the enable driver as the largest contributor,
because at 7 GHz the capacitance on M1's drain makes M1C a poor cascode, so noise on its
gate reaches node a. The cascode gates now take enh through a 217 ohm and 2 pF filter. The
noise figure fell to about 4 dB.

Gain sloping across the band
----------------------------

With L_d1 at 1.2 nH and L_d2 at 1.0 nH, S21 rose from 9.5 dB at 6 GHz to 16.6 dB at
8.5 GHz. Both load resonances sat too high. The loads were
retuned (L_d1 1.2 nH, L_d2 1.8 nH) together with L_in, R_F and R_L1. The real part of the
input impedance follows A1, which falls across the band, so a flatter stage-1 response also
flattened the match. At tt S21 now spans 14.5 to 17.7 dB.

Match against noise at ss
-------------------------

With the bias block in place, M1 ran at 4.6 mA, S11 reached -6.8 dB at ss_cold and the noise
figure 4.8 dB at ff_hot. M1 was widened from 320 to 380 um at the same replica, so it runs at
5.7 mA, and L_in went from 1.1 to 1.0 nH. S11 is now -9.99 dB or lower and NF 4.71 dB or lower
at every corner.

Power over mismatch
-------------------

With the buffer at 2.5 mA the power bench gave 16.6 mW at tt, but 18.33 mW as mean plus
three sigma over 20 mismatch samples, over the 18 mW limit. The spread (sigma 0.6 mW) comes
from the small replicas and the reference. The buffer was cut to 2 mA (M6 200 um), which gives
17.69 mW and costs 0.5 dB of S21.

Wake-up stuck below the band
----------------------------

At ss_cold the wake bench refused to give a figure: the output was still 1.2 dB low at
390 ns. vb3 was 23 mV below its operating point after the boost released, and recovered
with a time constant of about 260 ns. M3's gate is fed from vb3 through 10 kohm and its
coupling capacitor charges after the boost, so the charge came out of a filter with 39 kohm
in series. The three bias filters now use 4.2 kohm. The wake figure at ss_cold became 123 ns.

Reference spread
----------------

A constant-gm beta multiplier spread from -27% to +43% over the corners, because the rppd
moves one way and the mobility the other. The pair now differs in length (0.18 and 2 um),
so the threshold difference sets most of the resistor voltage, and the spread is -7% to
+10%.

M1 replica at high supply
-------------------------

A diode replica with a cascode ran M1 22% high at ff and 1.32 V, because M1's drain follows
vdd through its cascode and the replica's drain does not. A small loop now trims the driving
diode until the replica, held at M1's drain voltage, carries its mirror current.

Intercept read in compression
-----------------------------

The first iip3 bench used tones of -25 dBm. There the fundamental sat 4.5 dB under its linear
value and the IM3 slope was 1.4:1, so its -16.6 dBm was no intercept. The bench now takes
two levels, -45 and -40 dBm, and measure.intercept refuses a side whose IM3 slope lies
outside 2.7 to 3.3. At tt the intercept is -18.7 dBm with the buffer at 2 mA and -17.5 dBm
at 2.5 mA (`signoff sim signoff/lna.toml iip3 --corner tt`). Node b alone gives -9.4 dBm,
so the follower into 50 ohm costs about 8 dB.

Wake-up after a short power-down
--------------------------------

The wake boost's timer (82 kohm and 1 pF) discharged only through its resistor. After a
30 ns power-down the timer was still charged, so the boost was skipped although the
pull-downs had emptied the bias nodes. The rewake bench gave 193 ns at tt, and at ss_cold
the output was still outside the 1 dB band 240 ns after the edge. An NMOS on enb (xdr) now
empties the timer within a few nanoseconds once en falls. Both rewake records take about
72 ns at tt (one bench that held both records then; they are now the benches rewake_short
and rewake_edge).

Replica headroom
----------------

At ff_hot the bias block's replica of M1C had 26 mV of V_DS over V_DSsat. Its drain sits
xmx's V_GS (in magnitude) under vdd and its source V_GS of the replica under vdd, and the mirror unit
xmp3 takes the rest, so the two devices share a fixed budget. Widening xmx alone moved the
budget from one to the other. Running the replica at twice M1C's density gave 92 mV, but
then its source sat under d1 and M1 ran 7% over its ratio. M1C now runs at 57 uA/um (100 um)
with the replica at the same density, the mirror units are 5/0.5 um (gm/ID about 9.5, which
lowers their V_DSsat and raises pgate), xmx is 100 um, and the sink replica's level shift is
1.7 kohm. Every saturated device has 104 mV or more at the five corners
(`signoff sim signoff/lna.toml bias`). S21 at tt fell 0.5 dB and NF rose 0.02 dB.

Current spread over mismatch
----------------------------

Over 60 samples (seed 7) sigma(P) was 0.44 mW. The kit's mismatch model draws a 2 nm length
error for each instance, 1.5% of L at 0.13 um, on top of the area-scaled threshold. Doubling
the reference pair's area brought sigma to 0.37 mW, and splitting M1, M3 and their replicas
into instances (so that their length draws average as across a drawn array) to 0.35 mW with
the pair at four times its area. The pair at four times its area puts about 6 pF on ngate,
so twice is kept. With the buffer back at 2.5 mA, sigma(P) is 0.40 mW (2.5%) and the power
17.80 mW at mean plus three sigma (`signoff sim signoff/lna.toml power --corner tt
--samples 60 --seed 7`). The replicas of M1, M3 and the sinks carry most of what is left,
and more replica area costs replica current at the same density.

Die supply resonance
--------------------

The bulk decap units had 41 ohm each, about 3 ohm in all against a Z0 of about 3 ohm, and
die vdd peaked 2.7 dB over the board ripple near 355 MHz. Behind the bond wire, the rail
over the ripple is (1 + sRC)/(1 + sRC + s^2 LC) for a series-RC shunt, which exceeds 1 at
every frequency below sqrt(2) f0 whatever R is, by about 10 log(1 + Z0^2/R^2) at f0. Units of
120, 200 and 300 ohm gave +0.62, +0.25 and +0.19 dB at tt. 200 ohm is kept, which leaves
+0.19 to +0.33 dB over the corners and the supply gain at -32.2 dB or lower
(`signoff sim signoff/lna.toml psr`).

Match with the wire loads doubled
---------------------------------

With every wire-load estimate of lna_core doubled, S11 reached -7.7 dB at ss_cold and NF
4.76 dB at ff_hot. The input is capacitive across the band and its real part falls to 28 ohm
at 8.5 GHz. Runs of sp and noise at the five corners, loads doubled:

.. list-table::
   :header-rows: 1

   * - L_in (nH)
     - R_F (um long)
     - worst S11 (dB)
     - worst NF (dB)
   * - 1.0
     - 3.0
     - -7.69
     - 4.76
   * - 0.9
     - 3.0
     - -8.92
     - 4.94
   * - 0.9
     - 3.6
     - -8.00
     - 4.80
   * - 0.85
     - 3.6
     - -8.76
     - 4.94
   * - 0.85
     - 4.0
     - -8.23
     - 4.86
   * - 0.8
     - 3.6
     - -9.76
     - 5.13

A smaller L_in moves the match up the band but lowers its shunt loss resistance (Q times
omega L), which the noise figure pays for. L_in lies outside the core, so it is set against
the extracted netlist.

Crossings
---------

`make crossings` runs the bias, sense_loop, sp, noise, psr, loop, pd and startup benches once
at the crossings of signoff/crossings/lna.toml. Its last run, on the bonded input and the
compact floorplan (the circuits and layout of this document), simulates lna_core on its
extraction and the bias decks on the schematic. Every locked row holds there: S21 14.46 dB or
more and NF 4.54 dB or less (both ff_hot_low), S11 -10.88 dB or less (fs_low) and -10.2 dB or
less with 50 fF more at the pad, supply gain -32.4 dB or less, power-down 0.85 uA or less,
loop margin 115 degrees or more, and start-up 1.000. The sense loop keeps 64.4 degrees or more
(ff_cold_wcs). The project's headroom row misses at four crossings, with the same figures as
on the core of commit 9a38cfc, because the bias block's sizes did not change:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least V_DS - V_DSsat
     - Device
   * - fs_high (fs, 1.32 V, 85 C)
     - 64 mV
     - xm1c, the replica of M1C
   * - fs_low (fs, 1.08 V, -20 C)
     - 70 mV
     - xm1c
   * - ff_hot_low (ff, 1.08 V, 85 C, bcs)
     - 83 mV
     - xmp3, mirror unit of the sense branch
   * - ss_hot_bcs (ss, 1.08 V, 85 C, bcs)
     - 81 mV
     - xm1r, M1's replica

A slow pmos raises the magnitude of V_GS of xmx and pulls the sense branch's cascode drain toward the
replica, so the fs crossings take the headroom of xm1c. Three attempts to close them by sizing
failed (signoff/attempts/crossings_headroom_*.txt): xm1c at 4 to 8 um, xmx at 160 and 250 um
with longer lengths, and wider switches and mirror units. xmp3 and xm1c share xm1c's v_gs less
the switch drop, about 188 mV at ff_hot_low where the two need 200 mV, and the steering
device that splits it follows the PMOS corner while xm1c's need follows the NMOS corner, so
no size fits every crossing (the best left 71 mV). A sense branch referred to the NMOS side is
the next step. These cases stay in signoff/pending. With the vb3 mirror at 11 units (M3 at
2.2 mA) the bias deck at the seven crossings gives the same four figures, 64, 70, 83 and
81 mV (`signoff sim signoff/crossings/lna.toml bias --samples 0` at commit de4569f).

With the gain control in place, `make crossings` at commit 4605733 ran every one of its
benches (bias, sense_loop, sp, noise, psr, loop, pd and startup, the codes included) at the
seven crossings on the joined extracted core. Every locked row was met at every crossing, as
were s11_codes, stability_codes and pd_codes. bias_headroom gave the same four misses (64, 70,
83 and 81 mV), and die_vdd_peak read 0.36 to 0.49 dB. The noise rows of the low codes, open at the corners
too, missed at some crossings: nf_code10 at ss_hot_bcs and ff_hot_low (5.67 and 5.79 dB),
nf_code01 and nf_code00 at ss_hot_bcs, ff_hot_low, sf_high and fs_high (up to 8.53 and
12.39 dB, both at ff_hot_low).

From schematic to extraction
----------------------------

The first extraction of lna_core put far more capacitance on the RF nodes than the wire-load
estimates had: x 92 fF against 25, a 60 against 30, b 64 against 25 and vb1 73 against 10
(pex of `signoff run signoff/lna_core.toml`, capacitance only, blocks' inner wiring included).
Every resonance moved down. On the extracted core S21 peaked near 7 GHz, S11 reached
-7.64 dB and NF 5.21 dB at ss_hot, both at 8.5 GHz, against the specification's -8 dB and
5.0 dB (`signoff sim signoff/lna.toml sp noise --samples 0`).

Retuning the inductors alone did not close both. A smaller L_in moves the match up but its
shunt loss costs noise, and a smaller L_d1 lowers the stage-1 gain and costs more noise.
With L_in at 0.9 nH the best of those runs gave S11 -8.82 dB and NF 5.13 dB at ss_hot. More
loop gain did: R_L1 raises A1, and R_F rises with it to hold R_in = R_F'/(1 + a2 A1), which
shrinks the terms of M1, R_F, R_L1 and the second stage together. Runs on the extracted core
at the five corners, worst figures:

.. list-table::
   :header-rows: 1

   * - R_L1 (um long)
     - R_F (um long)
     - L_in (nH)
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
   * - 3.3
     - 3.0
     - 1.0
     - 12.37
     - -7.64
     - 5.21
   * - 4.5
     - 4.2
     - 0.85
     - 13.99
     - -8.73
     - 4.85
   * - 5.0
     - 4.2
     - 0.85
     - 14.38
     - -8.93
     - 4.81
   * - 6.0
     - 4.6
     - 0.85
     - 14.98
     - -8.77
     - 4.70
   * - 7.0
     - 5.0
     - 0.83
     - 14.77
     - -9.09
     - 4.62
   * - 7.5
     - 5.0
     - 0.85
     - 14.89
     - -8.85
     - 4.55

The resistors are rppd 6 um wide (R_L1) and 4 um wide (R_F). R_L1 of 7.0 um (310 ohm), R_F
of 340 ohm and L_in of 0.83 nH are kept. R_F is drawn 2.5 um wide and 3.0 um long, because
the 5.0 um body brought its top contact within 0.05 um of the a bus in the input stage's
layout. S11 is -9.0 dB and NF 4.68 dB at worst on the extracted core, which meets the
specification but not the aims of -10 dB and 4.4 dB.

The loop bench then refused several of these runs. A notch in the loop gain near 13 GHz, at
-41 dB, turned the phase by about 180 degrees between two points, and the finer sweep that
resolved it made the unwrapped phase pass a whole turn, so that a crossing at -25 degrees
read as -385. measure.loop now takes the phase at each crossing modulo 360 degrees and
refuses a coarse sweep only where abs(T) is within 20 dB of unity, and the bench sweeps
200 points a decade. The margin is 94 degrees or more at the five corners.

The extracted netlist holds each drawn finger as its own transistor, 710 in all against
about 140 instances in the schematic, so the transient benches run about five times slower.
The wake records were shortened to the 200 ns limit plus the 60 ns that settle_time holds,
with a 6 ps step, and the two rewake records became two benches that run side by side.

Intercept and solver tolerance on the extracted core
----------------------------------------------------

With stage 1's gain about doubled, the extracted core already compresses at -40 dBm: between
-45 and -40 dBm the IM3 slope is 2.58, and measure.intercept refused the figure in
`signoff run signoff/lna.toml`. The iip3 bench now takes -50 and -45 dBm, where it gives
-18.8 dBm at rf_out and -9.9 dBm at node b at tt (`signoff sim signoff/lna.toml iip3
--corner tt`).

A wake run with reltol 1e-3 in place of 1e-4 took 460 s in place of about 780 s at tt, but
moved the figures: 84.1 against 78.5 ns at tt, 141.3 against 124.2 ns at ss_cold, and the
tail error to 0.61 dB, over its 0.5 dB limit. The benches keep 1e-4.

Model on the shorted core
-------------------------

The model takes its parameters from the extracted core with every port held at ac ground
(`signoff sim signoff/lna.toml model --corner tt`, which runs on the extraction). The first deck left fb with capacitors
alone, so the operating point found no dc path there, fell back to gmin stepping and gave a
core with no gain: the port admittance matrix came out symmetric. fb now has a 1 H feed to x,
open at every frequency swept, as the amplifier joins the two outside the core.

With die vdd and die vss taken as ideal grounds, the cascade read 21.3 dB of S21 at 7 GHz
against 19.3 dB on transistors. The stage currents return through the bond wire and the
paddle, which set S21 by about 4 dB in the band (the same netlist with the bond wire shorted
gives 15.3 dB at 7 GHz). The model therefore holds die vdd and the board ground as nodes, with
the bond wire, the paddle and each port's coupling to vdd. Kept to the signal chain alone it
was 0.77 dB high at 7 GHz; with the supply couplings the error is under 0.3 dB over the band
at the five corners.

The noise figure from uncorrelated port noise currents read 0.5 to 1.1 dB high at tt. M1's
induced gate noise (at x) and its channel noise (at a) are correlated, with a normalised cross
spectrum of about -0.14 - 0.46j in the band. The noise deck now gives the cross spectra of
four port pairs (x with a, a with pk1, pk2 with b, b with rf_out) from the sum of two port
currents and from one current added in quadrature through an inductor. The model's NF is then
within 0.26 dB of the noise bench's run on the same netlist.

With the supply couplings of five nodes the model's supply gain was 1.1 dB under the psr run
at tt. Coupling every port to vdd brings it within 0.15 dB.

Wake records under gear
-----------------------

On the extracted core a wake record took 860 to 950 s a corner with gear integration, and a
larger step did not help: at 8 ps it took 896 s at tt, because gear's error control held the
steps short. Gear also damps a tone that is sampled 23 times a period, so the last 30 ns of
the record stood 0.245 dB under the .ac amplitude at tt. With trapezoidal integration at the
same 6 ps step the run takes 577 s, the tail error is 0.105 dB at tt and 0.173 dB at ss_cold,
and the wake figure is 76.0 ns at tt and 119.1 ns at ss_cold against 78.5 and 124.2 ns under
gear (`signoff sim` of the wake deck with each method at tt and at ss_cold). The gate biases
settle at the same times under both. The wake and rewake benches now integrate with trap.

Pulse trains
------------

`make pulse-trains` ran once, on the core as drawn at commit 50dadb6 (before the wider
fingers of the next entry), with 10^4 frames a corner and seed 7. Each frame raises en, then
fires a burst of 32 Gaussian pulses (2 GHz wide at 10 dB, -60 to -40 dBm, 50 ns apart) that
starts 100 to 400 ns after the edge, while a seeded digital ripple (a 100 MHz clock with
harmonics to 1 GHz, 20 mV for the fundamental, and one to six supply steps of 10 to 40 mV a
frame) sits on the board side of the bond wire. The model's S21 and supply gain come from the
model bench, and the wake envelope from the wake bench at each corner. Both ran on the
extracted core, and the wake records were still integrated with gear.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake time (ns)
     - Frames with a pulse inside it
     - Worst gain error (dB)
     - Mean gain error (dB)
     - Worst ripple at the mixer port (mV)
   * - tt
     - 74.4
     - 0
     - -0.34
     - -0.191
     - 1.23
   * - ss_cold
     - 114.3
     - 478
     - -2.20
     - -0.222
     - 1.38
   * - ss_hot
     - 110.4
     - 344
     - -1.89
     - -0.235
     - 1.44
   * - ff_cold
     - 52.8
     - 0
     - -0.17
     - -0.163
     - 1.03
   * - ff_hot
     - 53.6
     - 0
     - -0.19
     - -0.172
     - 1.08

The gain error is each pulse's energy gain over the settled S21 at 7.25 GHz. A settled pulse
reads about -0.17 dB, because its 2 GHz of spectrum reaches the band's lower gain away from
the centre. At the slow corners the earliest bursts land inside the wake time, in 3.4 to 4.8%
of the frames, and their first pulses lose up to 2.2 dB. The baseband must therefore hold its
first pulse at least 115 ns after en rises, or accept that loss at ss. The wake time here is
taken against the record's own last 30 ns, so it reads a few ns shorter than the wake row,
which is taken against the .ac amplitude. The ripple at the mixer port stays under 1.5 mV peak
at every corner.

Fewer transistors in the extraction
-----------------------------------

A clean-clone CI run took 38 minutes against the 30-minute aim, 2092 s of it in the sign-off
of lna, where sixteen long transients (wake, rewake_short and rewake_edge at five corners and
iip3 at tt) set the time. ngspice's rusage over the first 40 ns of the wake deck at tt put
the time in the device evaluations: a matrix load time of 60.3 s with the 656 transistors of
the extraction (one a finger), 47.2 s with 532, and 7.8 s with a test netlist that joined
each group of parallel fingers into one device (86 devices, written only for this
comparison), against a factor time of 2 to 5 s.

Fingers were widened where no ratio and no noise term depends on the finger width: the
power-down switches and the footers, the output follower M5 (10 um) and the bias block's
steering device xmx and boost switches. Four tries failed on the way:

* The long reference NMOS xmn2 at 10 and 20 um fingers in place of 5 um raised the reference
  current at tt from 49.4 to 54.1 and 59.6 uA (power 20.9 mW), because the beta multiplier
  runs on the threshold difference of its pair, which moves with the finger width. With
  xrb lengthened to 25.2 um the current came back to 49.3 uA, but xmn2 then had 107 mV of
  headroom at ss_hot in place of 117. xmn2 keeps its 44 fingers of 5 um.
* The sinks M6 and the M2 sink at 10 um fingers against their 5 um replica raised the power at
  tt from 16.64 to 17.59 mW, which with a sigma of about 0.4 mW over mismatch would put the
  mismatch_power row (mean plus three sigma) over 18 mW.
* PMOS fingers of 24 um failed the kit's latch-up rule LU.a (P+ active more than 20 um from an
  n tie, six places in the switch row), so PMOS fingers stop at 12 um.
* M4 at 10 um fingers no longer fitted its floorplan (a MIM spacing error and g3 and vb3 shorted
  to vss in LVS); M4 keeps its 5 um fingers.

For the sinks, the replica xmsr and its footer are now single 10 um fingers at twice the
current (xmp6 of 8 units, 0.1 mA), so that the sinks share their finger width. The 10 um
replica stands 17 mV lower in v_gs at every corner, which took its headroom at ff_hot from
105 to 88 mV; xrls, now 1/2.5 um and 0.71 kohm, drops 71 mV in place of 89, and the least
headroom at ff_hot is 102.7 mV again, on the M1C replica as before (`signoff sim
signoff/lna.toml bias --samples 0`). The power at tt is 16.74 mW.

The extraction now holds 502 transistors. The wake records also begin 5 ns before en rises in
place of 20 ns and step 6.8 ps (20.3 points a period, where measure.settle refuses fewer than
20), and the power bench steps 0.5 ns in place of 0.1 ns, which gives the same 16.696 mW at tt.

`signoff run signoff/lna.toml` with 532 transistors, before the power-step change, took 31
minutes (spec 1758 s, faults 102 s). signoff schedules the runs in the order of the rows, the
locked rows first, so the rewake benches start only after the mismatch samples and the model,
about 430 s in, and the last three rewake_edge runs ran alone for the last seven minutes.

The clean-clone CI run at commit 9a38cfc, with 502 transistors, took 1934 s (32.2 minutes):
1753 s for the spec of lna and 120 s for its faults. A replay of that run's job times (a one-off
script, not kept) on eight workers puts its critical chain on rewake_short at ss_cold (329 to 955 s) and then
rewake_edge at ff_cold (955 to 1765 s); the iip3 run, at trapezoidal integration and a 4 ps
step, gave the same intercept within 0.01 dB at rf_out and ran 213 s alone, but shortens no
chain of the replay and was not kept. The 92 PMOS mirror units on 10 um fingers (456
transistors) took the M1C replica's headroom at ff_hot to 96.6 mV, 99.9 mV with the replica
narrowed to 4.8 um, against the 100 mV row, and were not kept either
(signoff/attempts/ci_time_3.txt). A second clean-clone CI run of the same circuits, at commit
9b9b5a1 with only the documents changed, took 1779 s (29.7 minutes; spec 1619 s, faults
108 s), and a third, at commit d1711d9, 1632 s (27.2 minutes; spec 1469 s, faults 106 s).
The same circuits thus land on either side of 30 minutes, and ci_time stays in
signoff/pending with its three attempts.

Input as bonded
---------------

With the kit's 2 kV ESD pair at the pad, about 53 fF beside the pad's 50 fF, S11 at ss_cold
rose to -7.58 dB at 8.5 GHz on the core of commit fd93b53, whose input network had been
centred on the bare pad (`signoff sim signoff/lna.toml sp --corner ss_cold` with the pair in
the fixture). The match was already weakest at the top of the band, where the core's input is
capacitive, and the pad's susceptance (0.28 of 1/Z0 at 8.5 GHz) adds to it.

Lowering L_in alone moved the match up but cost noise: 0.75 nH gave -9.17 dB and NF 4.95 dB at
ss_hot, 0.7 nH -10.61 dB and 5.21 dB, because the shunt loss of a smaller L_in is a lower
resistance across the input. A series L_pad at the old L_in bought match for noise as well:
0.4 nH gave -12.99 dB and 4.96 dB. Raising both together improved both, because the larger
L_in makes the core's input capacitive across the upper band, where L_pad then completes a
low-pass ladder with the pad, and because its own loss term falls. L_in of 1.2 nH with L_pad of
0.7 nH gave -12.07 dB (-11.24 dB with 50 fF more at the pad) and 4.48 dB. The sweeps ran on the
extracted core of commit fd93b53 with `--at`, at ss_cold for S11 and ss_hot and ff_hot for the
noise figure, and are tabulated in doc/design.rst, Input as bonded. The same core with the new
input gave a wake of 117.1 ns at ss_cold, a loop margin of 101 degrees at ff_cold and a
power-down current of 0.85 uA at ff, 85 C and 1.32 V.

CI time with the ESD pair
-------------------------

The first clean-clone CI run with the bonded input and the compact floorplan, at commit
72ed822, took 2195 s (36.6 minutes): 2017 s for the spec of lna and 123 s for its faults.
Its fifteen wake, rewake_short and rewake_edge runs took 538 to 1057 s each, 195 core-minutes
in all against about 175 before, and the last, rewake_edge at ff_cold, ended 2013 s in.

The extraction still held 502 transistors and the records the same number of timepoints, so
the time went into each point. A 30 ns cut of the ff_cold wake record run alone with ngspice
took 78 s with the ESD pair in the fixture and 43 s without it, at the same 5,310 timepoints
and within 8% of the same iterations; the whole record took 884 s and 523 s. The pair's
substrate diodes (dsub_2kv, about 20 mohm of series resistance at their area) put a very
large conductance beside the rest of the matrix, and ngspice's relative pivot test then
reorders the matrix at nearly every step. With pivrel lowered from 1e-3 to 1e-5 in
signoff/lna.toml the cut took 44 s, and the wake record at tt gave the same settling time,
gain and tail error as the CI run to every printed digit, in 522 s alone. The sp, noise, psr
and loop benches at ss_hot also printed the same figures. Over the whole CI run at commit
a1c2533 the transient figures at the other corners moved by 0.1 ns or less and the model's rows by
0.02 dB or less, and the run took 2029 s (33.8 minutes), so ci_time stays in signoff/pending. A pad diode alone without the
substrate diodes took 54 s, so both kinds of diode take part.

Joined fingers
--------------

Magic's netlist of lna_core holds one MOS device a finger, 502 in all, and the transient
benches spend their time evaluating them. Many fingers are identical: the same four nets, once
drain and source are taken in either order with their junction areas exchanged to match, and
the same w, l, ad, as, pd and ps. tools/join_fingers.py writes each such class as one instance
with m equal to its count (`make joined`, 114 instances), and leaves every capacitor,
resistor and MIM as Magic wrote them. The kit's MOS subcircuit passes m to the model's mult,
so the joined netlist is the same circuit. Summing a class into one device with ng is not,
because the model then gives M1 325 fF of gate capacitance against 474 fF for its fingers.

The joined netlist replaces Magic's in signoff/lna.toml only where every row at the five
corners agrees on both netlists within these tolerances, set before the runs:

.. list-table::
   :header-rows: 1

   * - Figures
     - Tolerance
   * - gains, match, noise figure, supply gain, die rail, tail error, intercept, the model's figures (dB)
     - 0.01 dB
   * - wake and rewake times (ns)
     - 0.1 ns
   * - power, power-down current, start-up ratio, mu
     - 0.1 %
   * - phase margins
     - 0.1 deg

The bias rows simulate the bias block's schematic alone and do not read the core, so they are
equal on both by construction. The mismatch rows are not held to these tolerances, because the
kit draws each instance's length and width offsets once, however many fingers it holds.

Both netlists ran every bench of signoff/lna.toml at the five corners on the core of commit
9fba0c3, with the 20 mismatch samples at tt (`signoff sim signoff/lna.toml BENCHES -D
netlist=PATH --out build/equivalence/NAME`, with Magic's netlist from `make joined` and the
joined one beside it). Every transistor row agrees within its tolerance:

.. list-table::
   :header-rows: 1

   * - Rows
     - Largest difference, joined less Magic's
   * - s21, nf, s11, supply_gain, function_tt, stability, loop_margin, startup, power, s11_pad,
       wired_s21, wired_s11, wired_nf, nf_stretch, die_vdd_peak and the aims on them
     - none at the printed resolution, at every corner
   * - the bias rows (schematic)
     - none
   * - wake
     - -0.012 ns (ss_hot)
   * - rewake_short
     - +0.022 ns (ss_hot)
   * - rewake_edge
     - +0.082 ns (ss_hot)
   * - wake_tail
     - +0.0001 dB (ss_hot)
   * - function
     - -0.0001 dB (ss_hot)
   * - pd_current
     - -0.010 % (ss_cold, 85 C, 1.32 V)
   * - iip3
     - +0.0003 dB (tt)
   * - model_s21, model_s21_min, model_s11, model_nf, model_s21_aim, model_nf_aim
     - +0.054, -0.057, +0.125, +0.009, -0.041 and +0.005 dB

The model rows exceed 0.01 dB, and the cause lies in the model's admittance deck, not in the
netlist. Its transistor reference runs (S-parameters, noise and supply gain of the amplifier
on the same netlist) agree to a relative 2e-7, and of its port admittances only the imaginary
part of each self-admittance at a, b, x, pk1 and pk2 differs, by 0.1 to 2%. The deck drives
each port through a 1 F capacitor, so a self-admittance comes from a difference of about
1e-13 V between the source and its node, and rounding leaves it about three digits. With
1 mF in place of 1 F the two netlists agree to 2.5e-5, and Magic's own self-admittances move
by 0.1 to 2% against the 1 F runs (runs of the tt admittance deck by hand, outside the
project). The model's figures therefore carry about 0.1 dB of numerical noise whichever
netlist it reads, well inside the model rows' margins.

The mismatch rows differ by design (design review D2). Over the same 20 samples:

.. list-table::
   :header-rows: 1

   * - Row
     - Magic's netlist
     - Joined netlist
   * - mismatch_power (mean plus 3 sigma)
     - 17.67 mW
     - 18.16 mW
   * - mismatch_power_spread (sigma over mean)
     - 1.73 %
     - 2.70 %
   * - mismatch_s21 (mean less 3 sigma)
     - 18.56 dB
     - 18.20 dB
   * - mismatch_s21_spread (sigma)
     - 0.29 dB
     - 0.37 dB

The runs under build/equivalence/NAME/spec took 220 core-minutes on Magic's netlist and 39 on
the joined one, 119 to 132 s for a wake record against 519 to 745 s, and 37.8 against
7.0 minutes of wall time on 7 workers. The joined netlist was adopted.

CI time on the joined netlist
-----------------------------

A clean clone with an empty HOME ran .ci/run green in 539 s (9.0 minutes) on 8 cores at commit
7ab0e1d, with 43 core-minutes in the runs under build/signoff/lna/spec, and in 1750 s
(29.2 minutes) restricted to two cores (`taskset -c 0,1 bash .ci/run`) at commit a992482,
which changes documents, plots and tools/plots.py only, with 49 core-minutes there. The
budgets are 20 minutes, 100 core-minutes and 90 minutes. The same circuits on Magic's netlist
took 220 core-minutes in the equivalence runs above.

Gain steps from the width ratio
-------------------------------

Failed: cascode segments of 20, 20, 40 and 80 um (the ratio 1 : 1 : 2 : 4) gave steps of 5.14,
4.86 and 4.49 dB at 7.25 GHz at tt, and S11 moved from -18.1 dB at code 11 to -11.8 dB at
code 00 (signoff sim of sp on the schematic at commit a85c9ea, codes through --at).

Cause: the segments that are on return b's swing to pk2, and through M3 to node a, whose gain
rose 1.1 dB from code 11 to code 00. With b held at RF ground the S11 of every code is that of
code 00. Longer cascodes (0.18 and 0.25 um at equal W/L) and 10 pF on every gate line made it
worse or left it.

Fix: the widths are fitted, first on the schematic and then on the extracted core, by a
Newton step on the three steps at tt and a hand correction for the band (commits ab31317,
c48cd02 and 90a1343). Segment a is 8.7 um and the steps are 5.40, 6.46 and 5.82 dB at tt.
The group delay difference between code 11 and the others stays (signoff/attempts/delay_change_*.txt).

R_L2 at 250 ohm
---------------

Failed: R_L2 at 250 ohm brought the noise rows of codes 10, 01 and 00 within their limits on
the schematic (5.47, 7.48 and 10.69 dB at ss_hot), but on the extracted core the first step
fell to 4.1 dB and the group delay moved 58 ps between codes (commit 441b021).

Cause: the larger load doubles b's swing per unit of current and so the return described
above.

Fix: R_L2 stays at 140 ohm, and the three noise rows stay in signoff/pending.

Layout of a longer R_L2
-----------------------

Failed: R_L2 drawn 6 um wide and 5.54 um long reached past the gain stage's top edge, and the
block refused to build (no vdd access on the top edge), and at 4 um width its end came within
0.18 um of the ring (M1.b, M2.b).

Fix: the block's height follows R_L2's length. R_L2 is back at 6 by 3.1 um.

CI time with the gain control
-----------------------------

A clean clone with an empty HOME ran .ci/run green in 1042 s (17.4 minutes) on 8 cores at
commit f56c803. The runs under build/signoff/lna/spec took 96 core-minutes (run.sp to run.log)
and the model's own decks 3.2 more, against the budget of 220. At commit 3c6f40e, which
changes documents, the compression bench (run by no row) and a post helper, the same took
1088 s (18.1 minutes) and 99 plus 3.4 core-minutes. The wake, rewake_short and
rewake_edge records take 69 core-minutes of it, 217 to 275 s a run on the joined netlist of
167 instances (114 before the segments and the decoder), and the new code_change records
9.6 (106 to 121 s a corner). The run was not repeated on two cores. The wall time above the
core-minutes over 8 comes from the tests, the layout and extraction, and the faults, which run
one after the other.

Layout rules that the kit's deck passes
---------------------------------------

The kit's KLayout deck finds no violation in layouts that break rules Mx.e and LU.b as their
text reads. Its Mx.e finds a narrow line too close to a wide one but not two wide lines, so a
1.44 um Metal5 pad 0.23 um from a wide plate passes. Its LU.b passes an n+ active if any part of
it lies within 20 um of a tie, so the far end of a long finger passes.

The core meets both. The top plate stack of each segment cap keeps its Metal5 pad 0.24 um above
the cap's bottom plate. The bias block's replica row has a second tap strip over its devices,
because the 20 um finger of xi2n reaches 21.2 um above the row's lower strip. A tie runs up the
right side of the buffer's M6 footer on its outer source strip. tools/layout_rules.py checks
both rules as written, and `make layout` runs it and fails on any violation. On the core drawn
now it finds none (`make layout`, and doc/design.rst, Checks).
