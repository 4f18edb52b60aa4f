* ---------------------------------------------------------------------------
* standin.spice  stand-ins with a known cubic, p1db and imd3 benches
* ---------------------------------------------------------------------------
*
* The tile, pads, package and reference under the benches' own names
* and ports (test only). RT terminates RFIN, so the input x is half the
* source's EMF. RFLOAD carries y = A1 x + A3 x^3 into the bench's 50 ohm,
* and RFOUT swings about VDD by the same y, as a choke-fed drain does. One
* kit transistor, its drain on RFOUT and its gate on IREF, gives the device
* voltage a hand value: |Vds| = VDD + y. The cube is written as a product,
* because ngspice raises the magnitude of a negative base. The nets G1, VC
* and VCG are there only for the bench's nodeset. Hand values: test_p1db.py,
* section 3, and test_imd3.py.

.param a1=3.5 a3=-16

* package ends, which the benches set and the stand-in package ignores
.param ls_end=0 lg_end=0

.subckt driver RFIN RFOUT RFLOAD SRC VDD VSS IREF
RT    RFIN  VSS   50
RIB   IREF  VSS   4k
RG    IREF  G1    1k
RV    VDD   VC    10k
RVC   VC    VCG   10k
RVS   VCG   VSS   10k
BL    RFLOAD VSS  V = a1 * v(RFIN, VSS) + a3 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
BD    RFOUT VSS   V = v(VDD, VSS) + a1 * v(RFIN, VSS) + a3 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
XM1   RFOUT IREF  SRC   VSS   sg13_lv_nmos w=1u l=0.13u ng=1
.ends driver

.subckt pads P1 RFOUT P2 SRC VSS
R1    P1    VSS   1e9
R2    P2    VSS   1e9
.ends pads

.subckt package SRC VSS RFOUT VDDC
VS    SRC   0     0
VV    VSS   0     0
.ends package

.subckt iref_source OUT VDD GND iref=150u
I1    VDD   OUT   {iref}
.ends iref_source
