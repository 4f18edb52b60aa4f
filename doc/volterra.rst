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
