* test case: one 7 um by 7 um cap_cmim unit
.subckt unit PLUS MINUS B
XC1 PLUS MINUS cap_cmim w=7u l=7u
.ends unit
