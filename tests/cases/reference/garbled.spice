* ---------------------------------------------------------------------------
* garbled.spice  test case, device line cut short
* ---------------------------------------------------------------------------

.subckt iref_source OUT VDD VSS iref=150u
V1  VDD G1 0.583
V2  VDD G2 0.853
XP1 N1  G1 VDD VDD sg13_lv_pmos w=40u l=0.5u ng=
XP2 OUT G2 N1  VDD sg13_lv_pmos w=40u l=0.5u ng=8
.ends iref_source
