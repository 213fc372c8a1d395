loop gain of the input stage feedback, input port open
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss x fb lna_open

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}

* input open, 1 gohm gives the coupling node a dc path
rsource rf_in 0 1g
rmixer rf_out vss 50

* tian probe between the feedback end (fb) and m1 gate (x)
vbreak fb x dc 0 ac 1
ibreak 0 x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
print idd > op.txt

ac dec 200 10e6 100e9
let v_break = v(x)
let i_break = i(vbreak)
wrdata loop1.dat v_break i_break

alter vbreak ac = 0
alter ibreak ac = 1
ac dec 200 10e6 100e9
let v_break = v(x)
let i_break = i(vbreak)
wrdata loop2.dat v_break i_break
.endc
.end
