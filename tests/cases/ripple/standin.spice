* ---------------------------------------------------------------------------
* standin.spice  fast stand-ins for the cells of the ripple bench (test only)
* ---------------------------------------------------------------------------
*
* The tile, pads, package and reference under the ripple bench's own names
* and ports, small enough to run in a second. A B-source transconductor
* mixes the gate with the drain and with the cascode gate VCG; VCG is fed
* from VDD through a filter of about 0.55 us, as the tile's VC filter is,
* so that the bench's phase start and settling time are exercised.

.subckt driver RFIN RFOUT RFLOAD SRC VDD VSS IREF
RT    RFIN  VSS   50
CIN   RFIN  G1    5p
RB    IREF  G1    5k
RIB   IREF  VSS   4k
RVA   VDD   VC    10k
RVB   VC    VSS   10k
RVC   VC    VCG   50k
CC    VCG   VSS   10p
B1    RFOUT SRC   I = 0.05 * (v(G1, SRC) - 0.3) * (1 + 0.5 * (v(VCG, VSS) - 0.6))
+                 * (1 + 0.05 * (v(RFOUT, VSS) - 1.2)) + 0.02 * (v(G1, SRC) - 0.3)^2
CD    RFOUT VSS   0.3p
COUT  RFOUT RFLOAD 10p
.ends driver

.subckt pads P1 RFOUT P2 SRC VSS
C1    P1    VSS   30f
C2    P2    VSS   30f
C3    RFOUT VSS   30f
.ends pads

.subckt package SRC VSS RFOUT VDDC
LCH   VDDC  RFOUT 5n
RS    SRC   0     0.1
RV    VSS   0     0.01
.ends package

.subckt iref_source OUT VDD GND iref=150u
I1    VDD   OUT   {iref}
.ends iref_source
