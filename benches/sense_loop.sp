loop gain of the vb1 sense loop in the bias block
.include ../circuits/bias.sp
.include ../circuits/input_stage.sp
.include ../circuits/gain_stage.sp
.include ../circuits/buffer.sp
.include ../circuits/lna.sp

* the core's blocks one by one, so they stay schematic when the core is drawn
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en enh vb1 vb3 vbs gate1 replica1 gate3 gatesink bias
xinput x x a vdd 0 enh vbs replica_gate replica1 input_stage
xgain a pk1 pk2 b vdd 0 enh vb3 gate3 vdd vdd gain_stage
xbuffer b rf_out vdd 0 enh vbs gatesink buffer
xinductors x vb1 a pk1 pk2 b rf_out vdd 0 inductors
rmixer rf_out 0 50

* core parts on vb1 and x, which load gate1 through xrf1
xcf1 vb1 0 cap_cmim w=63u l=63u
xcin rf_in x cap_cmim w=42u l=42u
rsource rf_in 0 50

* tian probe between the bias block's gate1 and the input stage's gate1 port, which feeds xm1r alone
vbreak gate1 replica_gate dc 0 ac 1
ibreak 0 replica_gate dc 0 ac 0

* running state, found from a nodeset on the reference
.nodeset v(xbias.vres)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
print idd > op.txt

ac dec 50 100 10e9
let v_break = v(replica_gate)
let i_break = i(vbreak)
wrdata loop1.dat v_break i_break

alter vbreak ac = 0
alter ibreak ac = 1
ac dec 50 100 10e9
let v_break = v(replica_gate)
let i_break = i(vbreak)
wrdata loop2.dat v_break i_break
.endc
.end
