* ---------------------------------------------------------------------------
* fixed_offset.spice  test case, fixed-offset reference that must fail
* ---------------------------------------------------------------------------

* The two gates sit at fixed offsets below VDD, set for 150 uA at tt, 27 C
* and 1.08 V into a 0.6 V pin. Nothing holds the current over corner and
* temperature, so the corner test must reject this source.

.subckt iref_fixed OUT VDD VSS iref=150u

* iref is accepted for the harness and not used
.param offset1=0.583 offset2=0.853

* gate offsets from VDD
V1  VDD G1 {offset1}
V2  VDD G2 {offset2}

* output pair
XP1 N1  G1 VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
XP2 OUT G2 N1  VDD sg13_lv_pmos w=40u l=0.5u ng=8

.ends iref_fixed
