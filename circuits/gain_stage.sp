* cascode gain stage driven from node a, series peaking between pk1 and pk2
* the cascode is cut into four segments, three of them with a twin that takes the same share of
* m3's current into vdd, so g1 and g0 set the gain in steps of 6 db while m3, pk2 and the current
* drawn stay as they are. b's swing returns to node a through the segments that are on, so the
* widths are fitted on the extracted core for 6 db steps, not set by the ratio 1:1:2:4.
.subckt gain_stage a pk1 pk2 b vdd vss enh vb3 gate3 g1 g0
xcc a g3 cap_cmim w=26u l=26u ; 1.0 pf
xrb3 vb3 g3 vss rppd w=0.5u l=20u ; 10 kohm

xm3_1 pk1 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 2.2 ma in all, 13.75 ua/um, gm/id 11.7, four length draws
xm3_2 pk1 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xm3_3 pk1 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xm3_4 pk1 g3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* replica of m3 for the bias block, beside it at the same finger width
xm3r_1 gate3 gate3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ; m3/16 in two, 13.75 ua/um, gm/id 11.7
xm3r_2 gate3 gate3 vss vss sg13_lv_nmos w=5u l=0.13u ng=1

* cascode segments into the load
xm4a b cga pk2 vss sg13_lv_nmos w=8.7u l=0.13u ng=2 ; always on, 13.75 ua/um as m3 at every code
xm4b b cgb pk2 vss sg13_lv_nmos w=16u l=0.13u ng=4 ; codes 01 10 11
xm4c b cgc pk2 vss sg13_lv_nmos w=40.5u l=0.13u ng=8 ; codes 10 11
xm4d b cgd pk2 vss sg13_lv_nmos w=94.8u l=0.13u ng=19 ; code 11
* twins into vdd, each as wide as its segment, so the on width and density stay fixed
xm4bx vdd cgbx pk2 vss sg13_lv_nmos w=16u l=0.13u ng=4 ; code 00
xm4cx vdd cgcx pk2 vss sg13_lv_nmos w=40.5u l=0.13u ng=8 ; codes 00 01
xm4dx vdd cgdx pk2 vss sg13_lv_nmos w=94.8u l=0.13u ng=19 ; codes 00 01 10
xrl2 b vdd vss rppd w=6u l=3.1u ; 140 ohm

* gate lines held quiet at rf, each cap near its segment's share of 1 pf
xrcg enh cga vss rppd w=1u l=0.7u ; 217 ohm
xccga cga vss cap_cmim w=9.2u l=9.2u ; 0.13 pf
xccgb cgb vss cap_cmim w=9.2u l=9.2u
xccgc cgc vss cap_cmim w=13u l=13u ; 0.25 pf
xccgd cgd vss cap_cmim w=18.4u l=18.4u ; 0.5 pf
xccgbx cgbx vss cap_cmim w=9.2u l=9.2u
xccgcx cgcx vss cap_cmim w=13u l=13u
xccgdx cgdx vss cap_cmim w=18.4u l=18.4u

* code decoder
* every gate line is a nor with enb, so in power-down each segment and its twin are off in series
* with m3, whatever the code pins hold
xenbp enb enh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xenbn enb enh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnorp1 norstack g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; none = nor(g1, g0)
xnorp2 none g0 norstack vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnorn1 none g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnorn2 none g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xanyp any none vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xanyn any none vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg1bp g1b g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg1bn g1b g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnandp1 nand g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand(g1, g0)
xnandp2 nand g0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnandn1 nand g1 nandstack vss sg13_lv_nmos w=1u l=0.13u ng=1
xnandn2 nandstack g0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbothp both nand vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbothn both nand vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate line drivers, nor(enb, x), enb's pmos on the rail
xdbp1 stackb enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; 0.13 pf in about 1 ns
xdbp2 cgb none stackb vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdbn1 cgb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdbn2 cgb none vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdbxp1 stackbx enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdbxp2 cgbx any stackbx vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdbxn1 cgbx enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdbxn2 cgbx any vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdcp1 stackc enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdcp2 cgc g1b stackc vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdcn1 cgc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdcn2 cgc g1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdcxp1 stackcx enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdcxp2 cgcx g1 stackcx vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdcxn1 cgcx enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdcxn2 cgcx g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xddp1 stackd enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xddp2 cgd nand stackd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xddn1 cgd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xddn2 cgd nand vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xddxp1 stackdx enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xddxp2 cgdx both stackdx vdd sg13_lv_pmos w=4u l=0.13u ng=1
xddxn1 cgdx enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xddxn2 cgdx both vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends gain_stage
