noise contributors of the lna in its fixture
.include ../circuits/input_stage.sp
.include ../circuits/gain_stage.sp
.include ../circuits/buffer.sp
.include ../circuits/bias.sp
.include ../circuits/decap.sp
.include ../circuits/lna.sp
.include fixture.sp

* the core's blocks one by one, so the terms keep their schematic names when the core is drawn
xl_pad rf_in core_in inductor l=0.7n
xcin core_in x cap_cmim w=42u l=42u
xcf1 vb1 vss cap_cmim w=63u l=63u
xinput x x a vdd vss enh vbs gate1 replica1 input_stage
xgain a pk1 pk2 b vdd vss enh vb3 gate3 g1 g0 gain_stage
xbuffer b rf_out vdd vss enh vbs gatesink buffer
xbias vdd vss en enh vb1 vb3 vbs gate1 replica1 gate3 gatesink bias
xdec1 vdd vss cap_cmim w=36u l=36u
xdec2 vdd vss cap_cmim w=36u l=36u
xdecap vdd vss decap
xinductors x vb1 a pk1 pk2 b rf_out vdd vss inductors

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}

* source and mixer input are noiseless, so every term is the amplifier's own
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rmixer rf_out vss 50 noisy=0

.control
set num_threads=1
op
let idd = -i(vsupply)

* input stage at the operating point, for the hand terms
let m1_gm = @n.xinput.xm1_1.nsg13_lv_nmos[gm] + @n.xinput.xm1_2.nsg13_lv_nmos[gm] + @n.xinput.xm1_3.nsg13_lv_nmos[gm] + @n.xinput.xm1_4.nsg13_lv_nmos[gm]
let m1_sid = @n.xinput.xm1_1.nsg13_lv_nmos[sid] + @n.xinput.xm1_2.nsg13_lv_nmos[sid] + @n.xinput.xm1_3.nsg13_lv_nmos[sid] + @n.xinput.xm1_4.nsg13_lv_nmos[sid]
let m1_cigid = @n.xinput.xm1_1.nsg13_lv_nmos[cigid]
let m1_kelvin = @n.xinput.xm1_1.nsg13_lv_nmos[tk]
let m2_gm = @n.xinput.xm2.nsg13_lv_nmos[gm]
let m2_sid = @n.xinput.xm2.nsg13_lv_nmos[sid]
let sink_sid = @n.xinput.xm2s.nsg13_lv_nmos[sid]
let rf_ohm = @n.xinput.xrf.nr1[r_dc]
let rl1_ohm = @n.xinput.xrl1.nr1[r_dc]
print idd m1_gm m1_sid m1_cigid m1_kelvin m2_gm m2_sid sink_sid rf_ohm rl1_ohm > op.txt

* the last field (points per summary) makes ngspice keep each device's output noise
noise v(rf_out, vss) vsource lin 3 6e9 8.5e9 1
setplot noise1
set filetype=ascii
write noise_terms.raw
.endc
.end
