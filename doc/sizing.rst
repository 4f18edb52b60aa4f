..
   ---------------------------------------------------------------------------
   sizing.rst  driver sizing studies on the schematic
   ---------------------------------------------------------------------------

======================
mbark driver sizing
======================

The driver tile is sized on its schematic, ``build/spice/driver.spice``,
written by ``mbark/driver/netlist.py`` from ``mbark/driver/sizes.toml``. The
benches feed it through the package model of ``mbark/driver/package.py``, the
bond pad capacitors of section 1 and the testbench reference
``benches/reference.spice``. The sizes of this report are still the hand
values of the plan's starting point, changed only where the studies below
chose another ground arrangement, damping, choke or VC branch. The sizing
from the Volterra model follows in a later revision.

Every figure below is from the schematic with the kit's models, without
extraction or mismatch.

1 Bond pad capacitance
======================

Until the layout exists, each bond pad is a capacitor to VSS in the benches
(subcircuit ``pads`` of the package include). A pad is a TopMetal2 square of
80 um with a passivation opening, and the only conductor below it is the
substrate. The kit's Magic extraction rules (ihp-sg13g2-extract.tech, section
"topmetal2->subs") give the capacitance of TopMetal2 to the substrate in the
following table.

.. list-table::
   :header-rows: 1

   * - Extraction style
     - Area
     - Perimeter
     - 80 um pad
   * - typical
     - 3.233 aF/um^2
     - 31.175 aF/um
     - 30.7 fF
   * - high capacitance (hrhc, lrhc)
     - 3.543 aF/um^2
     - 32.765 aF/um
     - 33.2 fF
   * - low capacitance (hrlc, lrlc)
     - 2.922 aF/um^2
     - 29.547 aF/um
     - 28.2 fF

For the typical style, 6400 um^2 at 3.233 aF/um^2 gives 20.69 fF, and 320 um
of edge at 31.175 aF/um gives 9.98 fF, so 30.7 fF in all. The benches use
31 fF (``[pads] capacitance`` in sizes.toml) at every corner, on RFIN, RFLOAD,
RFOUT and each SRC pad. The VSS pads carry no capacitor, because both of
their ends are VSS. The layout revision replaces this estimate with the
extracted value.

2 Stability study
=================

With the ground bonds in the package model, the start arrangement (two
groups of two VSS down-bonds, LG of 0.17 to 0.25 nH) was unstable, with a
mu_min of 0.82 near 3.2 GHz at ff_cold. The ground arrangement and the
damping were therefore chosen before any other size, as follows.

2.1 Method
----------

Each arrangement is a trial file under ``benches/studies/stability/``, laid
over ``mbark/driver/sizes.toml`` of this revision (the bias of section 3
included). Every trial file states the bonds, the snubber and the choke that
it uses, so that only the tables it names differ from the committed sizes.
One trial is run by the following command, which writes the schematic and the
package include of the trial and runs ``benches/sparam.sp`` at ff_cold and
ss_hot with all eight conditions (IREF 135 and 165 uA, each end of LS, each
end of LG).

.. code-block:: sh

   PDK=ihp-sg13g2 python3 benches/studies/stability.py benches/studies/stability/NAME.toml

The study figures are mu_min at ff_cold and LS_min over both ends of LG and
both ends of IREF, with the frequency of the minimum, and the least S21 at
ss_hot, LS_max and IREF -10 %, where the row s21 is hardest to meet. The
least S21 at ff_cold and LS_min is also listed. The sweep runs 50 points a
decade from 9.55 MHz to 60.3 GHz, so the low end lies below the row's
10 MHz.

2.2 Arrangements tried
----------------------

