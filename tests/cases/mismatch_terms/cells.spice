* small cells: a buffer outside the core, and a core with a split device, a pmos, a resistor and a mim
.subckt sg13g2_buf_1 X A VDD VSS
X0 X net1 VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u pre_layout=0
X1 X net1 VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u pre_layout=0
.ends sg13g2_buf_1

.subckt lna_core rf_in a g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 m=4
X1 vss g a vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 m=2
X2 a rf_in vdd vdd sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X3 a net_1 vss rppd l=3u w=1u b=0
X4 a vdd cap_cmim l=20u w=20u
Cw0 a g 1.5e-15
.ends lna_core
