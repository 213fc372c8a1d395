gain from board-side supply ripple to the mixer input
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 dc {vdd} ac 1
ven en_pwl 0 {vdd}
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}
rsource rf_in 0 50
rmixer rf_out vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
print idd > op.txt
ac dec 50 1e6 1e9
* the mixer's port is referred to die vss, the die rail to the board ripple
let ripple_out = v(rf_out) - v(vss)
let die_rail = v(vdd) - v(vss)
wrdata psr.dat ripple_out die_rail
.endc
.end
