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
``benches/reference.spice``. The stability study of section 2 chose the
ground arrangement and the damping, the bias study of section 3 the VC
branch, and the sweep of section 5 the finger count, the choke, COUT and the
VC branch current, which ``mbark/volterra/sizing.py`` writes into
sizes.toml, and the input study of section 5.3 the input capacitor. Section
9 plans the layout against an estimate of its wiring and chooses the sizes
again with it, which added a gate stopper, changed the snubber and set COUT
and RT. Section 10 gives the drawn tile, its sign-off, and its paths against
the plan's.

Every figure below is from the schematic with the kit's models, without
extraction, and without mismatch except the yield row of section 4. Section
9 adds an estimate of the wiring to the schematic.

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

The chosen arrangement is that of trial 20: six groups of two 0.6 mm VSS
down-bonds, the snubber of 300 ohm and 10 um by 10 um (about 0.15 pF), and a
board choke of 2.5 nH, which the sweep of section 5 later set to 2.2 nH with
COUT of 31 um. Every trial file states COUT of 32 um, so that the table above
is reproduced at the committed sizes. It meets row stability at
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

With the sizes written by the sweep of section 5 and the input network of
section 5.3, ``signoff run signoff/driver.toml`` measures the rows of the
sparam, supply, ripple, p1db, imd3 and volterra benches on the schematic at
every corner. The figures of this section are those of the sizes before the
layout estimate; section 9.5 gives the rows at the sizes chosen with it. The schematic writes the stack as two devices with one middle net
(section 7). The least margin of each row and where it falls are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst value
     - Where
     - State
   * - s21
     - at least 10 dB
     - 10.31 dB
     - ss_hot, LS_max, IREF -10 %
     - met
   * - s11
     - at most -10 dB
     - -10.29 dB
     - ss_hot (-10.31 dB at ff_cold)
     - met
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
     - 0.90
     - ss_hot, 1.08 V, 40 samples
     - met, on the limit
   * - op1db
     - at least 0 dBm
     - 4.15 dBm
     - ff_cold at 1.08 V, IREF -10 %, LS_max
     - met
   * - op1db_yield
     - at least 0.9
     - 1 (least sample 1.96 dBm)
     - ff_cold, 1.08 V, 40 samples
     - met
   * - vds_0dbm
     - at most 1.5 V
     - 1.438 V
     - ff_cold, IREF -10 %, M2 drain to source
     - met
   * - iip3 (stretch)
     - at least 0 dBm
     - 5.00 dBm
     - ss_hot, IREF +10 %, LS_min
     - met
   * - vds_p1db (stretch)
     - at most 1.5 V
     - 1.738 V
     - ff_cold, IREF -10 % (1.821 V at IREF +10 %, section 8.5)
     - missed

The sideband and model rows are given in the supply-ripple model report,
section 6. Rows s21 and s11 hold by 0.31 and 0.29 dB, and the yield row at
ss_hot holds with no sample to spare (36 of 40), so the extracted netlist,
which adds gate and RFIN capacitance (section 2.1 of the plan), will decide
both.

5 Sizing sweep
==============

5.1 Method
----------

``mbark/volterra/sizing.py`` (``make sizing``) runs a fixed list of points:
the stack at 192, 256 and 320 fingers with M3 at 3, 4 and 5 fingers (a
mirror ratio of 64 in each case), a range of board chokes and COUT units,
and 72, 79 and 86 pmos output units into the VC diode. The runs of this
section used chokes of 2.2, 2.5, 2.8 and 3.1 nH and COUT units of 30 to
33 um (144 points) on the schematic; the grid and the netlist it judges were
changed for the layout estimate (section 9.5). The other sizes are those of
sections 2 and 3. Each row is judged at its own worst point, as given in the
following table, and the figures of every point are written to
``doc/sizing_sweep.csv``.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst point of the sweep
   * - s21
     - least over ss_hot, LS_max, IREF -10 %, both ends of LG
   * - s11, stability
     - greatest S11 and least mu over ff_cold, LS_min, both ends of LG and IREF
   * - idd
     - ff, 1.32 V, 85 C, IREF +10 %
   * - vc_margin, m1_margin, iref_headroom, reference_margin
     - least over tt, ss and ff at 1.08 V, -40 C and 85 C, both ends of IREF
   * - sideband
     - least of the model at ss_hot and at ss, 1.08 V, -40 C, 1 MHz ripple, 50 mV

The sideband of the sweep is the model's (``mbark/volterra/driver.py``,
described in the model report, section 5). A point that meets every row is
chosen by its least margin on S21 and S11. Where no point meets every row,
the point that misses the fewest rows is chosen, and among those the one
whose worst shortfall is least, counted in 1 dB for S21, S11 and the
sideband, 0.01 for mu, 0.1 mA for IDD and 5 mV for each margin. One point
took about 78 s on one core on the split schematic of section 7, and the
sweep of section 5.2 on the joined stack took under 3 minutes on 6 workers.

The sweep does not vary CB, CC, RB, the VC filter resistor, the mirror ratio,
the number of SRC bonds or the damping. The bypass arrays and resistors act
on the sideband alone, which the model puts at 46.3 dBc or more at every
point, 12 dB beyond its row. The ratio is held at 64 because IDD reaches
11.63 mA at the upper end of IREF. The bonds and the damping were fixed by
the stability study of section 2.

5.2 Result
----------

The sweep was run on the schematic of section 7 with CIN of three units
(section 5.3); it took under 3 minutes on 6 workers. Fourteen points meet
every row, all at 320 fingers. Stability (mu 1.000001), IDD (11.63 mA at
most) and the sideband (47.6 dBc at least) hold at every point. S11 and the
two bias margins still conflict through the finger count, as the following
table shows for COUT of 33 um and the choke of 2.5 nH.

.. list-table::
   :header-rows: 1

   * - Stack
     - VC units
     - S21 (dB)
     - S11 (dB)
     - vc_margin
     - m1_margin
     - Sideband
   * - 192 fingers
     - 79
     - 9.61
     - -13.46
     - -53.2 mV
     - 65.4 mV
     - 51.9 dBc
   * - 256 fingers
     - 79
     - 10.09
     - -11.64
     - 2.0 mV
     - 57.5 mV
     - 49.9 dBc
   * - 320 fingers
     - 79
     - 10.31
     - -10.31
     - 51.8 mV
     - 51.8 mV
     - 48.7 dBc

At the same current, fewer fingers lower the gate capacitance on RFIN, which
S11 needs, but they raise the current density of M1 and M2, so the VGS of M2
and the VDSsat of M1 rise. The sum of the two margins is about 104 mV at 320
fingers, 60 mV at 256 and 12 mV at 192, against the 100 mV the two rows
need, so only 320 fingers hold both.

The chosen point, written into sizes.toml, is the one with the largest least
margin on S21 and S11: 320 fingers with M3 at 5, a board choke of 2.5 nH, a
COUT unit of 33 um and 79 VC units. Its neighbours are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Point
     - S21 (dB)
     - S11 (dB)
     - IDD (mA)
     - vc_margin
     - m1_margin
     - Sideband
   * - chosen
     - 10.31
     - -10.31
     - 11.52
     - 51.8 mV
     - 51.8 mV
     - 48.67 dBc
   * - COUT 32 um
     - 10.44
     - -10.28
     - 11.52
     - 51.8 mV
     - 51.8 mV
     - 48.55 dBc
   * - choke 2.2 nH
     - 9.92
     - -10.42
     - 11.52
     - 51.8 mV
     - 51.9 mV
     - 49.06 dBc
   * - choke 2.8 nH
     - 10.51
     - -10.22
     - 11.52
     - 51.8 mV
     - 51.8 mV
     - 48.39 dBc
   * - 72 VC units
     - 10.24
     - -10.30
     - 11.51
     - 71.9 mV
     - 38.3 mV
     - 48.47 dBc
   * - 86 VC units
     - 10.36
     - -10.32
     - 11.54
     - 33.3 mV
     - 64.6 mV
     - 48.78 dBc

The sweep judges S11 at ff_cold; the sparam bench finds it worst at ss_hot
(-10.29 dB), 0.02 dB beyond. The first sweep on the joined stack, with CIN
of four units, chose the same stack and VC branch with a choke of 2.2 nH and
COUT of 33 um and missed only S11, by 0.03 dB (-9.97 dB); the CSV of that
run was replaced by this one, and this one by the sweep with the layout
estimate (section 9.5), which moved COUT to 31 um.

5.3 Input network
-----------------