Every arrangement tried is listed in the following table, in the order in
which it was tried. LG is the range over the bond length tolerance and the
paddle vias. All SRC bonds are four wires of 0.6 mm on neighbouring pads
(LS of 0.198 to 0.299 nH), except in trial 9. The snubber is an rppd resistor
in series with a cmim square from RFOUT to VSS.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 12 14 9 9

   * - No.
     - Trial file
     - Ground arrangement and damping
     - LG (nH)
     - mu_min at ff_cold, LS_min
     - S21 ss_hot (dB)
     - S21 ff_cold (dB)
   * - 1
     - start_arrangement
     - 2 groups of 2 VSS bonds, 0.6 mm; snubber 300 ohm, 12 um; choke
       3.9 nH
     - 0.173 to 0.253
     - 0.816 at 3.16 GHz
     - 9.13
     - 10.03
   * - 2
     - vss_six_groups
     - 6 groups of 2 VSS bonds placed more than 150 um apart; snubber and
       choke as 1
     - 0.058 to 0.084
     - 1.000001 at 9.55 MHz
     - 8.97
     - 9.75
   * - 3
     - vss_three_groups
     - 3 of the 6 groups; snubber and choke as 1
     - 0.115 to 0.168
     - 0.919 at 3.98 GHz
     - 9.06
     - 9.90
   * - 4
     - vss_six_small_snubber
     - 6 groups; snubber cap 5 um
     - 0.058 to 0.084
     - 0.941 at 4.79 GHz
     - 10.03
     - 10.92
   * - 5
     - vss_six_snubber_8um_300ohm
     - 6 groups; snubber 300 ohm, 8 um
     - 0.058 to 0.084
     - 0.980 at 4.79 GHz
     - 9.59
     - 10.52
   * - 6
     - vss_six_snubber_8um_200ohm
     - 6 groups; snubber 200 ohm, 8 um
     - 0.058 to 0.084
     - 0.969 at 4.57 GHz
     - 9.63
     - 10.57
   * - 7
     - vss_six_snubber_10um_300ohm
     - 6 groups; snubber 300 ohm, 10 um
     - 0.058 to 0.084
     - 1.000001 at 9.55 MHz
     - 9.24
     - 10.13
   * - 8
     - vss_six_snubber_9um_300ohm
     - 6 groups; snubber 300 ohm, 9 um
     - 0.058 to 0.084
     - 0.997 at 5.01 GHz
     - 9.41
     - 10.33
   * - 9
     - src_half_mm_snubber_10um
     - as 7, SRC bonds of 0.5 mm (LS of 0.162 to 0.264 nH)
     - 0.058 to 0.084
     - 0.991 at 5.76 GHz
     - 9.37
     - 10.24
   * - 10
     - vss_half_mm_snubber_8um
     - 6 groups of 0.5 mm VSS bonds; snubber 300 ohm, 8 um
     - 0.047 to 0.073
     - 0.999 at 5.01 GHz
     - 9.56
     - 10.48
   * - 11
     - vss_half_mm_snubber_9um
     - as 10, snubber 9 um
     - 0.047 to 0.073
     - 1.000001 at 9.55 MHz
     - 9.39
     - 10.29
   * - 12
     - vss_half_mm_snubber_10um
     - as 10, snubber 10 um
     - 0.047 to 0.073
     - 1.000001 at 9.55 MHz
     - 9.22
     - 10.10
   * - 13
     - cc_to_src
     - 6 groups, snubber 8 um; CC returned to SRC instead of VSS
     - 0.058 to 0.084
     - 0.732 at 13.2 GHz
     - 8.77
     - 9.75
   * - 14
     - m2_gate_stopper
     - 6 groups, snubber 8 um; 50 ohm rppd between CC and the gate of M2
     - 0.058 to 0.084
     - 0.968 at 3.02 GHz
     - 7.81
     - 8.61
   * - 15
     - no_snubber_cc_to_src
     - 6 groups, snubber cap 5 um; CC returned to SRC
     - 0.058 to 0.084
     - 0.727 at 13.2 GHz
     - 9.16
     - 10.11
   * - 16
     - choke_4n3
     - as 7, board choke 4.3 nH
     - 0.058 to 0.084
     - 1.000001 at 9.55 MHz
     - 8.96
     - 9.78
   * - 17
     - choke_3n5
     - as 7, board choke 3.5 nH
     - 0.058 to 0.084
     - 1.000001 at 9.55 MHz
     - 9.53
     - 10.50
   * - 18
     - choke_3n1
     - as 7, board choke 3.1 nH
     - 0.058 to 0.084
     - 1.000001 at 9.55 MHz
     - 9.81
     - 10.86
   * - 19
     - choke_2n8
     - as 7, board choke 2.8 nH
     - 0.058 to 0.084
     - 1.000001 at 9.55 MHz
     - 9.98
     - 11.06
   * - 20
     - choke_2n5
     - as 7, board choke 2.5 nH
     - 0.058 to 0.084
     - 1.000001 at 9.55 MHz
     - 10.06
     - 11.12
   * - 21
     - choke_2n2
     - as 7, board choke 2.2 nH
     - 0.058 to 0.084
     - 1.000001 at 9.55 MHz
     - 9.97
     - 10.94

