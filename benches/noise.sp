noise figure of the lna in its fixture
.include ../circuits/lna.sp
.include fixture.sp
xdut rf_in rf_out en g1 g0 vdd vss lna

vsupply vdd_board 0 {vdd}
ven en_pwl 0 {vdd}
vg1 g1_pin 0 {g1*vdd}
vg0 g0_pin 0 {g0*vdd}

* source and mixer input are noiseless, so the figure is the amplifier's own
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
rmixer rf_out vss 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsupply)
print idd > op.txt
noise v(rf_out, vss) vsource lin 26 6e9 8.5e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