The input network was tried by the trial files under
``benches/studies/input/``, run with the stability command of section 2.1
(``make input-study``) on the joined stack, with the choke of 2.2 nH and
CIN of four units under each trial's changes. The first four trials of the
table ran over COUT of 31 um (the sizes before the first sweep on the
joined stack), the rest over COUT of 33 um (that sweep's point) unless the
trial sets it. The
results, the greatest S11 and the least S21 over the three corners and
every condition, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Trial file
     - Change
     - COUT
     - S11 (dB)
     - S21 (dB)
   * - cin_half_320
     - CIN of 2 units
     - 31 um
     - -11.28
     - 9.29
   * - cin_half_256
     - CIN of 2 units, 256 fingers
     - 31 um
     - -12.51
     - 9.06
   * - cin_three_256
     - CIN of 3 units, 256 fingers
     - 31 um
     - -11.77
     - 9.62
   * - rt_60_256
     - RT of 60 ohm, 256 fingers
     - 31 um
     - -11.01
     - 10.52
   * - none
     - the first sweep's point
     - 33 um
     - -9.97
     - 10.24
   * - cin_three_320
     - CIN of 3 units
     - 33 um
     - -10.37
     - 9.92
   * - cin_three_cout_31_320
     - CIN of 3 units, COUT 31 um
     - 31 um
     - -10.31
     - 10.15
   * - cin_three_rt_55_320
     - CIN of 3 units, RT of 55 ohm
     - 33 um
     - -9.94
     - 10.25
   * - cin_three_rt_60_320
     - CIN of 3 units, RT of 60 ohm
     - 33 um
     - -9.50
     - 10.52
   * - rt_55_320
     - RT of 55 ohm
     - 33 um
     - -9.64
     - 10.56
   * - rt_60_320
     - RT of 60 ohm
     - 33 um
     - -9.23
     - 10.83

A smaller CIN buys S11 and costs S21, and a larger RT does the reverse.
CIN of three units with the output network retuned (COUT 31 um) was the
first trial to meet both rows, so sizes.toml takes CIN of three units and
the sweep of section 5.2 was run again over it to retune the choke and COUT.
The trials at 256 fingers fail vc_margin.

5.4 State of row s11
--------------------

Row s11 is met on the schematic at every corner, by 0.29 dB. On the split
schematic of section 7 it missed by about 2 dB and was recorded as out of
reach; that finding came from the schematic's diffusion areas, not from the
topology. The plan's allowance of 0.3 pF of extracted capacitance on the
gate and RFIN is not covered by the present margin, so the extracted
netlist may miss the row again.

5.5 Half-finger fault
---------------------

With the stack at half its fingers (160, trial ``benches/studies/fault/
half_fingers.toml``, run at the three corners), the mirror ratio halves as
well, and the least S21 over the bench's conditions falls as given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chosen sizes
     - Half fingers
     - Loss
   * - tt
     - 10.51 dB
     - 6.09 dB
     - 4.42 dB
   * - ss_hot
     - 10.31 dB
     - 5.79 dB
     - 4.52 dB
   * - ff_cold
     - 10.73 dB
     - 6.39 dB
     - 4.34 dB

The greatest S21 of the halved tile is 7.71 dB (ff_cold), below the 10 dB of
row s21 at every condition, so the fault will be caught on the schematic.
The loss is larger than the review's 3.8 dB, because the fault halves the
current with the fingers. It is now the [[fault]] half_fingers of
``driver.toml`` (``tests/faults/half_fingers.patch``, which changes
sizes.toml). With the sizes of section 10 it is caught by row s21 at
6.52 dB at ss_hot, the greatest of its 24 values 8.79 dB (section 10.2).

6 Model against a transient
===========================

The model of the chosen tile is held to the ripple bench's transient by the
volterra bench at three input levels, and the ripple bench's short form is
compared with the full 1 MHz case by ``make ripple-full``; both are given in
the supply-ripple model report, section 6. The run ``make driver-model`` at
the chosen sizes gave, at tt, 1 MHz and -20 dBm, 48.56 dBc from the model
and 48.09 dBc from the transient (47.6 s), a difference of 0.47 dB, with
the ripple bench at reltol 1e-4. At ngspice's default tolerance the same
transient had read 48.72 dBc, 0.66 dB high (supply-ripple model report,
section 6.5).

7 Schematic form of the stack
=============================

The cascode generator draws every finger pair as S-G1-M-G2-D with the
middle node as uncontacted diffusion, and shares each source and drain
column between neighbours. Its own subcircuit, which the primitive's LVS
reads, lists every pair as two single-finger devices with their own middle
node; the kit then counts each device's source and drain as the end
diffusions of an isolated device, so the 320 drain columns of the netlist
hold about 1.8 times the drawn drain area. The driver's schematic writes the
stack, the mirror M3 and the VC branch copy as two devices of N gates with
one middle net (``cascode.merged_subcircuit``). Every pair is the same, so
the middle nodes rest at one voltage and joining them changes no current
(``test_joined_middle_nodes_change_no_current``); the kit then counts shared
columns, as drawn, and the middle net's diffusion as contacted columns,
more than the drawn strips.

Both forms were run at the sizes of the earlier sizing (choke 2.2 nH, COUT
31 um, CIN of four units) with the sparam and supply benches, and the
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Split pairs
     - Joined stack
   * - least S21, tt / ss_hot / ff_cold
     - 10.38 / 10.11 / 10.68 dB
     - 10.66 / 10.47 / 10.82 dB
   * - greatest S11, tt / ss_hot / ff_cold
     - -7.98 / -7.93 / -8.00 dB
     - -10.02 / -9.97 / -9.94 dB
   * - bias margins at 1.08 V
     - equal to 1 uV
     - equal to 1 uV
   * - C2 of the compound device, tt
     - -108 fF/V
     - -85 fF/V
   * - model sideband, tt, 1 MHz
     - 47.35 dBc
     - 48.76 dBc
   * - transient of 15 ns, one core
     - 13.3 s
     - 0.73 s

The joined form runs 18 times faster, which the ripple bench needs to fit
its 120 mismatch samples into CI. The mismatch differs: the kit draws one
length and width deviation for a device, so the joined stack carries the
whole device's deviation where the split pairs average 320 draws; the
threshold and mobility terms scale with the total area in both. The
driver's LVS against the layout will need the middle nets joined, either
by the project's finger-merged extraction or by a strap in the layout; that
is open with the layout.

The stability arrangements of section 2 and the bias trials of section 3
were run on the split form. The bias trials are operating points, which
the table shows unchanged. The stability arrangements were not run again;
mu at the chosen sizes is 1.000001 at every corner on the joined form.

8 Compression, intermodulation and device voltage
=================================================

The p1db and imd3 benches run the driver's schematic with the package
model and the testbench reference, like the ripple bench. Their figures, the
accuracy of their records and the device voltage at ff_cold are given here.

8.1 Benches
-----------

``benches/p1db.sp`` drives one 2.4 GHz tone at 13 levels of available input
power: -30 dBm for the small-signal gain and 1 dB steps from -13 to -2 dBm.
Each level is a transient from its own operating point, recorded over 6
carrier periods after 5 ns. ``mbark/measure/p1db.py`` takes the fundamental of the
source's EMF and of RFLOAD from a coherent FFT, places the 1 dB compression
point between the first level whose gain has fallen 1 dB or more and the
level before, and refuses a sweep that never compresses or a bracket wider
than 1.1 dB. ``mbark/measure/stress.py`` finds every transistor inside the tile's
instance in the run's cells and takes the largest \|Vds\| or \|Vgd\| over each
record; vds_0dbm_v is interpolated where the output first reaches 0 dBm,
vds_p1db_v at the compression point, and pin_1v5_dbm, where the largest
voltage first reaches 1.5 V, is printed only where two levels bracket it.

``benches/imd3.sp`` drives two tones of -20 dBm each at 2.399 and 2.400 GHz
and records 1 us after 1 us of settling. ``mbark/measure/imd3.py`` takes both tones
and both third-order products from one coherent FFT and gives every figure
from the worse side.

8.2 Accuracy of the records
---------------------------

``make compression-study`` (``benches/studies/compression.py``) runs both
benches' decks with one setting changed at a time. Its run on the sizes of
section 5 gave the moves in the following table, against the benches as
written.

.. list-table::
   :header-rows: 1

   * - Change
     - op1db, tt / ff_cold
     - vds_0dbm, tt / ff_cold
     - iip3, tt
   * - settling doubled
     - +0.014 / +0.017 dB
     - +0.1 / +0.2 mV
     - +0.003 dB
   * - settling twentyfold (100 ns)
     - +0.079 / +0.095 dB
     - -0.2 / -0.4 mV
     - not run
   * - step halved
     - +0.028 / +0.029 dB
     - 0.0 / -0.1 mV
     - -0.011 dB
   * - record doubled
     - +0.004 / +0.005 dB
     - +0.1 / +0.2 mV
     - not run
   * - levels every 0.25 dB
     - +0.006 / +0.007 dB
     - -0.4 / -0.6 mV
     - not run
   * - reltol 1e-4 (p1db)
     - -0.001 / +0.004 dB
     - -0.4 / -0.5 mV
     - the bench's own
   * - default reltol 1e-3 (imd3)
     - the bench's own
     - the bench's own
     - -0.454 dB

The short record reads op1db about 0.1 dB below a record after 100 ns,
on the side of the row; the gate bias still moves slowly under a large
tone. The small-signal gain of the p1db bench agrees with an AC run of the
same deck at 2.4 GHz within 0.003 dB at tt (11.458 against 11.459 dB) and at
ff_cold (11.702 against 11.698 dB), a second simulation of the figure.

The imd3 bench needs reltol of 1e-4. At ngspice's default of 1e-3 each
step's unconverged residual pumped charge into the VCG net, whose 0.5 us
filter holds it: under one -20 dBm tone VCG climbed 2.3 mV in 1 us at 64
points a period and 12.4 mV at 128, and 0.15 mV at reltol 1e-4 with 128
points; with no tone it stayed within 0.05 mV. At the default tolerance
the products moved by up to 1.6 dB when the step was halved, and the two
sides differed by 0.5 dB; at 1e-4 the step halved moves iip3 by 0.011 dB
and the sides agree within 0.01 dB. Across -25, -20 and -15 dBm the lower
and upper products rise 3.08 and 3.06 dB a dB, so -20 dBm lies in the
third-order region. The ripple bench was first run once at tt and
ff_cold with reltol 1e-4 against its default, and its short form moved by
+0.01 and +0.02 dB. Its full 1 MHz case, with a record five times as long,
moved by -0.63 dB, so the ripple bench now runs at reltol 1e-4 as well
(supply-ripple model report, section 6.5).

8.3 Figures at every corner
---------------------------

``signoff sim signoff/driver.toml p1db --schematic`` and the same for imd3
gave the figures in the following table, each at the corner's own supply
unless 1.08 V is named. The p1db bench runs at IREF 135 uA and LS_max, and
the imd3 bench at IREF 165 uA and LS_min, the ends of section 8.5.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain
     - IP1dB
     - OP1dB
     - vds at 0 dBm
     - vds at P1dB
     - input at 1.5 V
     - IIP3
   * - tt
     - 10.51 dB
     - -4.65 dBm
     - 4.87 dBm
     - 1.283 V
     - 1.543 V
     - -5.45 dBm
     - 5.17 dBm
   * - tt, 1.08 V
     - 10.46 dB
     - -5.11 dBm
     - 4.35 dBm
     - 1.169 V
     - 1.390 V
     - -2.89 dBm
     - not run
   * - ss_hot
     - 10.31 dB
     - -4.81 dBm
     - 4.50 dBm
     - 1.130 V
     - 1.350 V
     - not reached
     - 5.00 dBm
   * - ff_cold
     - 10.74 dB
     - -4.61 dBm
     - 5.13 dBm
     - 1.438 V
     - 1.738 V
     - -9.04 dBm
     - 5.09 dBm
   * - ff_cold, 1.08 V
     - 10.65 dB
     - -5.50 dBm
     - 4.15 dBm
     - 1.210 V
     - 1.432 V
     - -4.20 dBm
     - not run

The transient gain of the p1db bench lies near row s21's worst value,
because both run at IREF -10 % and LS_max. Over 40 mismatch samples at
1.08 V, OP1dB ranged from 2.24 to 5.47 dBm at tt, 2.53 to 5.52 dBm at
ss_hot and 1.96 to 5.30 dBm at ff_cold; every sample met row op1db. At
ss_hot no level up to -2 dBm of input brings a device to 1.5 V, so the
input at 1.5 V is not printed there.

8.4 Device voltage at ff_cold
-----------------------------

In the five corner runs of section 8.3 every level names the
drain-to-source voltage of the cascode device M2 (xdut.xm12.xu1) as the
largest, except the -30 dBm level at ss_hot, where the VC diode's 0.86 V
leads. At ff_cold, 1.32 V, M2 carries 1.438 V while the tile delivers
0 dBm, 62 mV inside row vds_0dbm; at the corner's own compression point it
carries 1.738 V, so the stretch row vds_p1db is missed there and at tt
(1.543 V). At the bench's end every device stays within 1.5 V up to
-9.04 dBm of input at ff_cold and -5.45 dBm at tt. At the nominal IREF and
LS_min the same inputs were -9.96 and -6.45 dBm, and -2.64 dBm at ss_hot
(commit a9abee7). The device voltage at a given input rises with IREF
(section 8.5), so the input limit for the datasheet must be taken at
IREF +10 %, which neither run gives.

A hand check of the load, as review finding 2.3 asks: COUT of 33 by 33 um
at the kit's 1.5 fF/um2 and 40 aF/um of edge is 1.64 pF, whose reactance
against the 50 ohm load gives Q = 0.81 at 2.4 GHz and Rp = 50 (1 + Q^2) =
83 ohm. 0 dBm into Rp needs 0.41 V of peak swing, so the drain peaks near
1.73 V at 1.32 V, against the plan's 1.72 V at 80 ohm (plan, section 2.3);
the bench's 1.438 V across M2 then leaves about 0.29 V on the middle node
at that instant, inferred from the two figures, not read from the record.
The pad capacitance and the choke were left out of the hand figure.
Extraction will move the margin of 62 mV, and the row is measured again on
the extracted netlist.

8.5 Ends of the IREF and LS tolerance
-------------------------------------

The sparam bench judges both ends of the IREF tolerance and of LS, so the
p1db and imd3 benches were run at the same ends to find where their rows
are worst. The study runs each bench's own deck at IREF of 135, 150 and
165 uA and at the short and long end of LS, with LG at its short end as in
both benches. The figures below come from the two commands that follow,
each on the schematic in build/spice, and ``make tolerance-ends`` runs
both benches in one call.

::

   python benches/studies/tolerance_ends.py --benches p1db --jobs 4
   python benches/studies/tolerance_ends.py --benches imd3 --jobs 4

The p1db runs gave the figures in the following table (OP1dB and the
device voltage at 0 dBm out, in dBm and V).

.. list-table::
   :header-rows: 1

   * - IREF, LS end
     - ss_hot
     - ff_cold
     - ff_cold, 1.08 V
     - tt, 1.08 V
   * - 135 uA, LS_min
     - 4.585 / 1.1307
     - 5.260 / 1.4379
     - 4.166 / 1.2099
     - 4.372 / 1.1694
   * - 135 uA, LS_max
     - 4.499 / 1.1304
     - 5.131 / 1.4381
     - 4.150 / 1.2096
     - 4.347 / 1.1690
   * - 150 uA, LS_min
     - 5.073 / 1.1231
     - 5.770 / 1.4331
     - 4.624 / 1.2056
     - 4.836 / 1.1637
   * - 150 uA, LS_max
     - 5.037 / 1.1237
     - 5.684 / 1.4321
     - 4.647 / 1.2055
     - 4.869 / 1.1642
   * - 165 uA, LS_min
     - 5.452 / 1.1164
     - 6.217 / 1.4272
     - 4.993 / 1.2014
     - 5.209 / 1.1589
   * - 165 uA, LS_max
     - 5.473 / 1.1164
     - 6.174 / 1.4276
     - 5.053 / 1.2013
     - 5.295 / 1.1588

OP1dB follows the bias current, about 0.9 dB from one end of IREF to the
other, and is least at IREF -10 % and LS_max at all four points, 0.02 to
0.13 dB below LS_min. The device voltage at 0 dBm out is greatest at IREF
-10 %, 9 to 14 mV above IREF +10 %, and LS moves it by at most 0.4 mV. The p1db bench therefore runs at IREF 135 uA and LS_max, where
rows op1db, op1db_yield and vds_0dbm are judged at their worst end, within
0.4 mV for vds_0dbm. The stretch row vds_p1db runs the other way: at
IREF +10 % it was 1.4045, 1.8214, 1.4922 and 1.4493 V at the four points,
55 to 83 mV above the bench's end, and this figure is not printed by the
bench.

The imd3 runs gave the IIP3 figures in the following table, in dBm.

.. list-table::
   :header-rows: 1

   * - IREF, LS end
     - ss_hot
     - ff_cold
   * - 135 uA, LS_min
     - 4.994
     - 5.126
   * - 135 uA, LS_max
     - 5.270
     - 5.508
   * - 150 uA, LS_min
     - 4.992
     - 5.109
   * - 150 uA, LS_max
     - 5.382
     - 5.581
   * - 165 uA, LS_min
     - 4.996
     - 5.092
   * - 165 uA, LS_max
     - 5.498
     - 5.692

IIP3 is 0.28 to 0.60 dB lower at LS_min, where the degeneration is least,
and IREF moves it by less than 0.04 dB. The imd3 bench runs at LS_min and
IREF 165 uA, the least of the six at ff_cold and 0.005 dB above the least
at ss_hot. Each imd3 run took 210 to 640 s here, four at once on eight
cores shared with other work, against 148 s alone on one core.

9 Layout estimate
=================

The schematic's margins on S11, S21 and mu were smaller than what the layout
adds (design review, findings 6.1 to 6.5), and extraction gives no
inductance. The tile is therefore planned against an estimate of its wiring
before any device is placed, and the sizes are chosen again with that
estimate in the netlists.

9.1 Floorplan
-------------

The floorplan is part of ``mbark/driver/sizes.toml`` (``[floorplan]``). It
places every block by its lower-left corner on the frame of the pad centres,
adds the two unbonded probe pads RFIN (100, 0) and RFLOAD (600, 0), and
lists every metal segment that carries RF current with its metal, length and
width. The bonded pads stay where the stability study of section 2 put
them, so the ground pads are not next to the RF returns: the nearest two
(VSS9 and VSS10) are about 265 um from the middle of the stack, and the
farthest about 610 um. The sketch below is generated from sizes.toml by ``make pictures``
(``scripts/floorplan_sketch.py``); blocks are drawn at their generators'
bounding boxes and the paths, which the floorplan gives as lengths only, are
not drawn.

.. figure:: floorplan.svg
   :width: 100 %

   Floorplan of the driver tile, generated by ``make pictures``

The RF core sits on the south edge. The stack (the strapped stack of four
rows, 99.4 um by 30.6 um) has its source spine over the middle of a
TopMetal2 bar that joins the four SRC pads. CIN and RT lie between the RFIN
pad and the stack, with the gate stopper of section 9.4 between CIN and the
gate bus. COUT and the snubber sit beside the drain spine, and CC is split
into four shares of one 41 um unit above the stack's G2 spine. The VSS paths
run straight across a TopMetal1 plane, 150 um wide, from the middle of the
stack to each ground pad. The bias blocks lie north of the core.

9.2 Estimate
------------

``mbark/driver/parasitics.py`` turns every segment into an inductance by
Grover's formula for the partial self-inductance of a rectangular bar,
L = 2l(ln(2l/(w + t)) + 0.5 + 0.2235(w + t)/l) nH with l, w and t in cm,
into a resistance from the typical sheet resistance, and into a capacitance
to the substrate from the typical area and edge coefficients of the kit's
Magic extraction rules. The thicknesses and sheet resistances are those of
the SG13G2 Process Specification, sections 2.16 and 2.13. Every cmim bottom
plate that is not on VSS gets its Metal5 plate's capacitance, from the
plate the generator draws (26.2 fF for CIN's three units, 12.1 fF for COUT
before the sweep).

The estimate is split by where it applies. A port path (the source tree, the
drain to the RFOUT pad, the VSS plane to each ground pad) enters the package
include in series with its bond, and a segment that several bonds share is
written once on the node they share, so every signed-off bench carries it.
The pad capacitance moves to the pad's node. An inside path (the RFIN line,
the gate bus, the output, the snubber loop, the body and the CC shares) and
the plate capacitances go into the estimate netlist, which replaces the tile
netlist in the study and in the sizing sweep. The test of
``tests/test_floorplan.py`` holds a shared bus of four bonds, run in
ngspice, to 50 pH plus a quarter of 540 pH within 0.5 percent, and the
committed source tree raises LS_min at 2.4 GHz from 197.9 pH to 231.4 pH.

The paths of the committed floorplan are given in the following table, from
``python benches/studies/layout_estimate.py``. Each SRC and VSS bond is 0.5
to 0.7 nH with 0.02 to 0.05 nH of paddle via, and the RFOUT bond 0.6 nH in
series with the board choke.

.. list-table::
   :header-rows: 1

   * - Path
     - Kind
     - Metal, length x width
     - L
     - R
     - C
   * - src_drop
     - port, SRC to the bar
     - TopMetal2, 30 x 10 um
     - 12.8 pH
     - 0.033 ohm
     - 3.5 fF
   * - src_bar2, src_bar3
     - port, to SRC2 and SRC3
     - TopMetal2, 50 x 20 um
     - 20.7 pH
     - 0.028 ohm
     - 7.6 fF
   * - src_bar1, src_bar4
     - port, on to SRC1 and SRC4
     - TopMetal2, 100 x 20 um
     - 54.3 pH
     - 0.055 ohm
     - 14.0 fF
   * - drain_east, drain_north
     - port, to the RFOUT pad
     - TopMetal2, 190 and 275 x 10 um
     - 147.8 and 234.1 pH
     - 0.21 and 0.30 ohm
     - 18.6 and 26.7 fF
   * - vss_9, vss_10
     - port, nearest ground pads
     - TopMetal1, 264 to 266 x 150 um
     - 98.9 to 100.0 pH
     - 0.032 ohm
     - 255 to 257 fF
   * - vss_1 to vss_8, vss_11, vss_12
     - port, other ground pads
     - TopMetal1, 363 to 609 x 150 um
     - 156.6 to 321.2 pH
     - 0.044 to 0.073 ohm
     - 346 to 573 fF
   * - rfin_line
     - inside, RFIN pad to CIN
     - TopMetal2, 150 x 10 um
     - 109.8 pH
     - 0.165 ohm
     - 14.8 fF
   * - gate_bus
     - inside, gate stopper to the G1 spine
     - TopMetal1, 100 x 4 um
     - 80.4 pH
     - 0.45 ohm
     - 10.0 fF
   * - rfload_line
     - inside, COUT to the RFLOAD pad
     - TopMetal2, 160 x 20 um
     - 101.3 pH
     - 0.088 ohm
     - 21.6 fF
   * - cc_share1 to cc_share4
     - inside, G2 spine to each share
     - TopMetal1, 15 to 50 x 40 um
     - 2.4 to 15.6 pH
     - 0.007 to 0.023 ohm
     - 7.5 to 18.0 fF
   * - rfin_rt, rt_return, stack_body, cout_feed, snubber_feed, snubber_return
     - inside, short feeds
     - 10 to 20 um
     - 2.4 to 4.8 pH
     - 0.004 to 0.054 ohm
     - 1.5 to 20.3 fF

The estimate leaves out the stack's own wiring, which the extraction of its
library cell already gives (section 9.6).

9.3 Study
---------

``make layout-estimate-study`` (``benches/studies/layout_estimate.py``) runs
the sparam bench on the estimate netlist with the inside paths at twice their
computed inductance, at ff_cold, ss_hot and tt and all eight conditions, from
9.55 MHz to 209 GHz (50 points a decade, 2.4 GHz on the grid). It prints the
least mu at ff_cold, LS_min and LG_max over both ends of IREF, with its
frequency, the least mu above 1 GHz, S21 at ss_hot (IREF -10 %, LS_max) and
the worst S11, and fails unless mu holds at 1 or more. With ``--scale 1`` it
runs the netlist that the sizing sweep judges, and with ``--schematic`` the
schematic with the port paths alone, as ``signoff run`` does. A trial file is
laid over the sizes as in the stability study; its ``remove`` list drops
whole tables. The sparam bench of ``signoff run`` now prints mu_rf_min, the
least mu above 1 GHz, and its frequency beside mu_min.

