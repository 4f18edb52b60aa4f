* test case: a width that is not a number
.subckt ours D G S B
X0 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2x l=0.13u pre_layout=0
X1 D G S B sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2x l=0.13u pre_layout=0
Cw0 B D 1e-15
Cw1 D G 2f
Cw2 G S 0.003p
.ends ours
