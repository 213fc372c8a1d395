* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.include cells.spice
xcore rf_in a g vdd vss lna_core
vsupply vdd 0 {vdd}
.control
tran 0.5n 300n
wrdata power.dat idd vref
.endc
.param vdd=1.2
.end
