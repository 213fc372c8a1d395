bias start-up: slow supply ramp with enable high, then an enable edge
.include ../circuits/lna.sp
.include fixture.sp
* the core itself, so that its inner nets keep their schematic names when it is extracted
xcore rf_in rf_out en g1 g0 vdd vss x x vb1 a pk1 pk2 b lna_core
xinductors x vb1 a pk1 pk2 b rf_out vdd vss inductors

* the operating point takes the dc values, the transient the ramps
vsupply vdd_board 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_pwl 0 dc {vdd} pwl(0 0 10u {vdd} 12u {vdd} 12.0001u 0 13u 0 13.0001u {vdd})
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}
rsource rf_in 0 50
rmixer rf_out vss 50

* running state for the operating point, found from a nodeset on the reference
.nodeset v(xcore.xbias.vres)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

op
let vref = v(xcore.xbias.vres) - v(vss)
print vref > op.txt

save v(xcore.xbias.vres) v(vss)
tran 5n 14u 0 5n
let vref = v(xcore.xbias.vres) - v(vss)
wrdata startup.dat vref
.endc
.end
