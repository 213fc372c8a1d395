bias block testbench, enable edge at 50 ns, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/bias.sp
.param vsup=1.2
.temp 27
.option method=gear reltol=1e-4

* supply and enable, the operating point takes the dc values
vdd vdd 0 dc {vsup}
vblock vdd vddblock 0
ven enable 0 dc {vsup} pwl(0 0 50n 0 50.1n {vsup})
ren enable en 1k

xbias vddblock 0 en enh vb1 vb3 vbs bias

* enh load: cascode gates of m1c and m4 and the footers
xcenh enh 0 cap_cmim w=24.5u l=24.5u

* vb1 load: coupling cap and cgs1 through the choke, and m1 under m1c
xcvb1 vb1 0 cap_cmim w=46u l=46u
vm1 vdd m1top 0
xm1c m1top enh m1drain 0 sg13_lv_nmos w=320u l=0.13u ng=64
xm1 m1drain vb1 0 0 sg13_lv_nmos w=320u l=0.13u ng=64

* vb3 load: m3 behind its 10 kohm gate resistor
xrb3 vb3 m3gate 0 rppd w=0.5u l=19.4u
vm3 m3drain 0 0.6
xm3 m3drain m3gate 0 0 sg13_lv_nmos w=160u l=0.13u ng=32

* vbs load: the m2 sink with its footer
vsink sinkdrain 0 0.35
xsink sinkdrain vbs sinkfoot 0 sg13_lv_nmos w=100u l=0.25u ng=20
xsinkf sinkfoot enh 0 0 sg13_lv_nmos w=100u l=0.13u ng=20

* running state for the operating point
.nodeset v(xbias.vres)=0.2

.control
set num_threads=1
op
print v(xbias.vres) i(vm1) i(vm3) i(vsink) i(vblock)
tran 0.05n 300n
meas tran vb1_end find v(vb1) at=300n
meas tran m1_end find i(vm1) at=300n
.endc
.end