Where mu_min is 1.000001 at 9.55 MHz, the lowest mu lies at the low end of
the sweep, where COUT leaves port 2 nearly lossless and mu tends to 1 from
above. The dip near 3 to 6 GHz that the failing trials show then lies above
1.0078 at every condition. Trials 13 to 15 change the netlist by the edit
lines of their trial files and are not drawn by ``netlist.py``.

2.3 Findings
------------

The ground inductance, not the SRC bonds, sets the stability. Two groups of
VSS bonds (trial 1) and three groups (trial 3) leave mu_min at 0.82 and
0.92 at LG_max. Six groups placed more than 150 um apart, so that only the
two wires of a group couple, bring LG to 0.058 to 0.084 nH. The drain
snubber is still needed there: with its cap cut to 5 um (trial 4) or 8 um
(trials 5, 6 and 10) mu_min falls to 0.94 to 0.999 near 5 GHz, always at
LG_max and IREF +10 %. The least snubber that holds the row over the whole LG
range is 300 ohm with a 9 um cap on 0.5 mm VSS bonds (trial 11) and a 10 um
cap on 0.6 mm bonds (trial 7), where it costs about 0.8 dB of S21 against
trial 4. Returning CC to SRC (trials 13 and 15) moves the instability to
about 13 GHz and makes it worse, and a gate resistor on M2 (trial 14) costs
1.8 dB of S21 without curing it, in line with the review's trials at larger
LG.

The board choke was then tuned with the arrangement of trial 7. The start
value of 3.9 nH (4.5 nH with the bond) lies well above the resonance of the
drain node, and S21 rises by 0.8 dB at ss_hot down to 2.5 nH (3.1 nH with the
bond), with mu unchanged.

The chosen arrangement is that of trial 20, written into sizes.toml: six
groups of two 0.6 mm VSS down-bonds, the snubber of 300 ohm and 10 um by
10 um (about 0.15 pF), and a board choke of 2.5 nH. It meets row stability at
ff_cold and LS_min over the whole LG range, and the least S21 at ss_hot,
LS_max, IREF -10 % is 10.06 dB, 0.06 dB above the row. That margin is not
enough to carry extraction or mismatch, and S11 is still about -8 dB at every
corner. Both are left to the sizing from the model, which searches finger
count, current, COUT, the choke, the damping and the input network together.

3 Bias window of the VC branch
==============================

The gate of M2 is biased at VC from a grounded diode fed by a pmos mirror.
VC must lie above the VGS of M2 plus the VDSsat of M1 and 50 mV (row
m1_margin) and below VDD less the VDSsat of the pmos and 50 mV (row
vc_margin), at 1.08 V, -40 C and 85 C, and both ends of IREF. The two rows
are worst at opposite points, so the study looks for the widest window and
centres VC in it.

3.1 Method
----------

Each trial is a file under ``benches/studies/bias/`` that states the whole
VC diode and pmos mirror, laid over the sizes of this revision. The command
below runs ``benches/supply.sp`` at tt, ss and ff, each at -40 C and 85 C and
1.08 V, and at ff, 1.32 V at both temperatures, and prints every margin at
IREF 135 and 165 uA.

.. code-block:: sh

   PDK=ihp-sg13g2 python3 benches/studies/bias.py benches/studies/bias/NAME.toml

3.2 Trials
----------

