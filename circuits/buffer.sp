* source follower into the mixer input
.subckt buffer b rf_out vdd vss enh vbs gatesink
xm5 vdd b o5 vss sg13_lv_nmos w=190u l=0.13u ng=19 ; 2.5 ma, 13.2 ua/um, gm/id 11.9, fingers of 10 um
xm6 o5 vbs s6 vss sg13_lv_nmos w=250u l=0.25u ng=25 ; 2.5 ma, 10 ua/um, gm/id 12.1, fingers of 10 um as xmsr
xm6f s6 enh vss vss sg13_lv_nmos w=250u l=0.13u ng=10 ; footer, triode, under 50 mv, fingers of 25 um

* replica of the sinks for the bias block, beside m6 at the same finger width
* xrls lowers the replica drain by about 0.07 v toward the sinks' 0.35 v.
xrls gatesink sinkdrain vss rppd w=1u l=2.5u ; 0.71 kohm, tracks xrb, leaves xmsr 100 mv at ff_hot
xmsr sinkdrain gatesink sinkfoot vss sg13_lv_nmos w=10u l=0.25u ng=1 ; one sink finger, 10 ua/um, gm/id 12
xmsf sinkfoot enh vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; footer replica

* output high-pass with l_out
xcout o5 rf_out cap_cmim w=20u l=20u ; 0.6 pf
.ends buffer
