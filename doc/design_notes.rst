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
