* ---------------------------------------------------------------------------
* reference.spice  testbench IREF source, replica-biased cascode
* ---------------------------------------------------------------------------

* The output pair runs in deep weak inversion, because there the PSP VDSsat
* of each device is near its floor of about 4 kT/q (0.13 V at 85 C). Two
* such devices and two 50 mV margins just fit the 0.36 V from VDD 1.08 V
* down to a 0.72 V pin.

.subckt iref_source OUT VDD VSS iref=150u

* output pair, XP2 in its own well
XP1 N1  G1 VDD VDD sg13_lv_pmos w=6400u l=1.5u ng=1280
XP2 OUT G2 N1  N1  sg13_lv_pmos w=6400u l=1.5u ng=1280

* replica, G1 set by its cascode drain
XR1 R1  G1 VDD VDD sg13_lv_pmos w=6400u l=1.5u ng=1280
XR2 G1  G2 R1  R1  sg13_lv_pmos w=6400u l=1.5u ng=1280
IR  G1  VSS {iref}

* cascode gate
* The bias current follows iref at half slope. At 85 C and a 0.72 V pin
* this keeps the margins of XP1 and XP2 within 4 mV of each other from 135
* to 165 uA. A bias of exactly iref spreads them by up to 10 mV there, and
* XP2 drops to 49 mV.
XB  G2  G2 VDD VDD sg13_lv_pmos w=85u   l=0.3u ng=17
IB  G2  VSS {iref/2 + 75u}

* start point at tt, 27 C, 1.08 V
* Without it most op runs fall back to gmin or source stepping. During
* sizing one fell back to a transient op, which came out 7 % low.
.nodeset v(G1)=0.77 v(G2)=0.6 v(N1)=0.92 v(R1)=0.92

.ends iref_source
