* test case: a capacitor line with a word too many
.subckt kit D G S B
X0 S G D B sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p
+ ps=4.68u w=2u l=0.13u pre_layout=0
X1 D G S B sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 D G 1.5e-15
Cw1 G S 1.5e-15 extra
.ends kit
