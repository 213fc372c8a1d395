wake-up after an enable edge inside the wake boost
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}

* from power-down: high at 5 ns, low at 45 ns inside the boost, high at 65 ns
ven en_pwl 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}

* -40 dbm available from 50 ohm is 6.3246 mv of emf amplitude
vsource source 0 dc 0 ac 1 sin(0 6.3246m 7.25e9)
rsource source rf_in 50
rmixer rf_out vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap reltol=1e-4

* settled reference from the enabled operating point
op
let idd = -i(vsupply)
print idd > op.txt
ac lin 1 7.25e9 7.25e9
let gain_ac = v(rf_out) - v(vss)
wrdata ac.dat gain_ac

save v(rf_out) v(vss)
tran 6.8p 335n 0 6.8p
let out = v(rf_out) - v(vss)
wrdata edge.dat out
.endc
.end
