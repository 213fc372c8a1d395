gain steps of the lna in its fixture, the four codes in one run
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out vss dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* codes from full gain down, 50 mhz apart across the band, so 7.25 ghz has a point either side
foreach code 11 10 01 00
  if $code = 11
    alterparam g1 = 1
    alterparam g0 = 1
  end
  if $code = 10
    alterparam g1 = 1
    alterparam g0 = 0
  end
  if $code = 01
    alterparam g1 = 0
    alterparam g0 = 1
  end
  if $code = 00
    alterparam g1 = 0
    alterparam g0 = 0
  end
  reset
  op
  let idd = -i(vsupply)
  print idd > op_{$code}.txt
  sp lin 51 6e9 8.5e9
  wrdata sp_{$code}.dat S_1_1 S_2_1
  destroy all
end
.endc
.end
