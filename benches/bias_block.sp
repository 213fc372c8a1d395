bias block with the signal-path devices that it biases, operating point
.include ../circuits/bias.sp
.include ../circuits/input_stage.sp
.include ../circuits/gain_stage.sp
.include ../circuits/buffer.sp
.include ../circuits/lna.sp

* the core's blocks one by one, so they stay schematic when the core is drawn
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en enh vb1 vb3 vbs gate1 replica1 gate3 gatesink bias
xinput x x a vdd 0 enh vbs gate1 replica1 input_stage
xgain a pk1 pk2 b vdd 0 enh vb3 gate3 vdd vdd gain_stage
xbuffer b rf_out vdd 0 enh vbs gatesink buffer
xinductors x vb1 a pk1 pk2 b rf_out vdd 0 inductors
rmixer rf_out 0 50

* running state, found from a nodeset on the reference
.nodeset v(xbias.vres)=0.2

.control
set num_threads=1
op
let iref = @n.xbias.xmn2.nsg13_lv_nmos[ids]
let im1 = @n.xinput.xm1_1.nsg13_lv_nmos[ids] + @n.xinput.xm1_2.nsg13_lv_nmos[ids] + @n.xinput.xm1_3.nsg13_lv_nmos[ids] + @n.xinput.xm1_4.nsg13_lv_nmos[ids]
let im1r = @n.xinput.xm1r_1.nsg13_lv_nmos[ids] + @n.xinput.xm1r_2.nsg13_lv_nmos[ids]
let im3 = @n.xgain.xm3_1.nsg13_lv_nmos[ids] + @n.xgain.xm3_2.nsg13_lv_nmos[ids] + @n.xgain.xm3_3.nsg13_lv_nmos[ids] + @n.xgain.xm3_4.nsg13_lv_nmos[ids]
let isink = @n.xinput.xm2s.nsg13_lv_nmos[ids] + @n.xbuffer.xm6.nsg13_lv_nmos[ids]
let idd = -i(vsupply)
print iref im1 im1r im3 isink idd > currents.txt

* v_ds less v_dsat of each device that must stay saturated, first instance of a split device
let bias_mp1 = abs(@n.xbias.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp1.nsg13_lv_pmos[vdss])
let bias_mn1 = abs(@n.xbias.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmn1.nsg13_lv_nmos[vdss])
let bias_mp2 = abs(@n.xbias.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp2.nsg13_lv_pmos[vdss])
let bias_mn2 = abs(@n.xbias.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmn2.nsg13_lv_nmos[vdss])
let bias_su = abs(@n.xbias.xsu.nsg13_lv_pmos[vds]) - abs(@n.xbias.xsu.nsg13_lv_pmos[vdss])
let bias_mp3 = abs(@n.xbias.xmp3.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp3.nsg13_lv_pmos[vdss])
let bias_m1c = abs(@n.xbias.xm1c.nsg13_lv_nmos[vds]) - abs(@n.xbias.xm1c.nsg13_lv_nmos[vdss])
let bias_mp4 = abs(@n.xbias.xmp4.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp4.nsg13_lv_pmos[vdss])
let bias_mh = abs(@n.xbias.xmh.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmh.nsg13_lv_nmos[vdss])
let bias_mx = abs(@n.xbias.xmx.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmx.nsg13_lv_pmos[vdss])
let bias_my = abs(@n.xbias.xmy.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmy.nsg13_lv_nmos[vdss])
let bias_mz = abs(@n.xbias.xmz.nsg13_lv_nmos[vds]) - abs(@n.xbias.xmz.nsg13_lv_nmos[vdss])
let bias_mp5 = abs(@n.xbias.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp5.nsg13_lv_pmos[vdss])
let bias_m3r = abs(@n.xgain.xm3r_1.nsg13_lv_nmos[vds]) - abs(@n.xgain.xm3r_1.nsg13_lv_nmos[vdss])
let bias_mp6 = abs(@n.xbias.xmp6.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp6.nsg13_lv_pmos[vdss])
let bias_msr = abs(@n.xbuffer.xmsr.nsg13_lv_nmos[vds]) - abs(@n.xbuffer.xmsr.nsg13_lv_nmos[vdss])
let input_m1 = abs(@n.xinput.xm1_1.nsg13_lv_nmos[vds]) - abs(@n.xinput.xm1_1.nsg13_lv_nmos[vdss])
let input_m1r = abs(@n.xinput.xm1r_1.nsg13_lv_nmos[vds]) - abs(@n.xinput.xm1r_1.nsg13_lv_nmos[vdss])
let input_m1c = abs(@n.xinput.xm1c.nsg13_lv_nmos[vds]) - abs(@n.xinput.xm1c.nsg13_lv_nmos[vdss])
let input_m2 = abs(@n.xinput.xm2.nsg13_lv_nmos[vds]) - abs(@n.xinput.xm2.nsg13_lv_nmos[vdss])
let input_m2s = abs(@n.xinput.xm2s.nsg13_lv_nmos[vds]) - abs(@n.xinput.xm2s.nsg13_lv_nmos[vdss])
let gain_m3 = abs(@n.xgain.xm3_1.nsg13_lv_nmos[vds]) - abs(@n.xgain.xm3_1.nsg13_lv_nmos[vdss])
let gain_m4 = abs(@n.xgain.xm4a.nsg13_lv_nmos[vds]) - abs(@n.xgain.xm4a.nsg13_lv_nmos[vdss])
let buffer_m5 = abs(@n.xbuffer.xm5.nsg13_lv_nmos[vds]) - abs(@n.xbuffer.xm5.nsg13_lv_nmos[vdss])
let buffer_m6 = abs(@n.xbuffer.xm6.nsg13_lv_nmos[vds]) - abs(@n.xbuffer.xm6.nsg13_lv_nmos[vdss])
print bias_mp1 bias_mn1 bias_mp2 bias_mn2 bias_su bias_mp3 > headroom.txt
print bias_m1c bias_mp4 bias_mh bias_mx bias_my bias_mz >> headroom.txt
print bias_mp5 bias_m3r bias_mp6 bias_msr input_m1 input_m1r >> headroom.txt
print input_m1c input_m2 input_m2s gain_m3 gain_m4 buffer_m5 >> headroom.txt
print buffer_m6 >> headroom.txt
.endc
.end
