* cascoded common-source stage with active shunt-shunt feedback through follower m2
.subckt input_stage x fb a vdd vss enh vbs

* input pair
xm1 d1 x vss vss sg13_lv_nmos w=380u l=0.13u ng=76
xm1c a cg d1 vss sg13_lv_nmos w=200u l=0.13u ng=40
xrl1 a vdd vss rppd w=6u l=3.3u

* cascode gate held quiet at rf
xrcg enh cg vss rppd w=1u l=0.7u
xccg cg vss cap_cmim w=36u l=36u

* follower and its sink
xm2 vdd a f vss sg13_lv_nmos w=50u l=0.13u ng=10
xm2s f vbs s2 vss sg13_lv_nmos w=100u l=0.25u ng=20
xm2f s2 enh vss vss sg13_lv_nmos w=100u l=0.13u ng=20

* feedback to the gate
xrf f nf vss rppd w=4u l=3.0u
xcf nf fb cap_cmim w=36u l=36u
.ends input_stage
