* board side of the macro: bond wire, paddle, rf pad and enable driver
.include sg13g2_stdcell.spice

lbond vdd_board vdd_wire 1n
rbond vdd_wire vdd 0.1 noisy=0
lpaddle vss paddle 0.1n
rpaddle paddle 0 0.01 noisy=0
cpad rf_in vss 50f
cpad_extra rf_in vss {pad_extra}
.param pad_extra = 0

* the kit's 2 kv esd pair at the rf pad, on the die rails
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib
xesd_vdd vdd rf_in vss diodevdd_2kv
xesd_vss vdd rf_in vss diodevss_2kv

xen_driver en en_pwl vdd vss sg13g2_buf_1

* gain code, 11 for full gain
xg1_driver g1 g1_pin vdd vss sg13g2_buf_1
xg0_driver g0 g0_pin vdd vss sg13g2_buf_1
.param g1 = 1
.param g0 = 1