9.4 Attempts
------------

Three arrangements were run before the sweep, each with the figures of the
three views in the following table. Their trial files are under
``benches/studies/layout/`` and pin the sizes before the sweep (320 fingers,
choke 2.5 nH, COUT 33 um, 79 VC units, RT 50 ohm). The commands were
``python benches/studies/layout_estimate.py TRIAL`` with ``--schematic``,
``--scale 1`` and no option.

.. list-table::
   :header-rows: 1
   :widths: 10 34 18 19 19

   * - Attempt
     - Arrangement
     - Schematic with port paths
     - Estimate, inside paths x 1
     - Estimate, inside paths x 2
   * - 1 (attempt1)
     - CIN and RT at the RFIN pad and a 245 um gate bus, COUT at the RFLOAD
       pad on a 150 um feed, CC shares on 52 to 102 um straps 10 um wide, VSS
       paths along the plane's edges (310 to 810 um, 80 um wide), snubber
       300 ohm and 10 um
     - mu 0.9600 at 5.0 GHz, S21 10.418, S11 -10.210 dB
     - mu 0.9441 at 5.3 GHz, S21 10.488, S11 -9.618 dB
     - mu 0.5734 at 38.0 GHz, S21 10.683, S11 -9.347 dB
   * - 2 (attempt2)
     - CIN beside the stack on a 20 um gate bus, RT at the end of a 250 um
       RFIN line, COUT beside the drain spine, CC on 10 um straps; VSS paths
       and snubber as in attempt 1
     - as attempt 1
     - mu 0.9410 at 5.0 GHz, S21 10.401, S11 -10.589 dB
     - mu 0.9411 at 5.0 GHz, S21 10.403, S11 -11.311 dB
   * - 3 (attempt3)
     - RFIN line 150 um, gate bus 100 um, a 5 ohm rppd gate stopper between
       CIN and the gate bus, snubber 200 ohm and 12 um, CC on straps of 15 to
       50 um, 40 um wide, VSS paths straight across a 150 um plane
     - mu at least 1, 1.0072 above 1 GHz; S21 9.781, S11 -10.340 dB
     - mu at least 1, 1.0009 above 1 GHz; S21 9.775, S11 -10.336 dB
     - mu at least 1, 1.0006 above 1 GHz; S21 9.818, S11 -10.627 dB

Attempt 1 failed mu in every view and S11 in the estimate. The dip near
38 GHz came from the CC straps: with them left out, mu went to 0.928 at
7.6 GHz. The dip near 5 GHz of the schematic view came from the VSS paths,
which add ground inductance: with every VSS path at half its length mu held
at 1. The following exploratory runs, made with short scripts on copies of
the sizes and not kept in the repository, chose the changes of attempt 3.

- An ideal resistor of 4 to 8 ohm in series with each CC share removed the
  38 GHz dip (mu 0.906 at 7.6 GHz left); CC straps of 10 to 40 um did the
  same without it.
- With 40 pH more between the tile's VSS and the bonds, mu was 0.9375 on the
  schematic; returning CC alone to an ideal ground brought it to 1, which
  no other return did, while CC returned to SRC gave 0.60 near 14 GHz.
- An ideal gate stopper of 5, 10 and 15 ohm on attempt 2 took the
  schematic's mu to 0.9756, 0.9875 and 0.9962 for S21 of 10.14, 9.86 and
  9.58 dB. Straight VSS paths (363 to 609 um) gave 0.9824 alone.
- On the estimate of attempt 1 with that ideal 8 ohm damping, a snubber of
  150 to 600 ohm and 10 to 24 um held mu only at 150 ohm with 16 and 24 um,
  where S21 fell to 9.37 and 8.40 dB.

Attempt 3 holds mu in every view but misses S21 by about 0.2 dB, which the
sweep of section 9.5 was run to recover.

9.5 Sizing sweep and input study with the estimate
--------------------------------------------------

``make sizing`` now judges every point on the estimate netlist (inside paths
at their computed inductance) with the port paths in the package include. Its
grid was moved to chokes of 1.6 to 2.8 nH and COUT units of 31 to 37 um,
because the drain path adds about 0.38 nH to the choke's bond: 180 points,
which took 14 min 20 s and 8 min 48 s on 6 workers in two runs. The first run,
with RT of 50 ohm, chose 320 fingers, the choke of 2.5 nH, COUT of 31 um and
79 VC units and met every row, S21 by 0.019 dB.

The input trials of section 5.3 were then run through the study with
``--scale 1``. RT of 55 and 60 ohm raised S21 at ss_hot to 10.341 and
10.610 dB and took S11 to -10.170 and -9.866 dB, so RT was stepped by 1 ohm
(``rt_52_320`` to ``rt_55_320``), as given in the following table.

.. list-table::
   :header-rows: 1

   * - RT
     - S21 at ss_hot, x 1
     - S11 worst, x 1
     - S21 at ss_hot, x 2
     - S11 worst, x 2
   * - 50 ohm
     - 10.019 dB
     - -10.223 dB
     - 10.064 dB
     - -10.510 dB
   * - 52 ohm
     - 10.157 dB
     - -10.216 dB
     - 10.203 dB
     - -10.517 dB
   * - 53 ohm
     - 10.215 dB
     - -10.206 dB
     - 10.261 dB
     - -10.512 dB
   * - 54 ohm
     - 10.279 dB
     - -10.190 dB
     - 10.325 dB
     - -10.502 dB
   * - 55 ohm
     - 10.341 dB
     - -10.170 dB
     - 10.387 dB
     - -10.487 dB

RT of 53 ohm balances the two margins and was written into sizes.toml by
hand, and the sweep was run again with it. It chose the same point: S21
10.215 dB, S11 -10.206 dB, mu 1.000001 (1.0009 above 1 GHz), IDD
11.45 mA, vc_margin 51.8 mV, m1_margin 52.0 mV, reference_margin 53.3 mV
and a model sideband of 48.3 dBc, every row met. The study at twice the
inside inductance gives mu of 1.0006 or more above 1 GHz up to 209 GHz,
S21 10.261 dB and S11 -10.512 dB. ``doc/sizing_sweep.csv`` holds this run.

``signoff run signoff/driver.toml`` on the schematic with the port paths
(the sizes of commit 5e3385e, 8 cores, 6 min 24 s) gave the figures in the
following table beside those of the run before the estimate (CI of
b901f7d). The clean-clone CI of 5e3385e gave the same figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Before the estimate
     - With the port paths
   * - s21
     - 10.307 dB
     - 10.222 dB
   * - s11
     - -10.286 dB
     - -10.209 dB
   * - stability
     - 1.000001
     - 1.000001
   * - op1db
     - 4.150 dBm
     - 4.449 dBm
   * - sideband
     - 46.91 dBc
     - 45.84 dBc
   * - idd
     - 11.52 mA
     - 11.45 mA
   * - vds_0dbm
     - 1.438 V
     - 1.454 V
   * - s21_yield
     - 0.900
     - 0.975
   * - volterra_agreement
     - 0.569 dB
     - 0.880 dB
   * - iip3 (stretch)
     - 4.996 dBm
     - 5.192 dBm
   * - sideband_stretch
     - 46.91 dBc, met
     - 45.84 dBc at ff_cold, missed

Every binding row is met on the schematic. The stretch row sideband_stretch
falls below 46 dBc at ff_cold, where the short form read 0.94 dB low against
the full 1 MHz case (supply-ripple model report, section 6); the cause of the
1.06 dB drop among the gate stopper, the snubber, COUT, RT and the port paths
was not separated. The stretch row vds_p1db rose from 1.738 to 1.784 V.

9.6 The stack's own wiring
--------------------------

The estimate follows the plan's list and leaves out the wiring inside the
stack, which the extraction of cascode_s320r4 already gives (without planes,
491 fF in all, 126 fF on G1, primitive report, section 2.1). The study's
``--wiring`` option extracts the library cell drawn at the stack's sizes with
``signoff extract`` and writes its capacitors into the stack's subcircuit. At
the chosen point it gives the figures in the following table.

.. list-table::
   :header-rows: 1

   * - View
     - Least mu above 1 GHz
     - S21 at ss_hot
     - S11 worst
   * - inside paths x 1, with the stack's wiring
     - 0.9937
     - 9.575 dB
     - -9.417 dB
   * - inside paths x 2, with the stack's wiring
     - 0.9862
     - 9.649 dB
     - -9.668 dB

S21, S11 and mu all fail with it. The capacitance on G1 alone costs 0.43 dB
of S21 and 0.73 dB of S11, and that on the drain takes mu to 0.990
(exploratory runs as in section 9.4). The input trials with ``--wiring``
did not recover both: CIN of two units met S11 (-10.156 dB) at 8.98 dB of
S21, and RT of 55 and 60 ohm gave S21 of 9.70 and 9.96 dB at S11 of -9.38
and -9.11 dB. The G1 wiring is mostly the poly bars and Metal1 straps of
320 gates over field oxide, so it scales with the finger count at a given W;
fewer and wider fingers, or poly heads in place of a continuous bar, are the
levers left for the tile. The miss is listed in ``signoff/pending`` with
these figures, under the row mbark:driver:layout.

10 Drawn tile
=============

``mbark/driver/layout.py`` draws the tile from sizes.toml (``make build``
writes ``build/gds/driver.gds``). Every device is an instance of the
primitive cell that ``mbark/driver/netlist.py`` generates for its block,
placed at its ``[[floorplan.block]]`` corner. The assembly itself draws
only pads, wires, via stacks, the guard ring and the VSS plane. It refuses
a floorplan whose pad overlaps a block, whose blocks overlap, or which lacks
a path that it draws (``tests/test_layout.py``).

10.1 Assembly
-------------

