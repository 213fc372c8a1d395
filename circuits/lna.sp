* the macro: drawn core, its five inductor models and the pad inductor
.include lna_core.sp
.include inductor.sp

.subckt lna rf_in rf_out en g1 g0 vdd vss
xmacro rf_in rf_out en g1 g0 vdd vss x x lna_open
.ends lna

* feedback joined to the gate outside, so loop-gain runs can break it
.subckt lna_open rf_in rf_out en g1 g0 vdd vss x fb
xl_pad rf_in core_in inductor l=0.7n ; with the pad and esd capacitance, a low-pass section into c_in
xcore core_in rf_out en g1 g0 vdd vss x fb vb1 a pk1 pk2 b lna_core
xinductors x vb1 a pk1 pk2 b rf_out vdd vss inductors
.ends lna_open

* as lna, with each core port through the series resistance of its drawn wire (wires.inc)
.subckt lna_wired rf_in rf_out en g1 g0 vdd vss
xl_pad rf_in pad_wire inductor l=0.7n
rwire_rf_in pad_wire core_in {r_rf_in}
xcore core_in out_core en g1 g0 vdd_core vss_core x_core fb_core vb1_core a_core pk1_core pk2_core b_core lna_core
rwire_x x_core x {r_x}
rwire_fb fb_core x {r_fb}
rwire_vb1 vb1_core vb1 {r_vb1}
rwire_a a_core a {r_a}
rwire_pk1 pk1_core pk1 {r_pk1}
rwire_pk2 pk2_core pk2 {r_pk2}
rwire_b b_core b {r_b}
rwire_rf_out out_core rf_out {r_rf_out}
rwire_vdd vdd_core vdd {r_vdd}
rwire_vss vss_core vss {r_vss}
xinductors x vb1 a pk1 pk2 b rf_out vdd vss inductors
.ends lna_wired
