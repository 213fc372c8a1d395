two-tone intercept at 7.2 and 7.3 ghz
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}

* two tones of -25 dbm available, 35.57 mv of emf each
vtone1 source tone2 dc 0 sin(0 35.57m 7.2e9)
vtone2 tone2 0 dc 0 sin(0 35.57m 7.3e9)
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
save v(rf_out) v(vss)
tran 2p 50n 0 2p
let out = v(rf_out) - v(vss)
wrdata iip3.dat out
.endc
.end
