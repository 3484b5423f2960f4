* a routed logic in v2spice's form, for tests/test_ctrl_energy.py
.subckt logic clk a y q
+ vdd vss
xu_gate g clk a vdd vss t_nand2
x_12_ n1 g vdd vss t_inv
x_13_ n2 n1 vdd vss t_inv
xj_0___dff q n2 vdd vss t_flop
xg_ld_0__u_l y n1 vdd vss t_flop
xhold3 h q vdd vss t_inv
cw_g g vss 1.5f
.ends logic
