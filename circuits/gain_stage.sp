* cascode gain stage driven from node a, series peaking between pk1 and pk2
.subckt gain_stage a pk1 pk2 b vdd vss enh vb3
xcc a g3 cap_cmim w=26u l=26u
xrb3 vb3 g3 vss rppd w=0.5u l=20u

xm3 pk1 g3 vss vss sg13_lv_nmos w=160u l=0.13u ng=32
xm4 b cg pk2 vss sg13_lv_nmos w=160u l=0.13u ng=32
xrl2 b vdd vss rppd w=6u l=3.1u

* cascode gate held quiet at rf
xrcg enh cg vss rppd w=1u l=0.7u
xccg cg vss cap_cmim w=26u l=26u
.ends gain_stage