The picture below is rendered from the GDS by ``make pictures``
(``scripts/render_gds.py``, with the top cell's labels). It shows the tile
as drawn now, with the stack's planes and the RFOUT pad at the south end of
the east edge (section 14) and the cascode gate's supply term north of the
bias row (section 15); the text of this section describes the tile of
4a6d361. The pads on the south edge are, from west to east, RFIN, SRC1 to
SRC4 and RFLOAD. RFOUT is on the east edge, and the other twelve pads are
VSS1 to VSS12. VDD and IREF
are labelled on Metal4 at the north and west edges of the tile.

.. figure:: driver_tile.png
   :width: 100 %

   The driver tile, from ``build/gds/driver.gds`` by ``make pictures``

The arrangement is as follows.

- The source spine of the stack rises to TopMetal2 and drops 30 um wide onto
  a TopMetal2 bar, 22 um wide, that joins the four SRC pads.
- The drain spine rises to TopMetal2 and runs 20 um wide east along the
  stack, north, and into RFOUT. COUT and the snubber sit under the drain
  line, each with its own Metal5 tab to the plane.
- The G2 spine goes through Metal3 islands to a Metal4 plate, and from there
  to a TopMetal1 strap over the four CC shares. These are placed as a block of
  two by two above the stack, with their top plates bridged. This departs
  from the plan's "one share against each row's gate strap"; the cost is
  given in section 10.3.
- CIN and RT lie between the RFIN pad and the stack, and the gate stopper
  drives the G1 bus on Metal2.
- The bias blocks lie north of the stack inside the ring. Metal3 runs
  north-south and Metal4 east-west in them.
- One guard ring, 1 um wide, surrounds every block, and every block's own
  ring is tied to it.
- VSS is a TopMetal1 plane of 620 by 605 um. It is kept 5 um from the
  RF TopMetal2, and every ground pad joins it through a TopMetal2 tab and
  TopVia2 outside the pad opening. Slits 3 um wide leave no part of the
  plane 30 um wide (Layout Rules, section 7.3).

The mirror copies (driver_mirror, driver_vc_copy) are drawn with a private
middle net for each finger pair. The schematic now writes them the same way,
since LVS compares the two, and the CC array is written as four one-unit
shares, XCC1 to XCC4.

10.2 Sign-off of the tile
-------------------------

The tile is signed off in ``signoff/tile.toml``: drc on the kit's deck, lvs
against ``build/spice/driver.spice``, pex, and the geometry bench on the
tile. The bench's ring_closed item checks for one closed loop in Activ, pSD
and Metal1 around every block cell. Its bypass_present item checks that every
cmim array of the schematic is placed with its unit count, the CC array in
its four shares, and that Magic's netlist holds the same MIM units, size for
size. Metal density is not checked on the tile. The tile is a block of a
shuttle die, fill is added at the chip level, and density is judged over the
whole die. A full ``signoff run signoff/tile.toml`` on this commit gave the
results in the following table.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - pass, the kit's main deck and its recommended rules
   * - lvs
     - pass; the layout and the schematic match
   * - pex
     - pass; 2099 fF of wiring capacitance, no resistors (parasitics "c")
   * - tile_ring_closed, tile_bypass_present
     - 1 and 1
   * - strap_open (G2 strap of one row of the stack opened)
     - caught by lvs: 17 transistors in the layout against 16
   * - ring_cut (every guard ring cut by 0.1 um, under Act.b)
     - caught by drc (Cnt.g, contacts left in the gap) and by
       tile_ring_closed (0)

The locked rows ring_closed and bypass_present of ``driver.toml`` are
measured in tile.toml under the project rows tile_ring_closed and
tile_bypass_present, by the same bench with the same limits.
``driver.toml`` still runs its rows on the schematic. With the layout set
there, every row would run on Magic's netlist, in which each of the stack's
640 fingers is its own device, and the transient benches do not fit CI on
it. The finger-merged netlist that lets ``driver.toml`` take the layout is
the next step. The half_fingers fault (the stack at 160 fingers) is a fault
of ``driver.toml``. On the schematic it is caught by row s21, at 6.52 dB at
ss_hot.

10.3 Drawn and planned paths
----------------------------

``layout.py`` writes the segments it drew to
``build/layout/driver_paths.toml`` in the schema of ``[[floorplan.path]]``.
``make build`` writes the package include from them, so
``signoff run signoff/driver.toml`` on the schematic carries the drawn port
paths. ``make layout-estimate-study`` runs the estimate netlist on them
(``--paths``) and prints the inductance of each path in both plans, by the
Grover formula of section 9.2. The table below gives the paths whose drawn
inductance differs from the planned one by more than 10 pH. Every VSS path
is a straight line from the middle of the stack to its pad, as planned, and
these lie between 80 % and 127 % of the planned value.

.. list-table::
   :header-rows: 1

   * - Path
     - Planned
     - Drawn
     - Why
   * - src_drop
     - 12.76 pH
     - 19.48 pH
     - 53.6 um from the middle of the source spine to the bar, not 30 um
   * - src_bar2, src_bar3
     - 20.72, 20.72 pH
     - 3.08, 42.38 pH
     - the drop lands next to SRC2, not halfway between SRC2 and SRC3
   * - drain_east, drain_north
     - 147.84, 234.05 pH
     - 81.94, 318.88 pH
     - a shorter run along the stack and a longer one north to RFOUT
   * - gate_bus
     - 80.40 pH
     - 20.87 pH
     - 29.6 um of Metal2, not 100 um
   * - rfload_line
     - 101.28 pH
     - 18.36 pH
     - COUT is placed next to RFLOAD
   * - cc_share1 to cc_share4
     - 2.37, 2.37, 15.55, 15.55 pH
     - 15.56, 41.73, 41.73, 72.45 pH
     - the shares sit in a block of two by two; the route runs from the G2
       spine to each plate's middle

The first layout drew the source drop and the drain line 10 um wide. With
those widths, the schematic with the drawn port paths gave 10.110 dB of S21
at ss_hot and 0.725 for s21_yield, a miss (a whole
``signoff run signoff/driver.toml`` on the layout of 6d5093e, with the
drawn paths in the package include). The study's ``--schematic`` view, on
copies of the drawn paths with the widths changed, gave the figures in the
following table. The layout now draws both wider.

.. list-table::
   :header-rows: 1

   * - Source drop
     - Drain line
     - S21 at ss_hot
     - S11 worst
   * - 10 um
     - 10 um
     - 10.110 dB (the signoff run above)
     - -10.273 dB
   * - 30 um
     - 10 um
     - 10.190 dB
     - -10.216 dB
   * - 10 um
     - 20 um
     - 10.166 dB
     - -10.246 dB
   * - 30 um
     - 20 um
     - 10.246 dB; 10.249 dB as drawn
     - -10.190 dB; -10.185 dB as drawn

The sums of the port paths then come to 170 pH on SRC against 163 pH
planned, and 401 pH on the drain against 382 pH. A whole ``signoff run
signoff/driver.toml`` on the widened layout (8 cores, 9 min 24 s) gave the
figures in the following table, beside those with the planned port paths
(section 9.5). Every binding row holds on the schematic, and the half_fingers
fault is caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Planned port paths
     - Drawn port paths
   * - s21
     - 10.222 dB
     - 10.249 dB
   * - s11
     - -10.209 dB
     - -10.185 dB
   * - stability
     - 1.000001
     - 1.000001
   * - op1db
     - 4.449 dBm
     - 4.552 dBm
   * - sideband
     - 45.84 dBc
     - 45.76 dBc
   * - idd
     - 11.45 mA
     - 11.47 mA
   * - vds_0dbm
     - 1.454 V
     - 1.456 V
   * - s21_yield
     - 0.975
     - 0.925
   * - volterra_agreement
     - 0.880 dB
     - 0.898 dB

The margins of the drawn run are vc_margin 51.8 mV, m1_margin 51.9 mV and
reference_margin 53.3 mV. The stretch rows stand as before: sideband_stretch 45.76 dBc at ff_cold
(missed), iip3 5.24 dBm, and vds_p1db 1.794 V (missed).

The study's figures for each view are given in the following table
(``python benches/studies/layout_estimate.py --paths
build/layout/driver_paths.toml`` with the option named, at ff_cold, ss_hot
and tt, on this commit).

.. list-table::
   :header-rows: 1

   * - View
     - Least mu above 1 GHz
     - S21 at ss_hot
     - S11 worst
   * - planned paths, inside x 2 (section 9.5)
     - 1.000570
     - 10.261 dB
     - -10.512 dB
   * - drawn port paths only (``--schematic``)
     - 1.004913
     - 10.249 dB
     - -10.185 dB
   * - drawn, inside x 1 (``--scale 1``)
     - 0.970091 at 79.5 GHz
     - 10.211 dB
     - -10.263 dB
   * - drawn, inside x 2 (``--scale 2``)
     - 0.928739 at 52.5 GHz
     - 10.259 dB
     - -10.613 dB
   * - drawn, inside x 1, with the stack's wiring (``--wiring``)
     - 0.981585 at 63.1 GHz
     - 9.522 dB
     - -9.500 dB

The loss of mu comes from the CC share loop. A copy of the drawn paths with
the four cc_share paths set back to the plan's lengths and widths
(exploratory run, ``--scale 2``) gave mu of 1.001618 above 1 GHz. The
other drawn paths hold mu. This holds for the estimate netlist with its
inside paths doubled, near 52 GHz. It does not explain the dips of the
extracted netlist near 5.8 and 19 GHz, which hold no cc_share inductance
(section 12.2). Section 9.6 already found that S21 and S11 miss
with the stack's own wiring. The drawn paths take S21 from 9.575 to
9.522 dB there.

10.4 Magic's netlist
--------------------

``signoff sim`` of the sparam bench at tt on Magic's netlist of the tile
(capacitance only, with the drawn port paths in the package include) used a
scratch copy of ``driver.toml`` with the layout set. That copy is not kept.
The run took 2 min 49 s on 8 cores (19 core-minutes) and gave the following
figures.

- S21 from 8.935 to 10.373 dB (row s21 missed)
- S11 from -9.022 to -8.357 dB (row s11 missed)
- least mu 0.9698 (row stability missed)
- s21_yield 0 at 1.08 V

The miss is larger than the estimate's because Magic's netlist holds the
wiring of every block and the plane, and not only that of the stack. These
figures are listed in ``signoff/pending`` under mbark:driver:layout. The
rows are to be met on the finger-merged extraction by design changes, with
the CC loop and the G1 wiring as the first levers. The trace of section 12.2
found otherwise for mu: the extraction's dips run through the tile's ground
inductance and the drain's coupling, not a CC share loop.

11 Extracted netlist
====================

From this revision the driver's rows run on the extracted tile, and the
tile's drc, lvs, pex, geometry bench and layout faults moved from
``signoff/tile.toml`` (section 10.2, removed) into ``signoff/driver.toml``.
``signoff/driver.toml`` sets the tile's layout and names as its ``extracted``
netlist Magic's extraction with the parallel fingers merged. ``make build``
(``scripts/build_driver.sh``) writes the schematic, the layout and the
package include, has ``signoff extract`` write Magic's netlist, and merges
it. Magic writes each of the stack's 640 fingers as its own device, so that
one transient of the split stack took 165 s per 100 ns on one core, which
does not fit CI.

11.1 Merged netlist
-------------------

``mbark/driver/merge.py`` merges the transistors that share model, gate,
bulk, the drain and source pair (in either order), length, finger width and
every other parameter. Each set becomes one instance with the summed width
and finger count ``ng``, and the summed diffusion areas and perimeters. Those
of a turned finger are summed on its other side. The kit's model takes given
``ad``, ``as``, ``pd`` and ``ps`` as the device's totals. Capacitors,
resistors, cmim units and rppd bodies are written as Magic gave them. Each
merged transistor takes the name of its schematic device (``xm12_xl1`` for
the stack's M1), so that the supply bench can probe it. On the
capacitance-only extraction of the tile the merge writes 19 transistors for
Magic's 834, and keeps the 163 capacitors and 13 resistors. The extraction
with wire resistance is reduced as in section 11.4. signoff's pex accepts it: it matches the schematic and
holds more than half of Magic's capacitance.

11.2 Gate fringe of merged fingers
----------------------------------

The first merged netlist gave up to 1.43 dB more S21 than Magic's netlist,
and 1.57 dB lower S11 (``make merged-check`` at tt, sparam only). A device of
``ng`` fingers and the same fingers as separate devices draw the same drain
current to five digits. The merged device has less gate capacitance, by a
fixed amount that does not change with bias. The kit gives the outer fringe
capacitance as ``cfrw = 2e-16 / ng`` for sg13_lv_nmos and ``1e-16 / ng`` for
sg13_lv_pmos (``sg13g2_moslv_parm.lib``, rfmode 0). A device of ng fingers
therefore carries the fringe of one finger, while Magic's netlist gives every
finger its own.

By hand, N fingers of width W_f lose 2 · cfrw · W_f · (N - 1) when merged.
For 2 um nmos fingers that is 0.80 fF · (N - 1), and for 20 um pmos fingers
4.0 fF · (N - 1). The AC runs of the following table measured Cgg of N
separate fingers less that of the merged device, at tt with VGS 0 V and
VDS 0.2 V.

.. list-table::
   :header-rows: 1

   * - N
     - nmos, 2 um by 0.13 um
     - pmos, 20 um by 0.5 um
   * - 2
     - 0.796 fF
     - 4.003 fF
   * - 4
     - 2.388 fF
     - 12.009 fF
   * - 8
     - 5.572 fF
     - 28.021 fF
   * - 16
     - 11.940 fF
     - 60.045 fF

Each figure is (N - 1) times 0.796 fF or 4.003 fF. For eight nmos fingers
the difference was 5.572 fF at four bias points from VGS 0 to 1.2 V.
The merge therefore puts the missing fringe back as capacitors from gate to
drain and from gate to source, each cfrw · W_f · (N - 1): 127.6 fF on each
side of each stack device. ``tests/test_merge.py`` checks the value by hand
and, by a second simulation, that eight fingers and the merged device with
its fringe agree within 0.5 % in Cgg. This follows Magic's netlist, which
signoff names as the one to characterise. The kit's multi-finger form (the
schematic's) has less gate capacitance. Which of the two silicon follows
was not measured here.

11.3 Second simulation
----------------------

``make merged-check`` (``benches/studies/merged_check.py``) runs the sparam
bench at every corner and condition, and the p1db (tt, 1.08 V) and ripple
(tt) benches, on the merged netlist and on Magic's, both with the package
include of the extracted tile. The run on this revision (6 workers) gave
the largest differences in the following table. All 74 figures are within
their limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Largest difference
     - Where
   * - S21
     - 0.05 dB
     - -0.0018 dB
     - ff_cold, IREF -10 %, LS_min, LG_min
   * - S11
     - 0.05 dB
     - +0.0089 dB
     - ss_hot, IREF -10 %, LS_max, LG_min
   * - mu_min
     - 0.002
     - -0.0007
     - ff_cold, IREF +10 %, LS_min, LG_min
   * - OP1dB
     - 0.2 dB
     - +0.0052 dB
     - tt, 1.08 V
   * - sideband
     - 0.2 dB
     - -0.0024 dB
     - tt

The runs took the times in the following table, each on one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Merged
     - Magic's
   * - sparam, one corner (8 conditions)
     - 1.9 to 3.6 s
     - 39.6 to 42.5 s
   * - p1db, tt at 1.08 V
     - 35.8 s
     - 226.3 s
   * - ripple, tt
     - 40.3 s
     - 305.8 s

11.4 Wire resistance
--------------------

``signoff extract signoff/driver.toml -D extracted= -D parasitics=rc`` wrote
an extraction with wire resistance (4732 resistors, 860 devices, 28 s). The
same sparam runs compared it with the capacitance-only extraction
(``merged_check.py --merged build/extracted/driver.spice --magic
build/extracted/rc/driver.spice --labels c rc --sparam-only``, both Magic's
own). The resistance moves every figure past the limits of the second
simulation:

- S21 falls by 0.67 to 0.82 dB (largest at ff_cold, IREF +10 %, LS_min,
  LG_max)
- S11 falls by 0.28 to 0.34 dB (it improves)
- mu_min rises by up to 0.020 (0.9886 to 1.0000 at tt, IREF -10 %, LS_min,
  LG_max)

Only 11 of the 72 figures, all of them mu_min, were within the limits. Most
of the resistance lies in the source, drain and bulk wiring: of Magic's
4732 resistors, the gate net g1 has 17.

The signed-off netlist therefore carries the resistance.
``mbark/driver/reduce.py`` reduces each net's resistor network onto the
merged terminals, and the merge writes one resistor between each pair of
terminals of a net. The two attempts are given in the following table, each
against Magic's own extraction with resistance (sparam at the three corners,
``merged_check.py --merged build/extracted/rc/driver_merged.spice --magic
build/extracted/rc/driver.spice --sparam-only``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reduction
     - Largest S21, S11, mu_min difference
     - Figures within limits
   * - 1
     - Schur complement with every merged terminal's finger nodes shorted
     - +0.282 dB, +0.068 dB, 0.0000
     - 37 of 72
   * - 2
     - equal currents spread over each terminal's finger nodes, and the
       mean voltage of those nodes (negative pair conductances kept)
     - -0.0061 dB, +0.0092 dB, 0.0000
     - 72 of 72

Shorting the fingers puts their wires in parallel, which understates the
resistance that equal finger currents meet. For two fingers fed through
r1 and r2, the shorted form gives r1 r2 / (r1 + r2), and equal currents
give (r1 + r2) / 4. ``tests/test_merge.py`` checks the second at 2 and
6 ohm in both orders. The averaged form gives a few negative conductances
between terminals of VSS, VDD, vcn, vcg and IREF. The largest is -0.137 S
on VSS, against 97.8 S in all. They are written as they are, since the
network as a whole stays passive. A capacitor on an inner node of a net is
shared among the terminals by the node's weights, taken with the terminals'
nodes shorted. The shared middle diffusion of the stack makes the lower
device's drains and the upper device's sources the same nodes, so the middle
net is one node and its resistance is left out.

With ``-D parasitics=rc`` the merged extraction with resistance holds 19
transistors, 1011 reduced resistors (and Magic's 13 that tie floating
nodes), 751 capacitors of Magic's shared onto the terminals and 10 of gate
fringe. signoff's pex accepts it, with 3317 fF and 1024 resistors of
wiring. The whole second simulation on it (``make merged-check`` after a
build with rc, 6 workers, 43 min) gave 74 of 74 figures within limits:
S21 -0.0062 dB, S11 +0.0092 dB, mu_min 0.0000, OP1dB -0.0003 dB and the
sideband +0.0073 dB at their largest.

CI still signs off on the capacitance-only merged netlist
(``parasitics = "c"`` in ``driver.toml``). On the one with resistance the
ripple bench took 303 s and the p1db bench 191 s a run. On the
capacitance-only one they took 40 s and 36 s. Both pairs of times come
from ``merged_check.py`` runs, but the machine was more heavily shared
during the rc run. With 123 ripple runs and 125 p1db runs, the rc netlist
does not fit CI. A whole ``signoff run signoff/driver.toml`` with rc took
46 min on 8 cores, shared with the second simulation. It gave S21 8.276 dB,
S11 -8.858 dB and mu 1.000001 at their worst. Against the capacitance-only
run of section 11.6 that is 0.67 dB less S21, and mu is met. Its supply
rows gave no value, because the merge then named the transistors only on
capacitance-only nets. That is mended, and the supply rows on rc were not
run again. Why the reduced netlist slows the transients this much was not
found. The rows are therefore judged on a netlist whose S21 is about
0.7 dB higher than with resistance, and whose mu is lower. This is listed
in ``signoff/pending`` under mbark:study:rc.

11.5 Estimate against Magic's capacitance
-----------------------------------------

``python benches/studies/net_capacitance.py`` compares the capacitance of
each RF net in the estimate of section 9.2 with the total that Magic's
netlist hangs on the net. The estimate is taken with the drawn paths, the
cmim bottom plates, the pads at 31 fF, and the stack's own wiring from
cascode_s320r4. The comparison is given in the following table.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Magic
     - Magic / estimate
   * - RFIN
     - 75.4 fF
     - 105.9 fF
     - 1.40
   * - G1
     - 129.9 fF
     - 151.1 fF
     - 1.16
   * - VCG
     - 215.0 fF
     - 239.7 fF
     - 1.11
   * - RFOUT
     - 307.9 fF
     - 359.3 fF
     - 1.17
   * - SRC
     - 370.8 fF
     - 356.4 fF
     - 0.96
   * - RFLOAD
     - 42.1 fF
     - 52.1 fF
     - 1.24

The estimate misses 10 to 40 % on every net but SRC. Magic also counts
coupling between nets, such as RFIN to G1C (8.7 fF) and RFOUT to SRC
(67 fF), which the estimate does not hold. The bond pad extracted alone
(pad_80) holds 30.67 fF, against the 30.7 fF of the hand figure of section 1
and the 31 fF of the benches. On the extracted tile the package include
(``package --extracted``) holds no pad or path capacitance, since Magic's
netlist has both, and keeps the paths' inductance and resistance.

11.6 Rows on the merged extraction
----------------------------------

A whole ``signoff run signoff/driver.toml`` (8 cores, 9 min 37 s, on the
capacitance-only merged extraction) ran every row on the merged extraction. The rows are set beside
the schematic with the drawn port paths (section 10.3) in the following
table.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Merged extraction
     - Worst point on the extraction
   * - s21
     - 10.249 dB
     - 8.945 dB, missed
     - ss_hot
   * - s11
     - -10.185 dB
     - -8.535 dB, missed
     - ss_hot
   * - stability
     - 1.000001
     - 0.9797, missed
     - ff_cold
   * - op1db
     - 4.552 dBm
     - 4.437 dBm
     - ff_cold, 1.08 V
   * - sideband
     - 45.76 dBc
     - 46.20 dBc
     - ff_cold
   * - idd
     - 11.47 mA
     - 11.47 mA
     - ff_cold, 85 C
   * - vds_0dbm
     - 1.456 V
     - 1.451 V
     - ff_cold
   * - s21_yield
     - 0.925
     - 0, missed
     - every corner at 1.08 V
   * - vc_margin, m1_margin, reference_margin
     - 51.8, 51.9, 53.3 mV
     - 51.8, 51.9, 53.3 mV
     - ss_hot 85 C, tt -40 C, ff_cold 85 C
   * - ring_closed, bypass_present
     - (layout)
     - 1 and 1
     - 
   * - volterra_agreement, sideband_slope
     - 0.898 dB, met
     - not measured
     - 

The gain, the match and mu miss on the extraction. The extraction's
capacitance adds to that of the stack's wiring (section 9.6). The CC loop as
drawn was first named here as a cause of the mu miss, from section 10.3, but
the extracted netlist holds no cc_share inductance: section 12.2 traces the
dip near 5.8 GHz to CC with the tile's whole ground inductance in series, and
the dip near 19 GHz to the drain's coupling into the stack's lower half. The design changes that
recover the rows are the next step. The volterra bench builds its model
from the schematic's subcircuits of the stack, COUT and the snubber, and the
flat extracted netlist has none. Its driver figures are therefore left
unprinted, while the reference stage's figures still stand (volterra_reference
0.091 dB). The half_fingers fault can catch nothing while row s21 already
misses without it. It is listed in ``signoff/pending``, and so are the rows
that miss.

12 Loss study
=============

``make loss-study`` (``benches/studies/loss.py``) runs the sparam bench at
ss_hot and ff_cold on the capacitance-only merged extraction, with the
package include of the extracted tile, and changes one group of parasitics
at a time. Each change is written to copies of the netlist and the include
in the row's own folder under ``build/study/loss``. A capacitance group
removes wiring capacitors of Magic's netlist. The gate fringe that the merge
adds (``Cfr_*``, section 11.2) and the devices are never removed. An
inductance set to none is replaced by a 0 V source, and a coupling K that
names it is left out. A series resistance is placed between the tile's port
and the include's elements on that node. A group that names no net or
element of the netlist, or that removes nothing, stops the run. The groups
are defined in a table at the top of the script.

The tile's internal nets keep the schematic's names in Magic's netlist
(``g1c``, ``g1``, ``vcg``, ``xm12_m`` for the middle node of the stack,
``sn`` for the snubber), and the tile's VSS is one node. The package include
of this tile holds the on-tile paths ``LT_src_*``, ``LT_drain_*`` and
``LT_vss_1`` to ``LT_vss_12``, and no rt_return or stack path.

12.1 Loss table
---------------

The figures of the following table come from ``make loss-study`` on the tile
of 4a6d361 (``make build``), with loss.py as committed with this section.
S21 and S11 are at 2.4 GHz, each the worst of the eight conditions at ss_hot.
The worst S21 lay at IREF -10 %, LS_max, LG_min and the worst S11 at
IREF +10 %, LS_min, LG_max on every row. S11 is also given as the worst over
both corners, and mu as the least above 1 GHz over the sixteen conditions of
both corners.

.. list-table::
   :header-rows: 1

   * - Removed
     - S21 ss_hot
     - S11 ss_hot
     - S11 both corners
     - mu above 1 GHz
   * - none
     - 8.945 dB
     - -8.535 dB
     - -8.535 dB
     - 0.9797 at 5.76 GHz (ff_cold, IREF +10 %, LS_min, LG_max)
   * - RFIN to VSS (96.7 fF)
     - 9.038 dB
     - -9.208 dB
     - -9.208 dB
     - 0.9929 at 5.76 GHz (ff_cold, IREF +10 %, LS_min, LG_max)
   * - G1C to VSS (38.8 fF)
     - 9.018 dB
     - -8.694 dB
     - -8.694 dB
     - 0.9825 at 5.76 GHz (ff_cold, IREF +10 %, LS_min, LG_max)
   * - G1 to VSS (84.0 fF)
     - 9.117 dB
     - -8.851 dB
     - -8.851 dB
     - 0.9864 at 5.76 GHz (ff_cold, IREF +10 %, LS_min, LG_max)
   * - RFOUT to VSS (164.9 fF)
     - 9.212 dB
     - -8.597 dB
     - -8.597 dB
     - 0.9909 at 18.21 GHz (ff_cold, IREF +10 %, LS_max, LG_max)
   * - SRC to VSS (184.8 fF)
     - 8.965 dB
     - -8.535 dB
     - -8.535 dB
     - 0.9621 at 6.03 GHz (ss_hot, IREF +10 %, LS_min, LG_max)
   * - RFIN to G1C (8.7 fF)
     - 8.942 dB
     - -8.537 dB
     - -8.537 dB
     - 0.9798 at 5.76 GHz (ff_cold, IREF +10 %, LS_min, LG_max)
   * - G1C to G1 (4.4 fF)
     - 8.945 dB
     - -8.535 dB
     - -8.535 dB
     - 0.9797 at 5.76 GHz (ff_cold, IREF +10 %, LS_min, LG_max)
   * - G1 to RFOUT (8.2 fF)
     - 9.106 dB
     - -8.625 dB
     - -8.625 dB
     - 0.9722 at 5.76 GHz (ss_hot, IREF +10 %, LS_min, LG_max)
   * - G1 to SRC (28.0 fF)
     - 9.001 dB
     - -8.620 dB
     - -8.620 dB
     - 0.9786 at 5.76 GHz (ss_hot, IREF +10 %, LS_min, LG_max)
   * - RFOUT to SRC (67.2 fF)
     - 9.192 dB
     - -8.491 dB
     - -8.491 dB
     - 0.9778 at 5.50 GHz (ff_cold, IREF +10 %, LS_min, LG_max)
   * - on-tile VSS path inductance (LT_vss_1 to LT_vss_12)
     - 8.899 dB
     - -8.650 dB
     - -8.650 dB
     - 0.9959 at 19.96 GHz (ff_cold, IREF +10 %, LS_max, LG_max)
   * - none, and 0.5 ohm added in series with SRC
     - 8.472 dB
     - -8.642 dB
     - -8.642 dB
     - 0.9784 at 5.76 GHz (ff_cold, IREF +10 %, LS_min, LG_max)
   * - every capacitor on RFIN, G1C or G1 (16, 296.7 fF) and RFOUT's
       coupling (6, 188.8 fF)
     - 9.893 dB
     - -10.226 dB
     - -10.109 dB (ff_cold, IREF +10 %, LS_min, LG_max)
     - 1.0090 at 60.29 GHz, the sweep's end (ss_hot, IREF -10 %, LS_min,
       LG_max)

