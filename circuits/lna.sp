* the macro: drawn core and its five inductor models
.include lna_core.sp
.include inductor.sp

.subckt lna rf_in rf_out en vdd vss
xmacro rf_in rf_out en vdd vss x x lna_open
.ends lna

* feedback joined to the gate outside, so loop-gain runs can break it
.subckt lna_open rf_in rf_out en vdd vss x fb
xcore rf_in rf_out en vdd vss x fb vb1 a pk1 pk2 b lna_core
xinductors x vb1 a pk1 pk2 b rf_out vdd vss inductors
.ends lna_open
