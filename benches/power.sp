power drawn from the supply pin, enabled, no signal
.include ../circuits/lna.sp
.include fixture.sp
* the core itself, so that its inner nets keep their schematic names when it is extracted
xcore rf_in rf_out en g1 g0 vdd vss x x vb1 a pk1 pk2 b lna_core
xinductors x vb1 a pk1 pk2 b rf_out vdd vss inductors

vsupply vdd_board 0 {vdd}
ven en_pwl 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}
rsource rf_in 0 50
rmixer rf_out vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save i(vsupply) v(xcore.xbias.vres) v(vss)
tran 0.5n 300n
let idd = -i(vsupply)
let vref = v(xcore.xbias.vres) - v(vss)
wrdata power.dat idd vref
.endc
.end
