* board side of the macro: bond wire, paddle, rf pad and enable driver
.include sg13g2_stdcell.spice

lbond vdd_board vdd_wire 1n
rbond vdd_wire vdd 0.1 noisy=0
lpaddle vss paddle 0.1n
rpaddle paddle 0 0.01 noisy=0
cpad rf_in vss 50f

xen_driver en en_pwl vdd vss sg13g2_buf_1
