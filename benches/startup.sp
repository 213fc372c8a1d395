bias start-up: slow supply ramp with enable high, then an enable edge
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en vdd vss lna

* the operating point takes the dc values, the transient the ramps
vsupply vdd_board 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_pwl 0 dc {vdd} pwl(0 0 10u {vdd} 12u {vdd} 12.0001u 0 13u 0 13.0001u {vdd})
rsource rf_in 0 50
rmixer rf_out vss 50

* running state for the operating point, found from a nodeset on the reference
.nodeset v(xdut.xmacro.xcore.xbias.vres)=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

op
let vref = v(xdut.xmacro.xcore.xbias.vres) - v(vss)
print vref > op.txt

save v(xdut.xmacro.xcore.xbias.vres) v(vss)
tran 5n 14u 0 5n
let vref = v(xdut.xmacro.xcore.xbias.vres) - v(vss)
wrdata startup.dat vref
.endc
.end