The pairs of RF nets that Magic's netlist couples are the five in the
table. RFIN to G1, RFOUT or SRC, and G1C to RFOUT or SRC, have no capacitor
and no row. G1 to SRC holds 28.0 fF of wiring beside the 127.6 fF of gate
fringe, which stays. RFOUT's coupling in the last row is every capacitor
from RFOUT to a net other than VSS and RFLOAD (to the middle node 73.6 fF,
SRC 67.2 fF, vcg 39.4 fF, G1 8.2 fF, and 0.5 fF to the snubber's nets).
RFOUT to RFLOAD (5.5 fF) lies across COUT and is kept.

The following table compares the rows with those of the plan (section 3.3).
Every S21 and S11 agrees within 0.001 dB, so none differs by more than
0.05 dB.

.. list-table::
   :header-rows: 1

   * - Row
     - Plan
     - This study
   * - none
     - 8.945 dB, -8.535 dB, 0.980 at 5.9 GHz
     - 8.945 dB, -8.535 dB, 0.9797 at 5.76 GHz
   * - no capacitance on RFIN, G1C or G1, no RFOUT coupling
     - 9.893 dB, -10.109 dB, 1.009
     - 9.893 dB, -10.109 dB over both corners, 1.0090
   * - 0.5 ohm in series with SRC
     - 8.472 dB, -8.642 dB, 0.979
     - 8.472 dB, -8.642 dB, 0.9784
   * - no on-tile VSS path inductance
     - 8.899 dB, -8.650 dB, 0.996 at 18.8 GHz
     - 8.899 dB, -8.650 dB, 0.9959 at 19.96 GHz

The plan's S11 column is the worst over both corners. The two differ only
on the row without input capacitance, where the worst S11 lies at ff_cold
(-10.109 dB) and ss_hot gives -10.226 dB. The plan's frequencies are not
points of the bench's grid, which runs 50 points a decade (5.50, 5.76 and
6.03 GHz, and 18.21, 19.06 and 19.96 GHz near the two dips), so the
plan's runs must have used another grid. The plan's combined row is
reproduced only with RFOUT to RFLOAD kept. Four variants of that row were
run by the following command, in which a row joins groups of the script by
+, and gave the figures of the following table.

.. code-block:: console

   python benches/studies/loss.py --out build/study/loss_combined --brief \
       --row input_nets+pair:RFOUT:SRC+pair:RFOUT:vcg+pair:RFOUT:xm12_m+pair:RFOUT:sn+pair:RFOUT:net_501_05_98_46+pair:RFOUT:RFLOAD \
       --row input_nets+pair:RFOUT:SRC+pair:RFOUT:RFLOAD \
       --row input_nets+pair:RFOUT:SRC \
       --row input_nets

.. list-table::
   :header-rows: 1

   * - Removed
     - S21 ss_hot
     - S11 ss_hot
     - S11 both corners
     - mu above 1 GHz
   * - as the last row of the loss table, and RFOUT to RFLOAD
     - 9.899 dB
     - -10.224 dB
     - -10.103 dB
     - 1.0090 at 60.29 GHz
   * - every capacitor on RFIN, G1C or G1, RFOUT to SRC and to RFLOAD
     - 9.836 dB
     - -10.107 dB
     - -9.956 dB
     - 0.9954 at 5.25 GHz
   * - every capacitor on RFIN, G1C or G1, RFOUT to SRC
     - 9.831 dB
     - -10.109 dB
     - -9.962 dB
     - 0.9954 at 5.25 GHz
   * - every capacitor on RFIN, G1C or G1
     - 9.583 dB
     - -10.166 dB
     - -10.035 dB
     - 0.9971 at 5.76 GHz

12.2 Trace of the mu dips
-------------------------

The extraction has two dips of mu. The first is 0.9797 at 5.76 GHz at
IREF +10 %, LS_min, LG_max (ff_cold, and 0.9799 at ss_hot). The second is
0.9951 at 19.06 GHz at IREF +10 %, LS_max, LG_max (ff_cold) as drawn. It
lies behind the first until the on-tile VSS paths are set to none, where it
becomes the least mu, 0.9959 at 19.96 GHz. Magic's netlist holds no
inductance, so the only inductances are those of the package include, which
are the on-tile port paths, the bond wires, the paddle vias and the board
choke. CC is four cmim units (``X106``, ``X306``, ``X408``, ``X851``) from
vcg straight to the tile's VSS node, and the include has no cc_share path.
The extracted netlist therefore holds no inductance of the CC share loop.

Both dips were traced by two runs of the loss study with rows of their own,
one on the tile as drawn and one with the on-tile VSS paths set to none.
Each run removes, one at a time, every on-tile path of the include, every
bond group (its paddle via and the wires landing on it), and every pair of
nets joined by a capacitor of Magic's with one end on VSS, vcg, RFOUT, SRC,
G1, G1C, RFIN, the middle node, the snubber or RFLOAD, 112 rows in all. mu
is read as the least over both corners in two bands, 3 to 10 GHz for the
first dip and 12 to 30 GHz for the second. The commands were the
following.

.. code-block:: console

   python benches/studies/loss.py --out build/study/loss_trace \
       --trace VSS vcg RFOUT SRC g1 g1c RFIN xm12_m sn RFLOAD \
       --band 3 10 --band 12 30 --brief
   python benches/studies/loss.py --out build/study/loss_trace_vss \
       --base vss_paths \
       --trace VSS vcg RFOUT SRC g1 g1c RFIN xm12_m sn RFLOAD \
       --band 3 10 --band 12 30 --brief

The following table gives every row that moved the least mu of a band by
0.0005 or more in either run, with S21 at ss_hot in dB and mu with its
frequency in GHz. A pair is named by Magic's nets and its capacitance.

.. list-table::
   :header-rows: 1

   * - Removed
     - S21, as drawn
     - mu 3 to 10 GHz, as drawn
     - mu 12 to 30 GHz, as drawn
     - S21, no on-tile VSS paths
     - mu 3 to 10 GHz, no on-tile VSS paths
     - mu 12 to 30 GHz, no on-tile VSS paths
   * - none
     - 8.945
     - 0.9797 at 5.76
     - 0.9951 at 19.06
     - 8.899
     - 0.9969 at 6.31
     - 0.9959 at 19.96
   * - LT_src_drop
     - 9.025
     - 0.9697 at 5.76
     - 0.9952 at 19.06
     - 8.977
     - 0.9885 at 6.61
     - 0.9959 at 19.96
   * - LT_src_bar1
     - 8.964
     - 0.9775 at 5.76
     - 0.9951 at 19.06
     - 8.918
     - 0.9950 at 6.31
     - 0.9959 at 19.96
   * - LT_src_bar3
     - 8.987
     - 0.9748 at 5.76
     - 0.9951 at 19.06
     - 8.940
     - 0.9928 at 6.31
     - 0.9959 at 19.96
   * - LT_src_bar4
     - 8.962
     - 0.9778 at 5.76
     - 0.9951 at 19.06
     - 8.916
     - 0.9952 at 6.31
     - 0.9959 at 19.96
   * - each of LT_vss_1 to LT_vss_12
     - 8.938 to 8.942
     - 0.9808 to 0.9822 at 5.76
     - 0.9951 to 0.9952 at 19.06
     - 8.899
     - 0.9969 at 6.31
     - 0.9959 at 19.96
   * - bond group p_src
     - 9.826
     - 0.7729 at 6.61
     - 1.0475 at 28.85
     - 9.737
     - 0.8096 at 7.25
     - 1.0485 at 28.85
   * - bond group p_vss_west_a
     - 8.848
     - 1.0217 at 9.55
     - 1.0006 at 27.56
     - 8.738
     - 1.0503 at 9.55
     - 1.0046 at 25.13
   * - bond group p_vss_west_b
     - 8.881
     - 1.0157 at 7.59
     - 0.9985 at 24.00
     - 8.736
     - 1.0507 at 9.55
     - 1.0050 at 25.13
   * - bond group p_vss_north_a
     - 8.894
     - 1.0105 at 7.25
     - 0.9974 at 20.90
     - 8.734
     - 1.0509 at 9.55
     - 1.0052 at 25.13
   * - bond group p_vss_north_b
     - 8.894
     - 1.0104 at 7.25
     - 0.9974 at 20.90
     - 8.734
     - 1.0509 at 9.55
     - 1.0052 at 25.13
   * - bond group p_vss_east_a
     - 8.846
     - 1.0220 at 9.55
     - 1.0008 at 27.56
     - 8.738
     - 1.0503 at 9.55
     - 1.0046 at 25.13
   * - bond group p_vss_east_b
     - 8.892
     - 1.0116 at 7.25
     - 0.9976 at 20.90
     - 8.734
     - 1.0509 at 9.55
     - 1.0052 at 25.13
   * - g1 to rfout (8.2 fF)
     - 9.106
     - 0.9722 at 5.76
     - 0.9950 at 19.06
     - 9.059
     - 0.9899 at 6.31
     - 0.9958 at 19.06
   * - g1 to src (28.0 fF)
     - 9.001
     - 0.9786 at 5.76
     - 0.9949 at 19.06
     - 8.955
     - 0.9959 at 6.31
     - 0.9956 at 19.96
   * - g1 to vcg (17.9 fF)
     - 8.990
     - 0.9803 at 5.76
     - 0.9955 at 19.06
     - 8.945
     - 0.9975 at 6.31
     - 0.9963 at 19.96
   * - g1 to vss (84.0 fF)
     - 9.117
     - 0.9864 at 5.76
     - 0.9970 at 19.06
     - 9.072
     - 1.0028 at 6.61
     - 0.9977 at 19.96
   * - g1c to vss (38.8 fF)
     - 9.018
     - 0.9825 at 5.76
     - 0.9954 at 19.06
     - 8.972
     - 0.9997 at 6.31
     - 0.9962 at 19.96
   * - rfin to vss (96.7 fF)
     - 9.038
     - 0.9929 at 5.76
     - 0.9959 at 19.06
     - 8.992
     - 1.0091 at 6.31
     - 0.9966 at 19.96
   * - rfload to vss (46.3 fF)
     - 8.883
     - 0.9888 at 6.03
     - 0.9940 at 18.21
     - 8.841
     - 1.0045 at 6.61
     - 0.9946 at 19.06
   * - rfout to src (67.2 fF)
     - 9.192
     - 0.9778 at 5.50
     - 1.0010 at 22.92
     - 9.141
     - 1.0000 at 6.03
     - 1.0010 at 22.92
   * - rfout to vcg (39.4 fF)
     - 9.054
     - 0.9821 at 5.76
     - 0.9938 at 19.06
     - 9.006
     - 0.9991 at 6.61
     - 0.9945 at 19.06
   * - rfout to vss (164.9 fF)
     - 9.212
     - 1.0061 at 6.31
     - 0.9909 at 18.21
     - 9.161
     - 1.0210 at 6.92
     - 0.9914 at 19.06
   * - rfout to xm12_m (73.6 fF)
     - 8.922
     - 0.9955 at 5.76
     - 1.0085 at 22.92
     - 8.877
     - 1.0142 at 6.31
     - 1.0087 at 22.92
   * - sn to vss (8.0 fF)
     - 8.988
     - 0.9766 at 5.76
     - 0.9950 at 19.06
     - 8.942
     - 0.9944 at 6.31
     - 0.9958 at 19.06
   * - src to vcg (8.4 fF)
     - 8.946
     - 0.9790 at 5.76
     - 0.9954 at 19.06
     - 8.901
     - 0.9961 at 6.61
     - 0.9961 at 19.96
   * - src to vss (184.8 fF)
     - 8.965
     - 0.9621 at 6.03
     - 0.9991 at 24.00
     - 8.919
     - 0.9768 at 6.92
     - 0.9993 at 25.13
   * - src to xm12_m (67.7 fF)
     - 8.969
     - 0.9802 at 5.76
     - 0.9940 at 19.06
     - 8.923
     - 0.9975 at 6.31
     - 0.9948 at 19.06
   * - vc to vss (39.3 fF)
     - 8.945
     - 0.9803 at 5.76
     - 0.9954 at 19.06
     - 8.899
     - 0.9974 at 6.61
     - 0.9962 at 19.96
   * - vcg to xm12_m (11.0 fF)
     - 8.948
     - 0.9793 at 5.76
     - 0.9950 at 19.06
     - 8.903
     - 0.9964 at 6.31
     - 0.9958 at 19.96
   * - vdd to vss (43.9 fF)
     - 8.945
     - 0.9803 at 5.76
     - 0.9953 at 19.06
     - 8.899
     - 0.9973 at 6.61
     - 0.9961 at 19.96
   * - vss to xm12_m (15.1 fF)
     - 8.949
     - 0.9791 at 5.76
     - 0.9948 at 19.06
     - 8.903
     - 0.9962 at 6.31
     - 0.9956 at 19.96

