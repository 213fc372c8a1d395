gain code changes while enabled, 11 to 00 at 5 ns and 00 to 10 at 65 ns, -40 dbm at 7.25 ghz
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}

* the dc values set each code's .ac reference, the pwl the record
vg1 g1_pin 0 dc {g1*vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0 65n 0 65.1n {vdd})
vg0 g0_pin 0 dc {g0*vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0)

* -40 dbm available from 50 ohm is 6.3246 mv of emf amplitude
vsource source 0 dc 0 ac 1 sin(0 6.3246m 7.25e9)
rsource source rf_in 50
rmixer rf_out vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap reltol=1e-4

* settled reference of each new code
alterparam g1 = 0
alterparam g0 = 0
reset
op
let idd = -i(vsupply)
print idd > op.txt
ac lin 1 7.25e9 7.25e9
let gain_ac = v(rf_out) - v(vss)
wrdata ac_00.dat gain_ac
alterparam g1 = 1
alterparam g0 = 0
reset
op
ac lin 1 7.25e9 7.25e9
let gain_ac = v(rf_out) - v(vss)
wrdata ac_10.dat gain_ac

* the record starts from the operating point at code 11, as the pwl holds at t = 0
save v(rf_out) v(vss)
tran 6.8p 125n 0 6.8p
let out = v(rf_out) - v(vss)
wrdata code_change.dat out
.endc
.end
