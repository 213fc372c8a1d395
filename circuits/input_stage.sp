* cascoded common-source stage with active shunt-shunt feedback through follower m2
.subckt input_stage x fb a vdd vss enh vbs gate1 replica1

* input pair
* four instances of 19 fingers, so the kit's length draw averages as over a drawn array
xm1_1 d1 x vss vss sg13_lv_nmos w=95u l=0.13u ng=19 ; 5.7 ma in all, 15 ua/um, gm/id 11.5, ft 20 ghz, gamma 0.84
xm1_2 d1 x vss vss sg13_lv_nmos w=95u l=0.13u ng=19
xm1_3 d1 x vss vss sg13_lv_nmos w=95u l=0.13u ng=19
xm1_4 d1 x vss vss sg13_lv_nmos w=95u l=0.13u ng=19
* replica of m1 for the bias block, beside it at the same finger width
xm1r_1 replica1 gate1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ; m1/19 in two, 15.6 ua/um, gm/id 11.4
xm1r_2 replica1 gate1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2

xm1c a cg d1 vss sg13_lv_nmos w=100u l=0.13u ng=20 ; 57 ua/um, gm/id 7, small drain cap on d1
xrl1 a vdd vss rppd w=6u l=7.0u ; 310 ohm, a1 near 10 with l_d1, for the noise of m1, r_f and stage 2

* cascode gate held quiet at rf
* enh comes from logic, so its noise reaches the output through m1c unless filtered here.
xrcg enh cg vss rppd w=1u l=0.7u ; 217 ohm
xccg cg vss cap_cmim w=36u l=36u ; 2.0 pf

* follower and its sink
xm2 vdd a f vss sg13_lv_nmos w=50u l=0.13u ng=10 ; 1 ma, 20 ua/um, gm/id 10.5
xm2s f vbs s2 vss sg13_lv_nmos w=100u l=0.25u ng=10 ; 10 ua/um, gm/id 12.1, vdsat 0.16 v, fingers of 10 um as xmsr
xm2f s2 enh vss vss sg13_lv_nmos w=100u l=0.13u ng=10 ; footer, triode, under 50 mv, fingers of 10 um

* feedback to the gate
xrf f nf vss rppd w=2.5u l=3.0u ; 340 ohm, r_f + 1/gm2 = r_s (1 + a2 a1) at the higher a1
xcf nf fb cap_cmim w=36u l=36u ; 2.0 pf, 11 ohm at 7.25 ghz
.ends input_stage