The trials are listed in the following table with the least of each margin
over the conditions above at 1.08 V, and where it occurs.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 20 20

   * - No.
     - Trial file
     - VC diode and pmos mirror
     - Least vc_margin
     - Least m1_margin
   * - 1
     - start_sizes
     - diode 0.3 um by 0.13 um at 30 uA; pmos 1:1 of 10 um by 1 um units
     - 40.3 mV, ss, 85 C, 165 uA
     - 39.1 mV, ff, -40 C, 135 uA
   * - 2
     - pmos_short
     - as 1, pmos length 0.5 um
     - 47.7 mV, ss, 85 C, 165 uA
     - 39.2 mV, ff, -40 C, 135 uA
   * - 3
     - diode_2um_60
     - diode of one 2 um finger at 180 uA; pmos 1:6 of 10 um by 1 um units
     - 98.0 mV, ss, 85 C, 165 uA
     - 13.1 mV, tt, -40 C, 135 uA
   * - 4
     - diode_2um_80_long
     - diode of one 2 um finger at 240 uA; pmos 1:8 of 20 um by 1 um units
     - 45.0 mV, ss, 85 C, 165 uA
     - 54.8 mV, tt, -40 C, 135 uA
   * - 5
     - (sizes.toml)
     - diode of one 2 um finger at 237 uA; pmos 1:7.9 of 20 um by 0.5 um
       units
     - 51.8 mV, ss, 85 C, 165 uA
     - 51.8 mV, tt, -40 C, 135 uA

The narrow diode of the start sizes shifts its threshold more with process
than the 2 um fingers of M2 do (27 mV lower than M2 at ff, -40 C, against
2 mV at ss, -40 C), so VC fell short for M1 at ff while it stood too high for
the pmos at ss, 85 C. A diode of one finger like M2, run at about eight times
M2's current density, tracks M2 over process and moves the tightest M1 case
to tt, -40 C. A shorter, wider pmos lowers its VDSsat by about 7 mV. The sum
of the two margins is then about 104 mV at the sizes of M1 and M2, so each
margin can have only about 2 mV beyond its row. The window widens only with a
lower VDSsat of M1 or a lower VGS of M2, which the finger count and current of
the sizing set.

Trial 5 is written into sizes.toml. The pmos output is 79 units of two 20 um
fingers (3160 um) at 0.5 um length, and the branch adds about 0.2 mA to IDD.

3.3 Current spread
------------------

M3 sits under a copy of M2, so its VDS follows that of M1 and the mirror
ratio holds over corner and supply. With the sizes of this revision, the
bias study command run without a trial file gives IDD from 9.120 mA (ss,
-40 C, 1.08 V, IREF 135 uA) to 11.523 mA (ff, 85 C, 1.32 V, IREF 165 uA), a
spread of 1.263:1, of which the IREF tolerance alone is 1.222:1. At one end of
IREF, IDD moves by 4 % over corner, temperature and supply.

4 Schematic figures
===================

With the sizes of this revision, ``signoff run signoff/driver.toml`` measures
the rows of the sparam and supply benches on the schematic at every corner.
The least margin of each row and where it falls are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst value
     - Where
     - State
   * - s21
     - at least 10 dB
     - 10.06 dB
     - ss_hot, LS_max, IREF -10 %
     - met
   * - s11
     - at most -10 dB
     - -7.97 dB
     - ff_cold, LS_min, LG_max, IREF +10 %
     - missed
   * - stability
     - mu at least 1
     - 1.000001
     - every corner, at 9.55 MHz
     - met
   * - idd
     - at most 12 mA
     - 11.52 mA
     - ff_cold at 85 C, IREF +10 %
     - met
   * - iref_headroom
     - at least 0.25 V
     - 0.392 V
     - ss_hot at -40 C, 1.08 V
     - met
   * - vc_margin
     - at least 50 mV
     - 51.8 mV
     - ss_hot at 85 C, 1.08 V, IREF +10 %
     - met
   * - m1_margin
     - at least 50 mV
     - 51.8 mV
     - tt at -40 C, 1.08 V, IREF -10 %
     - met
   * - reference_margin
     - at least 50 mV
     - 53.3 mV
     - ff_cold at 85 C, 1.08 V
     - met
   * - s21_yield
     - at least 0.9
     - 0.525
     - ss_hot, 1.08 V, 40 samples
     - missed

Row s21 holds at every corner, but only by 0.06 dB at ss_hot, so about half
of the mismatch samples at ss_hot and 1.08 V miss it, and the yield row fails
there. S11 misses by about 2 dB at every corner, because the gate of 320
fingers, CIN and the pad load RFIN with about 1 pF. Both wait for the sizing
from the model.
