input 1 db compression, one tone at 7.25 ghz stepped in level
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}

* available power of the tone in dbm, 2 sqrt(2 r p) of emf amplitude
.param level_dbm = -40
vsource source 0 dc 0 sin(0 {2*sqrt(100*pwr(10, (level_dbm - 30)/10))} 7.25e9)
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

* 4 ps steps are 34 points a period, enough for the fundamental alone
foreach level -40 -34 -30 -27 -24 -21 -18 -15 -12 -9
  alterparam level_dbm = $level
  reset
  save v(rf_out) v(vss)
  tran 4p 25n 0 4p
  let out = v(rf_out) - v(vss)
  wrdata level_{$level}.dat out
  destroy all
end
.endc
.end
