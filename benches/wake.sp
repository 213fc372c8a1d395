wake-up from full power-down with a -40 dbm tone at 7.25 ghz
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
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
let vb1 = v(xdut.xmacro.vb1) - v(vss)
let vb3 = v(xdut.xmacro.xcore.vb3) - v(vss)
let vbs = v(xdut.xmacro.xcore.vbs) - v(vss)
print idd vb1 vb3 vbs > op.txt
ac lin 1 7.25e9 7.25e9
let gain_ac = v(rf_out) - v(vss)
wrdata ac.dat gain_ac

* power-down at t = 0 from the pwl, enable at 5 ns; the record reaches the 200 ns limit
* plus the 60 ns that settle_time holds, at a 6.8 ps step (20.3 points a period). trapezoidal
* integration, because gear damped the tone 0.14 db further and ran half as long again
save v(rf_out) v(vss) v(en) v(xdut.xmacro.vb1) v(xdut.xmacro.xcore.vb3) v(xdut.xmacro.xcore.vbs) v(xdut.xmacro.xcore.enh)
tran 6.8p 275n 0 6.8p
let out = v(rf_out) - v(vss)
let vb1 = v(xdut.xmacro.vb1) - v(vss)
let vb3 = v(xdut.xmacro.xcore.vb3) - v(vss)
let vbs = v(xdut.xmacro.xcore.vbs) - v(vss)
let enh = v(xdut.xmacro.xcore.enh) - v(vss)
wrdata wake.dat out vb1 vb3 vbs enh
.endc
.end
