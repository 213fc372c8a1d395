two-tone intercept at 7.2 and 7.3 ghz, tones of -50 and -45 dbm
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}

* emf amplitude of each tone, 2.0 mv for -50 dbm available, 3.5566 mv for -45 dbm
.param emf=2.0m
vtone1 source tone2 dc 0 sin(0 {emf} 7.2e9)
vtone2 tone2 0 dc 0 sin(0 {emf} 7.3e9)
rsource source rf_in 50
rmixer rf_out vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
op
let idd = -i(vsupply)
print idd > op.txt

save v(rf_out) v(xdut.xmacro.b) v(vss)
tran 2p 50n 0 2p
let out = v(rf_out) - v(vss)
let node_b = v(xdut.xmacro.b) - v(vss)
wrdata low.dat out node_b

alterparam emf=3.5566m
reset
save v(rf_out) v(xdut.xmacro.b) v(vss)
tran 2p 50n 0 2p
let out = v(rf_out) - v(vss)
let node_b = v(xdut.xmacro.b) - v(vss)
wrdata high.dat out node_b
.endc
.end
