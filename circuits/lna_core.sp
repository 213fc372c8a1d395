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
.ends lna_core
