* bias block of the lna
.subckt bias vdd vss en enh vb1 vb3 vbs gate1 replica1 gate3 gatesink

* enable buffer
xi1p enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; drives enb and the switch gates
xi1n1 enb en enbstack vss sg13_lv_nmos w=4u l=0.13u ng=1 ; stacked, off in power-down
xi1n2 enbstack en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; stacked, off in power-down
xi2p1 enh enb enhstack vdd sg13_lv_pmos w=48u l=0.13u ng=4 ; 0.9 pf rise under 1 ns at ss_cold, fingers of 12 um
xi2p2 enhstack enb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=4 ; stacked, off in power-down
xi2n enh enb vss vss sg13_lv_nmos w=20u l=0.13u ng=1 ; 0.9 pf fall under 1 ns

* beta multiplier, 50 ua per branch
* the two nmos differ in length, so their threshold difference sets most of the
* voltage across xrb. this holds the current within -8% to +7% over the corners,
* where equal lengths (constant gm) gave about -27% to +43%.
xms1 core1 enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; switch, same drop per unit as every mirror
xmp1 ngate pgate core1 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; 2.5 ua/um, gm/id 9.5, four mirror units of 5/0.5
xmn1 ngate ngate vss vss sg13_lv_nmos w=20u l=0.18u ng=4 ; 2.5 ua/um, gm/id 18, high threshold side, area for 1% of reference
xms2 core2 enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; switch
xmp2 pgate pgate core2 vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; mirror diode, 2.5 ua/um
xmf2 pgate enh core3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ; second off device under xmn2 in power-down
xmn2 core3 ngate vres vss sg13_lv_nmos w=220u l=2u ng=44 ; same w/l as xmn1, gm/id 20, low threshold side
xrb vres vss vss rppd w=2u l=22.95u ; 3.0 kohm, 0.15 v at 50 ua
xpu pgate enh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds every mirror off in power-down
xpn ngate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; power-down pull-down

* start-up
* kick rests at vdd in power-down and is pulled low by xsd once ngate rises.
xsu kick vss vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 ; 2 to 4 ua pull-up, also during a supply ramp
xsd kick ngate kickfoot vss sg13_lv_nmos w=5u l=0.18u ng=1 ; half of xmn1, sinks several times the pull-up
xsi pgate kick kickfoot vss sg13_lv_nmos w=1u l=1u ng=1 ; weak kick, limits the overshoot of pgate
xsf1 kickfoot enh kickstack vss sg13_lv_nmos w=4u l=0.13u ng=1 ; stacked footer
xsf2 kickstack enh vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; stacked footer

* vb1 sense branch, m1 replica (xm1r, drawn beside m1 in input_stage) at m1's drain voltage
* xm1c holds replica1 at vdd less the cascode gate-source voltage, as m1c does for m1.
* xmx reads the cascode drain and steers current away from gate1 until xm1r carries
* exactly its mirror current, so the replica sees m1's drain voltage and not gate1.
xms3 sense enb vdd vdd sg13_lv_pmos w=50u l=0.13u ng=5 ; switch
xmp3 cascode pgate sense vdd sg13_lv_pmos w=125u l=0.5u ng=25 ; 25 units, 0.3125 ma
xm1c cascode enh replica1 vss sg13_lv_nmos w=5u l=0.13u ng=1 ; m1c replica, 62.5 ua/um as m1c, so replica1 sits at d1
xcx vdd cascode cap_cmim w=28u l=28u ; dominant pole of the sense loop
xpux cascode enh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds xmx off in power-down

