* supply decoupling: undamped rf mim beside damped bulk mim
.subckt decap vdd vss

* rf
xrf1 vdd vss cap_cmim w=36u l=36u ; 2.0 pf
xrf2 vdd vss cap_cmim w=36u l=36u ; 2.0 pf

* bulk, about 3 ohm of damping in all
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

* 7.4 pf with 41 ohm in series
.subckt decap_unit vdd vss
xc vdd mid cap_cmim w=70u l=70u ; 7.4 pf
xr mid vss vss rppd w=10u l=1.45u ; 41 ohm, 14 in parallel near the 3.3 ohm of sqrt(l/c)
.ends decap_unit
