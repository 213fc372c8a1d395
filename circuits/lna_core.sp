* drawn core of the lna, inductors outside
.include input_stage.sp
.include gain_stage.sp
.include buffer.sp
.include bias.sp
.include decap.sp

.subckt lna_core rf_in rf_out en vdd vss x fb vb1 a pk1 pk2 b

* rf input coupling
xcin rf_in x cap_cmim w=42u l=42u ; 2.65 pf, 8 ohm at 7.25 ghz

xinput x fb a vdd vss enh vbs gate1 replica1 input_stage
xgain a pk1 pk2 b vdd vss enh vb3 gain_stage
xbuffer b rf_out vdd vss enh vbs buffer
xbias vdd vss en enh vb1 vb3 vbs gate1 replica1 bias
xdecap vdd vss decap

* wire-load estimates, removed once the core is drawn
cw_rf_in rf_in vss 30f
cw_x x vss 25f
cw_fb fb vss 10f
cw_a a vss 30f
cw_pk1 pk1 vss 15f
cw_pk2 pk2 vss 15f
cw_b b vss 25f
cw_rf_out rf_out vss 25f
cw_vb1 vb1 vss 10f
.ends lna_core
