supply current in power-down
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 0
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}
rsource rf_in 0 50
rmixer rf_out vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save i(vsupply)
tran 1n 300n
let idd = -i(vsupply)
wrdata pd.dat idd
.endc
.end
