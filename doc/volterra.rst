..
   ---------------------------------------------------------------------------
   volterra.rst  supply-ripple model of the common-source stage
   ---------------------------------------------------------------------------

==============================
mbark supply-ripple model
==============================

1 Model
=======

``mbark/volterra`` predicts the supply-ripple sideband of a common-source
stage with the multiport Volterra analysis of Power Supply Rejection for RF
Amplifiers (sections II to IV). The stage is the paper's: the gate is driven
by the RF input, the source reaches ground through the degeneration
admittance y_S, and the drain is fed from the supply through the choke
admittance y_X and loaded by y_L. Each admittance is a function of frequency,
so a load with a series capacitor is handled directly.

The device is described by the Taylor coefficients of its drain current
about the bias point, as in the paper's equation (11). ``extract.py`` drives
every terminal of the device from a source in ngspice and takes central
differences: the gradient gives gm1, go1 and -gmb1, and the Hessian gives
2 gm2, 2 go2, -2 gmb2 and gmo11, so the second-order terms carry one half and
the body terms the paper's minus sign. The output capacitance C1 and its slope
C2 against vds come from AC runs at the drain at the carrier, in the charge
form q = C1 v + C2 v^2 / 2. The default steps are 10 mV in vgs and 20 mV in
vds and vsb. A compound device (the cascode) has a second gate, whose
controlling voltage vcs brings its own gradient and cross terms.

``operators.py`` solves the drain and source nodes by nodal analysis at each
frequency. K0 is the determinant of that system, which equals the paper's
(14) for a single device, and A10 and A01 are the first-order responses at the
drain (the output) and the source. K1 to K4 are the products of first-order
controlling voltages that multiply gmo11, go2 with C2, gm2 and gmb2 in the
paper's (19): K1 = vgs_a vds_b + vds_a vgs_b, K2 = vds_a vds_b,
K3 = vgs_a vgs_b and K4 = vsb_a vsb_b, where a marks the response to the RF
input at w_a and b the response to the supply at w_b. A11 is the drain's
response to the second-order current, which every Hessian term and the C2
term contribute, and each term's share of A11 is reported as in the paper's
breakdown by term. PSRR = dB|2 A10 / A11| at the output, and the sideband is
the PSRR less the ripple in dBV, for the larger of the two sidebands. Ripple
that reaches the first gate or the second gate through the bias network
enters as a transfer from the supply.

The printed first-order forms were checked against the nodal solution. K0
and A10 at the drain equal (14) and (13), and the source's response to the
input equals (15). The source's response to the supply solves to
y_X y1 / K0, where the printed (17) reads y_X y_L / K0, so the code does not
use the printed forms.

The memoryless form dB(2 a10 / (a11 vs)) is evaluated by ``memoryless.py``
on a circuit that passes DC from input to output, and is refused where a10 or
a11 is zero. For a stage, ``check.py`` builds a DC-coupled copy whose drain
is fed from VDD through the real part of the drain load at the carrier, with
a DC source of the bias current times that resistance in series, so that the
drain rests at the stage's own bias while the ripple still reaches it. The
copy is refused if its drain lies more than 5 mV from the stage's.

2 Tests against second simulations
==================================

The model is tested against ngspice on a device written with B sources and a
behavioural capacitor, whose coefficients are known (``tests/cases``). The
device carries small cubic terms, so that the differences are not exact. The
transient runs the stage with a carrier of 2.4 GHz at 64 points a period and
a ripple of 50 mV at 60 MHz, and records one ripple period after 20 ns for a
coherent FFT. The results of ``pytest tests/test_volterra.py`` on this
revision are given in the following table.

.. list-table::
   :header-rows: 1

   * - Test
     - Limit
     - Result
   * - each of the nine coefficients of the paper's list, extracted
     - 2 %
     - all within 0.01 %
   * - gm1, gmo11, go2 with the steps halved
     - 2 %
     - met
   * - gmo11-dominant case, model and transient at -30 dBm
     - 0.5 dB
     - 36.050 and 36.054 dBc
   * - go2-dominant case, model and transient at -30 dBm
     - 0.5 dB
     - 33.914 and 33.911 dBc
   * - transient with the step halved, gmo11 case
     - 0.2 dB
     - 0.0007 dB
   * - transient with the settling doubled, gmo11 case
     - 0.2 dB
     - 0.0007 dB
   * - two-gate device, 30 % of the ripple on the second gate
     - 0.5 dB
     - 46.726 and 46.730 dBc
   * - memoryless form on a B-source circuit with a10 = 4, a11 = 0.25
     - 0.1 %
     - met, 56.12 dBc at 50 mV

The dominant term of each polynomial case is also the largest share that the
model reports, gmo11 in the first and go2 in the second.

3 Reference stage
=================

The reference stage is one sg13_lv_nmos of 120 fingers of 2 um at 0.13 um,
biased at 0.6 V on the gate and 1.2 V on the choke, with LS of 0.3 nH and
0.1 ohm, LC of 4.5 nH and 0.5 ohm, and a 50 ohm load through 10 pF, at the
kit's tt corner and 27 C. The input level in dBm is the power of the gate
tone across 50 ohm, so -20 dBm is 31.6 mV peak. The ripple is 50 mV.

The run was ``python3 -m mbark.volterra.check reference`` (ripple at 10 MHz)
on this revision. The extracted coefficients at the stage's own DC point
(vgs 0.5993 V, vds 1.1961 V, vsb 0.65 mV, 6.50 mA) are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
   * - gm1
     - 59.43 mS
   * - gmb1
     - 6.787 mS
   * - go1
     - 2.170 mS
   * - C1
     - 130.3 fF
   * - gmo11
     - 12.02 mA/V2
   * - go2
     - -0.398 mA/V2
   * - C2
     - -23.66 fF/V
   * - gm2
     - 185.8 mA/V2
   * - gmb2
     - -5.198 mA/V2