The other 69 rows moved no band's least mu by 0.0005. They are LT_src_bar2,
LT_drain_east and LT_drain_north, the pairs g1 to g1c, g1 to the middle
node, g1c to RFIN, RFLOAD to RFOUT and to SRC, RFOUT to sn, vcg to VSS, VDD,
vcn and vc, and 56 pairs of the bias branches, the VC filter and the
floating nodes (IREF, vcn, xvcn_m1 and the unnamed ``net_*``). As drawn
they gave 0.9793 to 0.9801 and 0.9949 to 0.9952, and without the on-tile
VSS paths 0.9966 to 0.9972 and 0.9957 to 0.9961. Only the drain paths and
g1 to the middle node moved S21 by more than 0.005 dB (up to 0.208 dB for
LT_drain_north). In the second run the rows LT_vss_1 to LT_vss_12 repeat
the base, since those paths are already none.

Removal cannot tell whether a capacitor matters as a load or as a path for
current into the tile's ground. The runs of the following table therefore
keep each named element and move its VSS node to board ground (``--row
board:NAME``), so that its current no longer passes the on-tile VSS paths,
the VSS bonds and their paddle vias. The first column names the elements
(M1 is ``xm12_xl1`` and M2 ``xm12_xu1``, whose VSS node is the body),
and a row that also removes something says so. Each block was one command.

.. code-block:: console

   python benches/studies/loss.py --out build/study/loss_board \
       --band 3 10 --band 12 30 --row none \
       --row board:X106:X306:X408:X851 --row board:X516 --row board:Cw30 \
       --row board:Cw37 --row board:Cw63 --row board:xm12_xu1:xm12_xl1 \
       --row board:X516:xm12_xl1 --row board:X106:X306:X408:X851:Cw37 \
       --row pair:RFOUT:xm12_m+pair:RFOUT:SRC \
       --row vss_paths+bond:p_vss_west_a+bond:p_vss_west_b+bond:p_vss_north_a+bond:p_vss_north_b+bond:p_vss_east_a+bond:p_vss_east_b
   python benches/studies/loss.py --out build/study/loss_board_vss \
       --base vss_paths --band 3 10 --band 12 30 --row none \
       --row board:X106:X306:X408:X851 --row board:X516 --row board:Cw37 \
       --row board:xm12_xu1 --row board:xm12_xl1 --row board:xm12_xu1:xm12_xl1 \
       --row board:X516:xm12_xl1 --row board:xm12_xu1:xm12_xl1:X106:X306:X408:X851 \
       --row board:X106:X306:X408:X851+pair:RFOUT:xm12_m \
       --row board:X106:X306:X408:X851+pair:RFOUT:SRC \
       --row pair:RFOUT:xm12_m+pair:RFOUT:SRC

.. list-table::
   :header-rows: 1

   * - Moved to board ground, or removed
     - S21 ss_hot
     - mu 3 to 10 GHz
     - mu 12 to 30 GHz
   * - as drawn: none
     - 8.945
     - 0.9797 at 5.76
     - 0.9951 at 19.06
   * - as drawn: CC shares
     - 8.800
     - 1.0933 at 6.03
     - 0.9559 at 14.46 (LS_max, LG_min)
   * - as drawn: RT (``X516``)
     - 8.928
     - 0.9239 at 6.61
     - 1.0114 at 28.85
   * - as drawn: RFIN to VSS (``Cw30``)
     - 8.943
     - 0.9929 at 5.76
     - 0.9959 at 19.06
   * - as drawn: RFOUT to VSS (``Cw37``)
     - 8.906
     - 1.0043 at 6.31
     - 0.9961 at 18.21
   * - as drawn: G1 to VSS (``Cw63``)
     - 8.937
     - 0.9901 at 5.76
     - 0.9930 at 18.21
   * - as drawn: bodies of M1 and M2
     - 8.868
     - 0.9684 at 6.92
     - 1.0065 at 19.96
   * - as drawn: RT and M1's body
     - 8.885
     - 0.8759 at 7.25
     - 1.0163 at 28.85
   * - as drawn: CC shares and RFOUT to VSS
     - 8.779
     - 1.1067 at 7.59
     - 0.9776 at 14.46 (LS_max, LG_min)
   * - as drawn: RFOUT to the middle node and to SRC removed
     - 9.164
     - 0.9945 at 5.50
     - 1.0159 at 28.85
   * - as drawn: on-tile VSS paths and all six VSS bond groups removed
     - 8.755
     - 1.0482 at 9.55
     - 1.0024 at 26.32
   * - no on-tile VSS paths: none
     - 8.899
     - 0.9969 at 6.31
     - 0.9959 at 19.96
   * - no on-tile VSS paths: CC shares
     - 8.790
     - 1.0872 at 8.32
     - 0.9489 at 15.86 (LS_max, LG_min)
   * - no on-tile VSS paths: RT
     - 8.884
     - 0.9456 at 7.25
     - 1.0119 at 28.85
   * - no on-tile VSS paths: RFOUT to VSS
     - 8.870
     - 1.0154 at 6.92
     - 0.9965 at 19.06
   * - no on-tile VSS paths: M2's body
     - 8.866
     - 1.0100 at 6.92
     - 0.9967 at 18.21
   * - no on-tile VSS paths: M1's body
     - 8.869
     - 0.9718 at 7.25
     - 1.0068 at 20.90
   * - no on-tile VSS paths: bodies of M1 and M2
     - 8.841
     - 0.9804 at 7.59
     - 1.0071 at 19.96
   * - no on-tile VSS paths: RT and M1's body
     - 8.853
     - 0.9023 at 7.95
     - 1.0169 at 28.85
   * - no on-tile VSS paths: bodies of M1 and M2 and the CC shares
     - 8.767
     - 1.0709 at 9.55
     - 0.9478 at 14.46 (LS_max, LG_min)
   * - no on-tile VSS paths: CC shares, RFOUT to the middle node removed
     - 8.768
     - 1.1104 at 8.32
     - 0.9677 at 15.86 (LS_max, LG_min)
   * - no on-tile VSS paths: CC shares, RFOUT to SRC removed
     - 9.022
     - 1.1032 at 6.31
     - 0.9542 at 15.14 (LS_max, LG_min)
   * - no on-tile VSS paths: RFOUT to the middle node and to SRC removed
     - 9.112
     - 1.0182 at 6.31
     - 1.0156 at 25.13

The first dip is made by CC in series with the tile's ground inductance.
The loop runs from M2's gate (vcg) through CC (``X106``, ``X306``, ``X408``,
``X851``) into the tile's VSS node, and from there through the on-tile VSS
paths (``LT_vss_1`` to ``LT_vss_12``), the VSS bonds (``LW_VSS1`` to
``LW_VSS12``) and their paddle vias (``LP_vss_*``) to board ground, to which
the ports and the SRC bonds are referred. RFOUT's 164.9 fF to VSS returns
through the same inductance and so drives M2's gate from the drain. With CC
returned to board ground the dip rises to 1.0933, with RFOUT's capacitance
to VSS returned there to 1.0043, and with one VSS bond group set to none to
1.0104 or more. The dip's frequency follows the ground inductance, 5.76 GHz
at LG_max, 6.61 to 6.92 GHz at LG_min and 6.31 GHz without the on-tile VSS
paths. The returns of RT and of the stack's bodies on the same node damp
it, and moving RT, or the bodies of M1 and M2, to board ground deepens it to
0.9239 and 0.9684.

The second dip is made by the drain's coupling into the stack's lower half,
closed through the SRC and VSS bonds in series. RFOUT couples 73.6 fF to the
middle node and 67.2 fF to SRC. The current returns from SRC through the SRC
bonds (``LW_SRC1`` to ``LW_SRC4``, ``LP_src``) to board ground, and from
there through the VSS bonds and paddle vias to the tile's VSS node, where RT
(``X516``) and M1's body close the loop to the input and to M1. Without the
on-tile VSS paths, removing either coupling lifts the dip (1.0087 and
1.0010, and 1.0156 for both), and so do the SRC bonds set to none (1.0485),
one VSS bond group set to none (1.0046 to 1.0052) and RT or M1's body moved
to board ground (1.0119 and 1.0068). Moving M2's body there leaves the dip
(0.9967). Moving the CC shares to board ground does not lift it either.
mu then falls to between 0.948 and 0.978 from 14 to 18 GHz at every LS and
LG end, and this was not traced further.

The sizing report's attribution does not hold for the extraction. Section
10.3 traced the mu loss of the estimate netlist, near 52 to 80 GHz, to the
cc_share paths, and that view was not run again here. Section 11.6 named
the CC loop as drawn as a cause of the extraction's mu miss, but the
extracted netlist holds no cc_share inductance. The first dip does run
through CC, with the tile's whole ground inductance in series with it in
place of the shares' straps. The second dip is not lifted by taking CC off
the ground paths, and it is lifted by removing RFOUT's coupling to the
middle node and to SRC. The plan (section 3.3, conclusion 5) holds in part.
The first dip is set by the ground inductance, but without the on-tile VSS
paths it is not gone. It moves to 6.31 GHz and rises to 0.9969, and the
bonds alone keep it below 1. The second dip is present as drawn at 0.9951,
behind the first. With the on-tile VSS paths at none and the two couplings
of RFOUT removed, mu is 1.0081 or more from 1 to 60 GHz.

13 Input network capacitance
============================

Magic's extraction of the drawn tile hangs 105.9 fF on RFIN, 52.9 fF on G1C
(CIN's top plate and the gate stopper's far end) and 151.1 fF on G1
(section 11.5). Without any of it, and without the RFOUT coupling, S21 at
ss_hot rose from 8.945 to 9.893 dB and S11 fell from -8.535 to -10.109 dB
(plan, section 3.3). This section splits that capacitance by the part of the
layout that adds it, so that each change to the input network can be aimed
at its largest share and measured against the tile as drawn.

13.1 Method
-----------

The study ``benches/studies/input_capacitance.py`` (``make
input-capacitance``) takes one part out of a copy of the tile's GDS at a
time and extracts the copy with ``signoff extract`` on a scratch
configuration in its run folder, ``build/study/input_capacitance``. A part's
share of a net is the net's capacitance as drawn less that without the part.
The parts are the pad under the port label RFIN, the placed instances XRT,
XCIN, XRG, XRB and XM12, and the top cell's own wiring of each net. The
wiring is found by following metal and cuts from the instances' pins and the
pad, so it holds every shape that the assembly draws on the net. The
schematic of each copy drops the instance, or, for a net's wiring, gives each
instance's pin on that net a net of its own. signoff's match then names every
piece, and a shape of the net that the search missed makes the match fail.
A net cut into pieces counts the capacitance of all of them, less the
coupling between its own pieces, and a capacitor between two of the three
nets counts on both. The copy as drawn must give the build's netlist within
0.1 %, and the shares of each net must add up to Magic's total within 3 %.
A source that names no instance, pad or shape of the tile stops the study.

A part taken out uncovers the parts of the same net beside it, which then
gain a little capacitance, so each share reads slightly low and the shares
add up to 1.2 to 1.3 % less than the total. Two shares can be held against
the parts extracted alone. The stack's share of G1 is 126.98 fF, against
126.3 fF for cascode_s320r4 (primitive report, section 2.1). The pad's share
is 29.85 fF, against 30.67 fF for pad_80, since the RFIN line overlaps the
pad by 2 um and takes up part of its field once the pad is gone.

The study runs in about 20 s with three extractions at a time, and
``--build`` points it at another build folder. It writes its figures to
``results.json`` in the run folder, and ``--before`` prints those of an
earlier run beside the new ones.

13.2 Shares on the drawn tile
-----------------------------

The shares of the tile of main at 4a6d361 (``make input-capacitance``, with
the study of this commit) are given in the following table. The last column
names the nets at the other end of each share, largest first. A resistor's
body is a floating node of Magic's netlist. The After column is the tile of
main at a876480, with the layout changes of section 14 (``make
input-capacitance`` at that commit).

.. list-table::
   :header-rows: 1

   * - Net
     - Source
     - Before
     - After
     - Before, to
   * - RFIN
     - RFIN pad (pad_80)
     - 29.85 fF
     - 29.85 fF
     - VSS 29.85 fF
   * - RFIN
     - RT
     - 2.16 fF
     - 2.16 fF
     - VSS 1.70, RT body 0.46 fF
   * - RFIN
     - CIN, bottom plates
     - 42.22 fF
     - 42.22 fF
     - VSS 33.50, G1C 8.73 fF
   * - RFIN
     - RFIN line (TopMetal2 line, Metal5 tab, via stacks)
     - 30.41 fF
     - 30.41 fF
     - VSS 29.22, G1C 1.05 fF
   * - RFIN
     - sum of the sources, against Magic's total of 105.87 fF
     - 104.65 fF, 1.2 % low
     - 104.65 fF, 1.2 % low
     -
   * - G1C
     - CIN, top plates
     - 25.29 fF
     - 25.29 fF
     - VSS 16.56, RFIN 8.73 fF
   * - G1C
     - gate stopper RG
     - 8.66 fF
     - 8.66 fF
     - VSS 6.27, G1 1.39, RG body 1.00 fF
   * - G1C
     - G1C wiring (Metal2 strap, riser, TopMetal1 strap)
     - 18.32 fF
     - 18.27 fF
     - VSS 15.25, G1 2.30, RFIN 0.50 fF
   * - G1C
     - sum of the sources, against Magic's total of 52.93 fF
     - 52.27 fF, 1.2 % low
     - 52.21 fF, 1.2 % low
     -
   * - G1
     - gate stopper RG
     - 8.59 fF
     - 8.58 fF
     - VSS 6.24, G1C 1.39, RG body 0.96 fF
   * - G1
     - bias resistor RB
     - 0.18 fF
     - 0.17 fF
     - VSS 0.13 fF
   * - G1
     - G1 wiring (Metal2 gate bus and spine cover)
     - 13.34 fF
     - 13.84 fF
     - VSS 8.97, G1C 2.30, SRC 1.79 fF
   * - G1
     - stack's own G1 wiring
     - 126.98 fF
     - 133.74 fF
     - VSS 68.05, SRC 25.38, VCG 17.93, RFOUT 8.15 fF
   * - G1
     - sum of the sources, against Magic's total of 151.08 fF
     - 149.08 fF, 1.3 % low
     - 156.34 fF, 0.5 % low
     -

