* test case: the kit's parameter line without wmin
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 z1=0.34e-6
+ z2=0.38e-6 rfmode=0
* comment after the parameter line
.ends sg13_lv_nmos
