s-parameters of the lna in its fixture
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out vss dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
print idd > op.txt
sp lin 291 1e9 30e9
wrdata sp.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