The stack's own wiring holds 84 % of G1, so the poly bars and gate straps of
its 320 fingers remain the first lever on the gate (section 9.6). With the
planes of section 14 its share rose by 6.8 fF, 34.20 fF of it to SRC
against 25.38 fF, since the 3 um source buses and their via stacks lie
beside the G1 straps; Magic's total on G1 is 157.06 fF after. On RFIN
the pad, CIN's bottom plates and the line add 30 to 42 fF each. The 8.7 fF
between RFIN and G1C belongs to CIN itself and not to the wiring.

13.3 Pad size
-------------

RFIN and RFLOAD are probe pads without a bond wire, so the library's 60 um
pad (pad_60, signed off in ``signoff/primitives.toml``, primitive report,
section 10) can replace the 80 um one there. ``signoff extract
signoff/primitives.toml pad_60 pad_80``, run by the study, gives the
capacitances in the following table.

.. list-table::
   :header-rows: 1

   * - Pad
     - Passivation opening
     - Extracted (Magic, typical)
   * - pad_80
     - 75.8 um
     - 30.67 fF
   * - pad_60
     - 55.8 um
     - 19.12 fF

The smaller pad therefore takes 11.55 fF off its net. If the pad keeps its
centre, the RFIN line grows by 10 um, which by the TopMetal2 coefficients of
section 1 adds about 1 fF back (a hand figure).

The study lowers the one capacitor from RFIN (and apart from it RFLOAD) to
VSS in a copy of ``build/extracted/driver_merged.spice`` by 11.55 fF and runs
the sparam bench at ss_hot and ff_cold, as ``merged_check.py`` does. The
least S21, the greatest S11 and the least mu above 1 GHz of the eight
conditions of each corner are given in the following table. Every least mu
lies at 5.8 GHz, with IREF +10 %, LS_min and LG_max.

.. list-table::
   :header-rows: 1

   * - Merged netlist
     - S21 ss_hot
     - S21 ff_cold
     - S11 ss_hot
     - S11 ff_cold
     - mu ss_hot
     - mu ff_cold
   * - as drawn (pad_80)
     - 8.945 dB
     - 9.521 dB
     - -8.535 dB
     - -8.620 dB
     - 0.9799
     - 0.9797
   * - RFIN with pad_60
     - 8.956 dB
     - 9.531 dB
     - -8.612 dB
     - -8.690 dB
     - 0.9819
     - 0.9813
   * - RFLOAD with pad_60
     - 8.930 dB
     - 9.502 dB
     - -8.543 dB
     - -8.630 dB
     - 0.9821
     - 0.9819
   * - RFIN and RFLOAD with pad_60
     - 8.942 dB
     - 9.513 dB
     - -8.620 dB
     - -8.700 dB
     - 0.9841
     - 0.9835

On RFIN the smaller pad gives 0.08 dB of S11, 0.01 dB of S21 and 0.002 of
mu. On RFLOAD it gives 0.002 of mu and costs 0.015 dB of S21, because the
pad's capacitance is part of the output match at the present COUT. Both
together give 0.085 dB of S11 and 0.004 of mu for 0.003 dB of S21. None of
this closes a row, since S11 misses by 1.5 dB and mu by 0.02.

13.4 Probe landing
------------------

The public pages found on RF probing give the probe pitch as the figure to
match to the pad layout, typically 50, 100, 150, 200 or 250 um, and a
placement repeatability of about 5 um (RF Essentials, "How do I perform an
on-wafer measurement of a MMIC using probes and a VNA?",
https://rfessentials.com/rf-knowledge-base/how-do-i-perform-an-on-wafer-measurement-of-a-mmic-using-probes-and-a-vna/).
An application note on probe layout advises small pads where the device is
to be measured apart from the pad's parasitics ("Layout Rules for
GHz-Probing", introduction,
https://studylib.net/doc/18041517/layout-rules-for-ghz-probing).
Neither page, in the parts that the search returned, states a least pad
size, so the layout rules of the probe that is chosen must be read before
the pads are drawn. The kit allows an opening down to Pad.aR (30 um), and
pad_60 opens 55.8 um. A GSG landing also needs a ground pad on each side of
the signal pad at the probe's pitch. In the pad list of sizes.toml RFIN has
SRC1 on one side and the tile's corner on the other, and RFLOAD has SRC4 and
the corner, so neither can take a GSG probe until VSS pads are placed beside
it. Since section 14 the RFOUT pad stands at the south end of the east edge,
60 um from RFLOAD's pad.

pad_60 is recommended for both RFIN and RFLOAD, unless the chosen probe's
rules ask for more than its 55.8 um opening. On RFIN it costs nothing and
gives 0.08 dB of S11. On RFLOAD it raises mu by 0.002 at 0.015 dB of S21
with the present COUT, and both together give the most S11 and mu of the
four netlists. The pad side is one figure for every pad in sizes.toml
(``[pads] side``), so drawing it needs a side for each pad, and the ground
pads for the probe are best placed in the same change. The layout itself
was not changed here.

14 Source and drain planes, and the RFOUT pad
=============================================

This section records the layout changes to the stack's source and drain and
to the RFOUT pad, each attempt with its figures, the comparison of the
merged extraction with wire resistance (rc) against the capacitance-only one
(c), and mu on the rc extraction. Every attempt was built with ``make
build-rc`` (the tile, its merged c extraction and its merged rc extraction,
about 30 s on 8 cores), its source and drain resistance read with ``make
port-resistance``, and its sparam figures taken by

``python benches/studies/merged_check.py --merged build/extracted/driver_merged.spice
--magic build/extracted/rc/driver_merged.spice --labels c rc --sparam-only
--corners ss_hot ff_cold tt --jobs 6 --out build/study/NAME``

on the working tree of the attempt. The layout kept is main at a876480, and
its run folder is ``build/study/rc_a876480``.

14.1 Layout
-----------

The stack is drawn with planes (primitive report, section 2): mirrored rows
that pair their buses, source buses of 3 um, every bus group raised by via
arrays to a TopMetal1 strip, the drain strips joined on a TopMetal1 spine
and the source strips under four TopMetal2 fingers. The tile draws the
following around it.

- Four TopMetal2 drops, each under 30 um wide and 3 um apart, continue the
  source fingers south onto the SRC bar. The SRC port label of Magic's
  extraction is on the bar under the drops, where the package include's bar
  paths to the four SRC pads begin (``src_mid``). With the label on SRC1, as
  before, the netlist put the bar from the drops to SRC1 in series with all
  four bonds (0.025 ohm, attempts 1 and 2 below).
- The stack stands at y = 68 um instead of 80 um, so that the taller stack
  (35.7 um) stays below the CC block, and the drops are 12 um shorter.
- A TopVia2 array on the drain spine raises the drain to a TopMetal2 leg,
  29 um wide (under Slt.c), that runs east along the stack straight into the
  RFOUT pad.
- The RFOUT pad moved from the east edge's middle (700, 350) to its south end
  (700, 60), level with the drain leg, and VSS9 moved from (700, 50) to
  (700, 350). The RFOUT bond is now 90 um from VSS10 and couples to it at 0.3
  in the package include; VSS9 and VSS10 are 200 um apart and no longer
  couple, which lowers LG_min from 57.5 to 54.96 pH.
- The Metal4 strap from the G2 spine to the CC block is held under 30 um
  (Slt.c) and clear of the CC block, and the snubber cap's ground tie sits
  low on its west side, 1.64 um clear of the plane (TM1.b).

14.2 Attempts
-------------

The following table gives each attempt in order, with the source and drain
resistance onto the merged terminals, the S21 difference between c and rc at
ss_hot over its eight conditions, the worst S21 at ss_hot on each netlist
and the least mu of the c netlist above 1 GHz, where it was read. Attempt 0
is the tile before this section (sizing report, section 11.4, and
``signoff/pending`` at 4a6d361).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Source
     - Drain
     - S21 c less rc, ss_hot
     - S21 c, rc
     - mu c
   * - 0 as drawn before, Metal2 spines raised at the row ends
     - 0.6115 ohm
     - 0.8681 ohm
     - 0.668 to 0.788 dB
     - 8.945, 8.276 dB
     - 0.9797
   * - 1 planes, one TopVia2 row, TopMetal1 under the drain's north and
       east legs, SRC label on SRC1
     - 0.1641 ohm
     - 0.5348 ohm
     - 0.254 to 0.295 dB
     - 8.733, 8.479 dB
     - not read
   * - 2 SRC label on the bar under the drops
     - 0.1394 ohm
     - 0.5348 ohm
     - 0.226 to 0.266 dB
     - 8.733, 8.504 dB
     - not read
   * - 3 two TopVia2 rows on the source strips
     - 0.1286 ohm
     - 0.5421 ohm
     - not run
     - not run
     - not read
   * - 4 TopMetal1 under the drain's east leg as well
     - 0.1286 ohm
     - 0.5709 ohm
     - not run
     - not run
     - not read
   * - 5 no TopMetal1 under any drain leg, drain_east path as drawn
     - 0.1286 ohm
     - 0.4737 ohm
     - 0.198 to 0.237 dB
     - 8.881, 8.678 dB
     - 0.9750
   * - 6 (the stack alone) Via2 to Via4 arrays cut into 8 um parts 2.4 um
       apart, beyond the 2.1 um over which Magic's input merges cuts
     - 0.1273 ohm (0.1223 uncut)
     - 0.1988 ohm (0.1879 uncut)
     - not run
     - not run
     - not read
   * - 7 source TopMetal2 over the source strips only, one 6 um bridge a
       finger
     - 0.1312 ohm
     - 0.4737 ohm
     - 0.201 to 0.240 dB
     - 8.886, 8.681 dB
     - not read
   * - 8 source and drain buses 3 um, drain strips widened to the source
       strips, stack at y = 68 um
     - 0.0908 ohm
     - 0.4208 ohm
     - 0.171 to 0.207 dB
     - 8.766, 8.587 dB
     - 0.9735
   * - 9 source buses only 3 um, drain strips kept to their vias
     - 0.0901 ohm
     - 0.5097 ohm
     - 0.198 to 0.236 dB
     - 8.889, 8.683 dB
     - not read
   * - 10 RFOUT pad and VSS10 swapped, RFOUT at (700, 150)
     - 0.0901 ohm
     - 0.3997 ohm
     - 0.161 to 0.197 dB
     - 9.014, 8.843 dB
     - 0.9869
   * - 11 as 10, VSS9 at (700, 250)
     - 0.0901 ohm
     - 0.3997 ohm
     - 0.164 to 0.202 dB
     - 9.042, 8.868 dB
     - 0.9824
   * - 12 RFOUT at (700, 60), straight drain leg, VSS9 at (700, 350)
     - 0.0901 ohm
     - 0.3626 ohm
     - 0.151 to 0.187 dB
     - 9.036, 8.875 dB
     - 0.9892

Attempts 6 and 7 were put back: cutting the via arrays lost cuts and gained
nothing on Magic's network, and a source plane kept off the drains gave
0.003 dB. TopMetal1 under the TopMetal2 drain legs (attempts 1 to 4) raised
the drain's resistance on Magic's extraction, and it added RFOUT
capacitance: the c netlist's worst S21 at ss_hot was 8.733 dB in attempt 2
and 8.869 dB once the TopMetal1 was out (attempt 5 before its drain_east
path was set to the drawn width), the second TopVia2 row lying between. Magic's input merges TopVia2 cuts
within several micrometres into one contact region, and its resistance
network across such a region was not studied further; the legs are drawn in
TopMetal2 alone. Attempt 8 met the source figure but cost 0.09 dB of S21 on
the rc netlist against attempt 5: the wider drain buses and strips added
17.4 fF from RFOUT to VSS and 9.9 fF from RFOUT to SRC (``make loss-study``
on both builds). In attempt 10 the drain line and the RFOUT pad closed off
the plane round the south-east corner, so that VSS9's tab landed on 7.7 um2
of plane, which ``tests/test_mutant_geometry.py`` refused; attempt 11 moved
VSS9 out of that corner at 0.005 of mu, and attempt 12 moved RFOUT into it.

14.3 Source and drain resistance
--------------------------------

``make port-resistance`` on the kept tile gives 0.0901 ohm from the SRC port
to M1's source, below the 0.1 ohm asked, and 0.3626 ohm from the RFOUT port
to M2's drain, above the 0.2 ohm asked. ``benches/studies/port_resistance.py``
solves the reduced network of the port's net between the port and the
device's end, every other node open, and its tests hold it to networks
solved by hand.

The stack alone (``make stack-rc``) gives 0.0862 ohm and 0.2158 ohm from its
S and D ports (primitive report, section 2.1), so the tile adds 0.004 ohm to
the source and 0.147 ohm to the drain. By hand, the drain leg is 264.75 um
long and 29 um wide (9.13 squares) and the pad from its edge to its centre
half a square, 9.63 squares of TopMetal2 at 11 mohm (0.106 ohm), and the
TopVia2 array on the drain spine holds 3 by 14 cuts of 1.1 ohm (0.026 ohm),
0.132 ohm in all against 0.147 ohm. In attempt 10 the route of 16.8 squares
(0.185 ohm by hand) and the stack's 0.216 ohm made 0.401 ohm by hand
against 0.3997 ohm.

The drain stays above 0.2 ohm. The stack alone holds 0.216 ohm with its
drain strips kept to their vias, and 0.122 ohm with them widened (attempt
8), which costs more S21 in RFOUT capacitance than the resistance gives
back: one loss-study row each puts 0.1 ohm in series with SRC (0.096 dB of
S21 at ss_hot) and 0.3 ohm with RFOUT (0.057 dB), on attempt 2's build
(``python benches/studies/loss.py --row series:SRC:0.1`` and
``series:RFOUT:0.3``). With the widened strips and the straight leg the
drain would still be about 0.25 ohm. The miss stands in ``signoff/pending``
under mbark:driver:layout, with the attempts that moved it (section 14.2).

14.4 Capacitance-only against wire resistance
---------------------------------------------

The following table gives the worst figure at each corner of the kept tile
on both netlists, with the range of the difference over the eight
conditions (run folder ``build/study/rc_a876480``). The rc netlist reads S21
lower by 0.140 to 0.187 dB, within the 0.2 dB asked at ss_hot (0.151 to
0.187 dB), where the tile before this section lost 0.668 to 0.788 dB. It
reads S11 0.21 to 0.27 dB lower, which is better, and mu higher.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 c, rc
     - S21 c less rc
     - S11 c, rc
     - least mu c, rc
   * - ss_hot
     - 9.036, 8.875 dB
     - 0.151 to 0.187 dB
     - -8.656, -8.905 dB
     - 0.9892, 1.0000013
   * - ff_cold
     - 9.620, 9.468 dB
     - 0.140 to 0.175 dB
     - -8.832, -9.046 dB
     - 0.9900, 1.0000009
   * - tt
     - 9.293, 9.135 dB
     - 0.146 to 0.178 dB
     - -8.777, -9.009 dB
     - 0.9907, 1.0000011

14.5 mu on the extraction with wire resistance
----------------------------------------------

The sparam bench runs from 9.55 MHz to 60.3 GHz with the whole package
include, which applies the coupling rule to every pair of bonds within
150 um, SRC, VSS and RFOUT alike. On the kept tile's rc netlist its post
(``python benches/sparam.py --dir build/study/rc_a876480/rc/sparam_CORNER``)
gives mu of 1.0000009 or more at every condition of ss_hot, ff_cold and tt,
its least at the lowest frequency, where mu tends to 1. Above 1 GHz mu is
1.0331 or more at ss_hot, 1.0218 at ff_cold and 1.0273 at tt, each least at
1 GHz. mu therefore holds from 10 MHz to 60 GHz on the extraction with
resistance. The layout estimate with the inside paths at twice their value
up to 200 GHz is the sizing sweep's target and was not run here.

The c netlist still dips, to 0.9892 at 6.03 GHz (ss_hot, IREF +10 %,
LS_min, LG_max) and 0.9900 at 18.2 GHz (ff_cold, LS_max, LG_max). These are
the two dips that section 12.2 traced, the first through CC with the tile's
whole ground inductance in series, the second through the drain's coupling
into the stack's lower half. The trace was not run again on the kept tile;
the loss table below shows the same levers.

14.6 Loss table of the kept tile
--------------------------------

The following table gives ``make loss-study`` on the kept tile (a876480),
with the columns of section 12.1.

.. list-table::
   :header-rows: 1

   * - Removed
     - S21 ss_hot
     - S11 ss_hot
     - mu above 1 GHz
   * - none
     - 9.036 dB
     - -8.656 dB
     - 0.9892 at 6.03 GHz
   * - RFIN to VSS (96.7 fF)
     - 9.136 dB
     - -9.342 dB
     - 0.9907 at 18.21 GHz
   * - G1C to VSS (38.7 fF)
     - 9.111 dB
     - -8.817 dB
     - 0.9902 at 18.21 GHz
   * - G1 to VSS (85.7 fF)
     - 9.219 dB
     - -8.982 dB
     - 0.9921 at 18.21 GHz
   * - RFOUT to VSS (112.8 fF)
     - 9.105 dB
     - -8.686 dB
     - 0.9848 at 17.39 GHz
   * - SRC to VSS (221.6 fF)
     - 9.059 dB
     - -8.655 dB
     - 0.9635 at 6.61 GHz
   * - RFIN to G1C (8.7 fF)
     - 9.033 dB
     - -8.658 dB
     - 0.9893 at 6.03 GHz
   * - G1C to G1 (4.4 fF)
     - 9.036 dB
     - -8.656 dB
     - 0.9892 at 6.03 GHz
   * - G1 to RFOUT (8.9 fF)
     - 9.207 dB
     - -8.797 dB
     - 0.9805 at 6.03 GHz
   * - G1 to SRC (34.2 fF)
     - 9.104 dB
     - -8.763 dB
     - 0.9878 at 6.03 GHz
   * - RFOUT to SRC (96.1 fF)
     - 9.310 dB
     - -8.581 dB
     - 0.9907 at 5.76 GHz
   * - on-tile VSS path inductance
     - 8.989 dB
     - -8.731 dB
     - 0.9915 at 19.06 GHz
   * - 0.5 ohm in series with SRC
     - 8.571 dB
     - -8.754 dB
     - 0.9878 at 6.03 GHz
   * - RFIN, G1C, G1 and RFOUT coupling (302.6 and 234.4 fF)
     - 9.974 dB
     - -10.454 dB
     - 1.0104 at 60.29 GHz

Against section 12.1 the drain's capacitance to VSS fell from 164.9 to
112.8 fF with the shorter drain line, and its coupling to SRC rose from 67.2
to 96.1 fF with the planes. The source plane and the drain spine lie side by
side over the stack, and the loss table puts 0.27 dB of S21 on that
coupling.

14.7 Not done
-------------

- The CC shares stand as one 2-by-2 block beside the G2 spine, not one share
  against each stack row as the plan's section 3.1 asks. A share of 41 um
  does not fit against a row of about 9 um, and a share drawn over its row
  has the room of the row's body between the bus strips, about a fifth of
  its area. mu holds on the rc extraction without the change. The layout
  estimate with the inside paths at twice their value, which is where the
  CC loop counts (section 10.3), is the sizing sweep's target and was not
  run here. The item stands in ``signoff/pending`` under mbark:driver:layout.
- The drain's 0.2 ohm (section 14.3).
- pad_60 is not drawn. On the kept tile's merged extraction (``make
  input-capacitance``, section 13) pad_60 on RFIN gives 0.078 dB of S11 and
  0.013 dB of S21 at ss_hot, and on RFLOAD it costs 0.019 dB of S21. The pad
  side is one figure for every pad in sizes.toml, RT and CIN set the input
  match and are swept in the sizing step, so both pads stay pad_80 here,
  and the RFIN pad size goes into that sweep.