The model gives a PSRR of 19.60 dBV. gmo11 carries 0.897 of |A11|, go2 0.155,
C2 0.070 and the vds-vsb cross term 0.016, so the single device is dominated
by gmo11 as the plan expects. The predicted and simulated sidebands are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Input
     - Model
     - Transient, 10 MHz ripple
     - Transient, 1 MHz ripple
   * - -30 dBm
     - 45.62 dBc
     - 45.70 dBc
     - 45.67 dBc
   * - -25 dBm
     - 45.62 dBc
     - 45.69 dBc
     - 45.67 dBc
   * - -20 dBm
     - 45.62 dBc
     - 45.71 dBc
     - 45.67 dBc

The largest difference is 0.091 dB at 10 MHz and 0.052 dB at 1 MHz
(``--ripple-frequency 1e6``), and the sideband power follows the input with
a slope of 0.998 and 1.000 dB/dB. The memoryless form on the DC-coupled copy
gives a10 = -2.011, a11 = -0.4214 /V and 45.62 dBc. Without the series DC
source the copy's drain would rest at 0.979 V instead of 1.197 V, which is
the failure of the second review's case 2.3.

4 Planted fault
===============

``tests/faults/gmo11_dropped.patch`` sets the gmo11 term of A11 to zero in a
copy of ``operators.py``. A test applies it to a copy of the package and runs
the gmo11-dominant polynomial case, which must then miss the transient by
more than 0.5 dB, while the clean copy passes. On the reference stage the
same omission (``--drop gmo11``) moves the prediction to 61.94 dBc and the
error to 16.24 dB, far past the 3 dB of row volterra_reference. The signoff
fault entry comes with the driver's volterra bench.

5 Driver model
==============

``mbark/volterra/driver.py`` applies the model to the driver's schematic
(``make driver-model``). The compound device is one finger pair of the
cascode stack (M1 under M2, with its own middle node) extracted by
``extract.py`` at the tile's own bias and scaled by the finger count, because
every pair of the stack is the same and the Taylor stencil of all 320 pairs
at once does not converge at the extraction's tolerances. A test extracts a
stack of four pairs whole and holds it within 2 % of one pair times four
(``test_scaled_pair_against_a_whole_stack``). The gate of M2 is the second
gate.

The network around the device comes from AC runs at the frequencies that
the operators ask for (the ripple, the carrier and both sidebands): y_S from
the package's SRC bonds and paddle with the SRC pads, y_X from the RFOUT bond
and the board choke, and y_L from COUT into the 50 ohm port with the RFLOAD
pad, the snubber and the RFOUT pad. Tests hold each against a hand value at
2.4 GHz within 1 %. The tile's VSS is taken as ground there, so the ground
bonds are left out of the model. The ripple reaches the gates of M1 and M2
as the transfers from VDD of an AC run of the whole tile with the testbench
reference; a transient of the tile with 10 mV of ripple gives the same
transfers within 0.5 dB at 1 and 10 MHz
(``test_ripple_transfers_against_a_transient``).

5.1 Figures at the chosen sizes
-------------------------------

The runs were ``python3 -m mbark.volterra.driver --corner tt --transient
--memoryless`` and the same at ss_hot without ``--transient``, at IREF of
150 uA and 1 MHz ripple. Their figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - bias of the stack: vgs, vds, vcs
     - 0.5947, 1.1904, 0.8326 V
     - 0.6219, 1.0704, 0.8791 V
   * - gm1, gmo11, C2
     - 101.7 mS, 3.63 mA/V2, -108 fF/V
     - 95.3 mS, 3.70 mA/V2, -117 fF/V
   * - ripple on the gate of M1, of M2
     - 0.0118, 0.0576 V/V
     - 0.0130, 0.0545 V/V
   * - model sideband, 50 mV
     - 47.35 dBc
     - 47.24 dBc
   * - share of the drain path, the M1 gate path, the M2 gate path
     - 0.62, 0.30, 0.25
     - 0.64, 0.30, 0.22
   * - largest term shares
     - C2 0.58, gm2 0.34, gmc11 0.25, gmo11 0.17, go2 0.09
     - C2 0.59, gm2 0.34, gmc11 0.23, gmo11 0.18, go2 0.11
   * - memoryless form on the DC-coupled copy
     - 53.61 dBc (a10 -7.889, a11 -0.6588 /V)
     - 50.69 dBc (a10 -6.867, a11 -0.8023 /V)
   * - drain of the tile and of the copy, drain resistor
     - 1.1906 V and 1.1906 V, 78.84 ohm
     - 1.0707 V and 1.0706 V, 73.28 ohm

Shares are magnitudes of phasors, so they do not add to one. In the cascode
the compound gmo11 carries less than a fifth of A11, as the plan expects,
and the output charge (C2), the gate's own curvature (gm2) and the cross
term of the two gates (gmc11) carry more. Both bias paths together weigh
about as much as the drain path. The drain resistor of the DC-coupled copy
is the real part of the drain's load at 2.4 GHz with the stack's own output
capacitance, which the choke resonates.

5.2 Against a transient
-----------------------

One transient of the driver at tt, with the model's figure at the same
ripple and the time of each on one core, is recorded in the sizing report,
section 6. The volterra bench will hold the model to the transient at three
input levels.
