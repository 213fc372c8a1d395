bias currents with the layout's ground offsets between each replica and its devices
.include ../circuits/bias.sp
.include ../circuits/input_stage.sp
.include ../circuits/gain_stage.sp
.include ../circuits/buffer.sp
.include ../circuits/lna.sp
.include wires.inc

* the core's blocks one by one, so they stay schematic when the core is drawn
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en enh vb1 vb3 vbs gate1 replica1 gate3 gatesink bias
xinput x x a vdd 0 enh vbs_m2s gate1 replica1 input_stage
xgain a pk1 pk2 b vdd 0 enh vb3_m3 gate3 vdd vdd gain_stage
xbuffer b rf_out vdd 0 enh vbs_m6 gatesink buffer
xinductors x vb1_m1 a pk1 pk2 b rf_out vdd 0 inductors
rmixer rf_out 0 50

* a device whose ground sits dv above its replica's sees its gate-source voltage less dv,
* so each bias reaches its devices through a source of -dv. The replicas stay on the block's nets.
voffset_m1 vb1_m1 vb1 dc {-dvss_m1}
voffset_m3 vb3_m3 vb3 dc {-dvss_m3}
voffset_m2s vbs_m2s vbs dc {-dvss_sink2}
voffset_m6 vbs_m6 vbs dc {-dvss_sink6}

* running state, found from a nodeset on the reference
.nodeset v(xbias.vres)=0.2

.control
set num_threads=1

* offsets from wires.inc
op
let m1_offset = @n.xinput.xm1_1.nsg13_lv_nmos[ids] + @n.xinput.xm1_2.nsg13_lv_nmos[ids] + @n.xinput.xm1_3.nsg13_lv_nmos[ids] + @n.xinput.xm1_4.nsg13_lv_nmos[ids]
let m3_offset = @n.xgain.xm3_1.nsg13_lv_nmos[ids] + @n.xgain.xm3_2.nsg13_lv_nmos[ids] + @n.xgain.xm3_3.nsg13_lv_nmos[ids] + @n.xgain.xm3_4.nsg13_lv_nmos[ids]
let sink2_offset = @n.xinput.xm2s.nsg13_lv_nmos[ids]
let sink6_offset = @n.xbuffer.xm6.nsg13_lv_nmos[ids]
let shift_m1 = v(vb1_m1) - v(vb1)
let shift_m3 = v(vb3_m3) - v(vb3)
let shift_sink2 = v(vbs_m2s) - v(vbs)
let shift_sink6 = v(vbs_m6) - v(vbs)
print shift_m1 shift_m3 shift_sink2 shift_sink6 > shifts.txt

* offsets off
alterparam dvss_m1 = 0
alterparam dvss_m3 = 0
alterparam dvss_sink2 = 0
alterparam dvss_sink6 = 0
reset
op
let m1_plain = @n.xinput.xm1_1.nsg13_lv_nmos[ids] + @n.xinput.xm1_2.nsg13_lv_nmos[ids] + @n.xinput.xm1_3.nsg13_lv_nmos[ids] + @n.xinput.xm1_4.nsg13_lv_nmos[ids]
let m3_plain = @n.xgain.xm3_1.nsg13_lv_nmos[ids] + @n.xgain.xm3_2.nsg13_lv_nmos[ids] + @n.xgain.xm3_3.nsg13_lv_nmos[ids] + @n.xgain.xm3_4.nsg13_lv_nmos[ids]
let sink2_plain = @n.xinput.xm2s.nsg13_lv_nmos[ids]
let sink6_plain = @n.xbuffer.xm6.nsg13_lv_nmos[ids]
let offset_m1_pct = 100 * (op1.m1_offset / m1_plain - 1)
let offset_m3_pct = 100 * (op1.m3_offset / m3_plain - 1)
let offset_sink2_pct = 100 * (op1.sink2_offset / sink2_plain - 1)
let offset_sink6_pct = 100 * (op1.sink6_offset / sink6_plain - 1)
print m1_plain m3_plain sink2_plain sink6_plain > plain.txt
let errors = vector(4)
let errors[0] = offset_m1_pct
let errors[1] = offset_m3_pct
let errors[2] = offset_sink2_pct
let errors[3] = offset_sink6_pct
let offset_max_pct = vecmax(abs(errors))
print offset_m1_pct offset_m3_pct offset_sink2_pct offset_sink6_pct offset_max_pct > offsets.txt
.endc
.end
