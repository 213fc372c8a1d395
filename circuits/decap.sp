* bulk supply decoupling, damped; the undamped rf mim sits at the stage loads in lna_core
.subckt decap vdd vss

* about 14 ohm of damping in all
xbulk1 vdd vss decap_unit
xbulk2 vdd vss decap_unit
xbulk3 vdd vss decap_unit
xbulk4 vdd vss decap_unit
xbulk5 vdd vss decap_unit
xbulk6 vdd vss decap_unit
xbulk7 vdd vss decap_unit
xbulk8 vdd vss decap_unit
xbulk9 vdd vss decap_unit
xbulk10 vdd vss decap_unit
xbulk11 vdd vss decap_unit
xbulk12 vdd vss decap_unit
xbulk13 vdd vss decap_unit
xbulk14 vdd vss decap_unit
.ends decap

* 7.4 pf with 200 ohm in series
* damping of about 4 z0 leaves the die rail 0.25 db over the board ripple at its peak,
* where 3 ohm (about z0) gave 2.7 db; below sqrt(2) f0 an rc shunt always peaks a little.
.subckt decap_unit vdd vss
xc vdd mid cap_cmim w=70u l=70u ; 7.4 pf
xr mid vss vss rppd w=10u l=7.4u ; 200 ohm, 14 in parallel near 4.4 times sqrt(l/c)
.ends decap_unit
