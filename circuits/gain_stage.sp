* cascode gain stage driven from node a, series peaking between pk1 and pk2
.subckt gain_stage a pk1 pk2 b vdd vss enh vb3 gate3
xcc a g3 cap_cmim w=26u l=26u ; 1.0 pf
xrb3 vb3 g3 vss rppd w=0.5u l=20u ; 10 kohm

xm3_1 pk1 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 2.2 ma in all, 13.75 ua/um, gm/id 11.7, four length draws
xm3_2 pk1 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xm3_3 pk1 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xm3_4 pk1 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* replica of m3 for the bias block, beside it at the same finger width
xm3r_1 gate3 gate3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ; m3/16 in two, 13.75 ua/um, gm/id 11.7
xm3r_2 gate3 gate3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1

xm4 b cg pk2 vss sg13_lv_nmos w=160u l=0.13u ng=32 ; cascode, same density
xrl2 b vdd vss rppd w=6u l=3.1u ; 140 ohm

* cascode gate held quiet at rf
xrcg enh cg vss rppd w=1u l=0.7u ; 217 ohm
xccg cg vss cap_cmim w=26u l=26u ; 1.0 pf
.ends gain_stage
