* a small top: two blocks, a supply strap, a wire resistance, loads and a well junction
.param r_a=0.1 r_w=1.5 cw_x=10f cw_q=2.5e-14
.subckt lynqor VDD VSS IN OUT
xa VDD_A VSS IN Q alpha
xb VDD VSS Q2 OUT beta
xw Q VDD_A lynqor_abwell
ra VDD VDD_A {r_a}
rw Q Q2 {r_w}
cwx IN VSS {cw_x}
cwq Q VSS {cw_q}
.ends lynqor