15 Cascode gate that follows the supply
=======================================

Row vds_0dbm bounds the drain load, and M2 carries the rail plus the swing
less the middle node. This section adds a term to the cascode gate VCG that
rises with VDD, so that the middle node rises with the rail, and gives its
design reasoning, its transfer from the supply, the rows it moves and the
short form of the ripple bench derived again with it. The tile kept is main
at 4a95d5f.

15.1 Circuit
------------

The term is a fraction of VDD, filtered on its own, that pulls VCG through
a resistor against the existing VC filter. Four blocks are added, each an
rppd or cmim primitive drawn in the tile, and the VC filter XRVC grows from
50 to 400 kohm.

.. list-table::
   :header-rows: 1

   * - Block
     - Between
     - Size
   * - XRDT, vc_sense_top
     - VDD and VSN
     - 625 kohm, 4 segments
   * - XRDB, vc_sense_bottom
     - VSN and VSS
     - 3.33 Mohm, 22 segments
   * - XCL, vc_sense_cap
     - VSN and VSS
     - 2 by 2 units of 58 um, 20.22 pF by hand
   * - XRL, vc_lift
     - VSN and VCG
     - 126 kohm, 2 segments
   * - XRVC, vc_filter
     - VC and VCG
     - 400 kohm, 4 segments (was 50 kohm)

VCG is then a weighted mean of VC and VSN: VCG = VC + w (VSN - VC), with
the divider's ratio k = 3.33 / 3.955 = 0.842 and w = 400 / (400 + 126 + 526)
= 0.380, 526 kohm being the divider's own resistance. The ratio puts VSN at
0.909 V at 1.08 V, the highest VC of the supply bench at 1.08 V (ss, -40 C,
IREF +10 %, schematic), so that at 1.08 V the term does not lower VCG at
any corner and raises it by up to 64 mV where VC is lower. At 1.32 V VSN is
1.111 V, and VCG rises by w (1.111 V - VC). A term that is exactly zero at
1.08 V at every corner would need a voltage reference, which the tile does
not have; a term that raises VCG is harmless to the margins at 1.08 V,
because vc_margin and iref_headroom follow VC and VB, which it does not move,
and m1_margin grows with VCG. The filter's resistance is high so that XCL
stays at 20 pF: with XRVC at 50 kohm the same weight and a 30 kHz corner
need more than 100 pF (15.3).

Three other forms were weighed before this one, by hand or on the schematic.

- An ideal offset in series with XRVC (a study edit on the schematic, never
  in the tile) set how much VCG must rise. At ff_cold M2's VDS at 0 dBm
  fell from 1.451 V to 1.380, 1.344 and 1.308 V for 80, 120 and 160 mV, and
  IDD at ff, 1.32 V, 85 C moved by 0.03 mA at most (scratch runs of the
  supply and p1db benches, not kept).
- A pmos or a source follower that turns on above a threshold gives a term
  that is zero at 1.08 V, but its threshold falls by about 125 mV from
  -40 to 85 C, half the supply's span of 240 mV, so it would lift VCG several
  times more when hot than cold. It was not drawn.
- The weighted mean with XRVC at 50 kohm needs R_y + R_D of 82 kohm for the
  weight, and the node's resistance then asks 127 to 160 pF for a 30 kHz
  corner, by hand. It was not drawn.

The blocks stand north of the bias row inside the guard ring, which now
reaches y = 640 um, 11.2 um or more from the north pads' openings
(Pad.d1R). VCG and VC rise on Metal3 east of the pmos mirror to Metal4
tracks under the resistors, VSN runs on Metal5 over the VDD line to XCL's
top plate, and XCL's bottom plate joins the plane by a Metal5 tab. The
tile is DRC and LVS clean (``signoff run signoff/driver.toml --only
drc,lvs``).

15.2 Run time of the segments
-----------------------------

The resistors were first drawn in segments of about 100 um, 96 rppd
devices in all. Each is a Verilog-A instance of the kit's model, and the
ripple bench at tt on the merged extraction took 313 s against 31 s for the
tile before (one run each, other runs sharing the machine), 168 s with the
same resistors written as ideal ones. The resistors were drawn again in
segments of 124 to 307 um, 32 devices, and the same run took 20.1 s against
9.2 s. The CI time of the benches grows accordingly (README, section 4).

15.3 Transfer from the supply
-----------------------------

``make supply-term`` (``benches/studies/supply_term.py``) runs AC on the
schematic with VDD as the source and gives the following magnitudes at tt.

.. list-table::
   :header-rows: 1

   * - Frequency
     - VSN
     - VCG
     - VC
   * - 1 kHz (DC)
     - 0.4371 V/V
     - 0.3404 V/V
     - 0.0333 V/V
   * - 30 kHz
     - 0.2615 V/V
     - 0.1965 V/V
     - 0.0332 V/V
   * - 1 MHz
     - 0.0140 V/V
     - 0.0264 V/V
     - 0.0826 V/V
   * - 10 MHz
     - 0.0012 V/V
     - 0.0238 V/V
     - 0.5025 V/V

Before the change a scratch AC run of the same kind (not kept) gave VCG
0.0338 V/V at 1 kHz, 0.0339 V/V at 30 kHz, 0.0466 V/V at 1 MHz and
0.0337 V/V at 10 MHz, so the ripple on VCG at 1 MHz falls from 0.047 to
0.026 V/V, under the 0.09 V/V of the present path that the plan names. VC
itself still follows the pmos mirror's output capacitance at 10 MHz, as
before. By hand, two nodes (VSN with XRDT, XRDB, XCL and XRL; VCG with XRL,
XRVC to the VC diode, taken as AC ground, and CC of 10.11 pF) give VSN over
VDD of 0.4209 V/V at DC against the run's 0.4371, and a -3 dB point of
22.60 kHz against the run's 22.28 kHz, within the study's 10 %; the term's
filter corner is therefore at or below 30 kHz. The study's tests hold the
hand formula to its one-pole limit and the corner search to a one-pole
response.

The same study gives, at ff_cold's process and temperature on the
schematic, the following operating points against VDD, with M2's VDS at
0 dBm from the p1db bench at each supply.

.. list-table::
   :header-rows: 1

   * - VDD
     - VCG
     - Middle node
     - M2's VDS at 0 dBm
   * - 1.08 V
     - 0.8354 V
     - 0.2676 V
     - 1.1772 V
   * - 1.14 V
     - 0.8561 V
     - 0.2879 V
     - 1.2174 V
   * - 1.20 V
     - 0.8766 V
     - 0.3081 V
     - 1.2576 V
   * - 1.26 V
     - 0.8969 V
     - 0.3281 V
     - 1.2977 V
   * - 1.32 V
     - 0.9172 V
     - 0.3481 V
     - 1.3382 V

15.4 Rows on the extraction
---------------------------

A whole ``signoff run signoff/driver.toml`` on the tile with the term (the
p1db levels then ended at -2 dBm, and tt and ff_cold at their own supply
did not compress within them) and ``signoff sim signoff/driver.toml p1db``
at each corner after the levels were taken to +2 dBm gave the following
figures, beside those of the run at a876480 before the change.

.. list-table::
   :header-rows: 1

   * - Row
     - Before (a876480)
     - With the term
   * - vds_0dbm
     - 1.4477 V at ff_cold
     - 1.3351 V at ff_cold, 1.2226 V at tt, 1.1166 V at ss_hot
   * - vds_p1db (stretch)
     - 1.7435 V at ff_cold, missed
     - 1.8473 V at ff_cold, 1.5985 V at tt, missed
   * - op1db
     - 4.322 dBm at ff_cold, 1.08 V
     - 5.150 dBm at ss_hot, 1.08 V
   * - sideband
     - 46.58 dBc at ff_cold
     - 47.85 dBc at ff_cold
   * - idd
     - 11.492 mA at ff_cold, 85 C
     - 11.491 mA at ff_cold, 85 C
   * - vc_margin
     - 51.8 mV at ss_hot, 85 C
     - 52.2 mV at ss_hot, 85 C
   * - m1_margin
     - 51.9 mV at tt, -40 C
     - 61.1 mV at ss_hot, -40 C
   * - iref_headroom
     - 0.3923 V
     - 0.3923 V
   * - reference_margin
     - 53.3 mV
     - 53.3 mV
   * - s21, s11, mu (c only)
     - 9.036 dB, -8.656 dB, 0.9892
     - 9.080 dB, -8.656 dB, 0.9885

vds_0dbm at ff_cold falls by 112.6 mV. Every margin row at 1.08 V and the
sideband rows hold, and sideband_yield and op1db_yield stay at 1.

``make build-rc`` and ``make port-resistance`` on the kept tile give the
same source and drain resistance as in section 14 (0.0901 and 0.3626 ohm),
and the comparison of section 14.4 (run folder ``build/study/rc_4a95d5f``)
gives S21 0.144 to 0.199 dB lower with wire resistance (0.164 to 0.199 dB
at ss_hot, 8.907 dB there), S11 0.21 to 0.27 dB lower, and mu of 1.0000009
or more from 9.55 MHz to 60.3 GHz at every condition of the three corners,
1.0216 or more above 1 GHz.

IDD with the 40-sample mismatch at ff, 1.32 V (``signoff sim
signoff/driver.toml supply --corner ff_cold --samples 40 --at temp=85``,
and ``temp=-40``) is given in the following table, on the merged extraction
before (a clean clone of a12de06) and after.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Before, IREF +10 %
     - With the term, IREF +10 %
   * - 85 C
     - 10.578 to 12.715 mA, sigma 0.457 mA
     - 10.625 to 12.270 mA, sigma 0.393 mA
   * - -40 C
     - 10.204 to 12.647 mA, sigma 0.524 mA
     - 10.252 to 12.124 mA, sigma 0.451 mA

The term narrows the spread, since M1 and M3's copy both sit further in
saturation, but samples still pass 12 mA in both, through the mirror's
mismatch (design review, finding 7.4). No row holds IDD with mismatch; the
nominal row idd holds, and the spread is the sizing step's.

15.5 Short form of the ripple bench
-----------------------------------

The Volterra model takes its VC path from AC runs of the tile
(``mbark/volterra/driver.py``, ripple_transfers), so it holds the new term.
Its sideband against the ripple frequency at the sizes of this section
(``python -m mbark.volterra.driver --corner C --ripple F``) is given in the
following table. At 1 MHz the model read 48.22, 48.12 and 48.35 dBc at tt,
ff_cold and ss_hot before the change (a clean clone of a12de06), and the
cascode path's share fell from 0.21 to 0.24 to 0.08 to 0.11.

.. list-table::
   :header-rows: 1

   * - Ripple
     - tt
     - ff_cold
     - ss_hot
   * - 1 MHz
     - 48.80 dBc
     - 48.62 dBc
     - 48.73 dBc
   * - 114.29 MHz (2.4 GHz / 21)
     - 48.01 dBc
     - 46.92 dBc
     - 48.68 dBc
   * - 150 MHz (/ 16)
     - 48.81 dBc
     - 47.93 dBc
     - 49.25 dBc
   * - 160 MHz (/ 15)
     - 48.98 dBc
     - 48.14 dBc
     - 49.36 dBc
   * - 171.43 MHz (/ 14)
     - 49.16 dBc
     - 48.37 dBc
     - 49.48 dBc
   * - 184.62 MHz (/ 13)
     - 49.33 dBc
     - 48.60 dBc
     - 49.60 dBc

``python -m mbark.driver.ripple_full --corners tt ff_cold`` with the
short form at 114.29 MHz, on the tile with its resistors in 96 segments
(the same values), gave tt 47.303 against 47.989 dBc (-0.685 dB, met) and
ff_cold 46.029 against 47.574 dBc (-1.544 dB, missed). The model puts
171.43 MHz within 0.36 dB of 1 MHz at tt and ff_cold (+0.36 and -0.25 dB),
and 0.75 dB above it at ss_hot, so the bench now runs there (21 carrier
periods became 14, a record of 5.83 ns). ``make ripple-full``, now at tt
and ff_cold, and ss_hot beside them (``--corners tt ff_cold ss_hot``) gave
the following on the kept tile.

.. list-table::
   :header-rows: 1

   * - Corner
     - Short form, 171.43 MHz
     - Full case, 1 MHz
     - Difference
   * - tt
     - 48.441 dBc
     - 47.961 dBc
     - +0.480 dB, met
   * - ff_cold
     - 47.461 dBc
     - 47.504 dBc
     - -0.044 dB, met
   * - ss_hot
     - 48.854 dBc
     - 48.210 dBc
     - +0.644 dB, met

The full case starts VSN and VCG at the ripple phase that the bench's start
sets for VCG alone; VSN's own ripple at 1 MHz (0.7 mV) then decays over its
7 us, which the 1 us record does not wait for. The agreement above holds
with it.

15.6 Not done
-------------

- The volterra rows on the extraction stay listed, as before this section.
- The CI time on 2 cores was not measured again (README, section 4).
