* drawn core of the lna, inductors outside
.include input_stage.sp
.include gain_stage.sp
.include buffer.sp
.include bias.sp
.include decap.sp

.subckt lna_core rf_in rf_out en g1 g0 vdd vss x fb vb1 a pk1 pk2 b

* rf input coupling
xcin rf_in x cap_cmim w=42u l=42u ; 2.65 pf, 8 ohm at 7.25 ghz

* rf ground of the input choke, at the vb1 port
xcf1 vb1 vss cap_cmim w=63u l=63u ; 6.0 pf

xinput x fb a vdd vss enh vbs gate1 replica1 input_stage
xgain a pk1 pk2 b vdd vss enh vb3 gate3 g1 g0 gain_stage
xbuffer b rf_out vdd vss enh vbs gatesink buffer
xbias vdd vss en enh vb1 vb3 vbs gate1 replica1 gate3 gatesink bias

* undamped rf decoupling at the vdd taps of the two stage loads
xdec1 vdd vss cap_cmim w=36u l=36u ; 2.0 pf, beside l_d1's vdd end
xdec2 vdd vss cap_cmim w=36u l=36u ; 2.0 pf, beside l_d2's vdd end

xdecap vdd vss decap
.ends lna_core