* vb1 driver
xms4 drive enb vdd vdd sg13_lv_pmos w=72u l=0.13u ng=6 ; switch
xmp4 gate1 pgate drive vdd sg13_lv_pmos w=180u l=0.5u ng=36 ; 36 units, 0.45 ma, charges the vb1 decoupling
xmh gate1 gate1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ; diode as m1, 15.6 ua/um at tt
xmxs steersource enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 ; switch
xmx steer cascode steersource vdd sg13_lv_pmos w=100u l=0.5u ng=10 ; gm/id 19, splits the headroom of xmp3 and xm1c
xmy steer steer vss vss sg13_lv_nmos w=4u l=0.25u ng=1 ; 8 ua/um
xmz gate1 steer vss vss sg13_lv_nmos w=16u l=0.25u ng=4 ; 4x, 80 to 210 ua over the corners
xpny steer enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; power-down pull-down
xpng1 gate1 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; power-down pull-down
xrf1 gate1 vb1 vss rppd w=0.5u l=8u ; 4.2 kohm, 4 mhz with the 9 pf on vb1 (xcf1 at the core's vb1 port)
xpnv1 vb1 enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; power-down pull-down
xrbb gate1 boost1 vss rppd w=2u l=2.8u ; 400 ohm, keeps the sense loop damped with the cap on gate1
xbp1 vb1 boostb boost1 vdd sg13_lv_pmos w=60u l=0.5u ng=6 ; boost switch, upper half of the swing
xbn1 vb1 boost boost1 vss sg13_lv_nmos w=16u l=0.5u ng=2 ; boost switch, lower half
xbq1 vb1 boost vb1 vdd sg13_lv_pmos w=30u l=0.5u ng=3 ; half-size dummy, takes back the charge of xbp1
xbm1 vb1 boostb vb1 vss sg13_lv_nmos w=8u l=0.5u ng=1 ; half-size dummy for xbn1

* vb3 replica
xms5 source3 enb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3 ; switch
xmp5 gate3 pgate source3 vdd sg13_lv_pmos w=55u l=0.5u ng=11 ; 11 units, 0.1375 ma
* m3's replica sits beside m3 in gain_stage
xpng3 gate3 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; power-down pull-down
xrf3 gate3 vb3 vss rppd w=0.5u l=8u ; 4.2 kohm, 9 mhz with 4 pf
xcf3 vb3 vss cap_cmim w=52u l=52u ; 4.1 pf
xpnv3 vb3 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; power-down pull-down
xbp3 vb3 boostb gate3 vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; boost switch
xbn3 vb3 boost gate3 vss sg13_lv_nmos w=10u l=0.13u ng=2 ; boost switch
xbq3 vb3 boost vb3 vdd sg13_lv_pmos w=10u l=0.5u ng=1 ; dummy
xbm3 vb3 boostb vb3 vss sg13_lv_nmos w=5u l=0.13u ng=1 ; dummy

* vbs replica
* the sink replica with its footer and xrls sits beside m6 in buffer
xms6 source6 enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; switch
xmp6 gatesink pgate source6 vdd sg13_lv_pmos w=40u l=0.5u ng=8 ; 8 units, 0.1 ma
xpngs gatesink enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; power-down pull-down
xrfs gatesink vbs vss rppd w=0.5u l=8u ; 4.2 kohm, 19 mhz with 2 pf
xcfs vbs vss cap_cmim w=36u l=36u ; 2.0 pf
xpnvs vbs enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; power-down pull-down
xbps vbs boostb gatesink vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; boost switch
xbns vbs boost gatesink vss sg13_lv_nmos w=10u l=0.13u ng=2 ; boost switch
xbqs vbs boost vbs vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; dummy
xbms vbs boostb vbs vss sg13_lv_nmos w=5u l=0.13u ng=1 ; dummy

* wake boost
* the boost lasts until the rc below trips xdi1, about 85 ns after en rises at ss_cold
* and 58 ns at ff_cold, which lets the replicas settle first and leaves the step from
* the opening switches inside 1% by 100 ns.
xrd enh delay vss rppd w=0.5u l=160u ; 82 kohm
xcd delay vss cap_cmim w=26u l=26u ; 1.0 pf
* restart the timer in power-down, because the pull-downs empty the bias nodes within a
* few ns and xrd alone would hold delay high for about 80 ns. a power-down of a few ns
* ends before xcd is empty and shortens or skips the boost.
xdr delay enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; timer reset, 1 pf in about 3 ns
xdi1 delayb delay vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; inverter on the rc
xdi2 delayb delay delaystack vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked
xdi3 delaystack delay vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked
xna1 boostb enh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; nand of enh and delayb
xna2 boostb delayb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; nand
xna3 boostb delayb booststack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand
xna4 booststack1 enh booststack2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand, stacked
xna5 booststack2 enh vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand, stacked
xbi1 boost boostb booststack3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; stacked, off in power-down
xbi2 booststack3 boostb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; stacked
xbi3 boost boostb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; boost fall
.ends bias
