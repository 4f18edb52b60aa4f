* ---------------------------------------------------------------------------
* renamed.spice  test case, output device not named XP1
* ---------------------------------------------------------------------------

.subckt iref_source OUT VDD VSS iref=150u
V1  VDD G1 0.583
XA1 OUT G1 VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
.ends iref_source
