..
   ---------------------------------------------------------------------------
   primitives.rst  datasheet of the primitive cell library
   ---------------------------------------------------------------------------

=========================
mbark primitive cells
=========================

1 MOS transistor
================

``mbark/primitives/mos.py`` draws a multi-finger sg13_lv_nmos or sg13_lv_pmos
as one row of gate fingers on a shared diffusion. Source and drain columns
alternate, starting and ending with a source column for an even finger count.
Every column carries its contacts and a Metal1 strip. The source strips run
down to a Metal1 source bus under the row. The drain strips rise through Via1
to Metal2 risers, which cross the gate strap to a Metal2 drain bus above the
row. The gate fingers are joined by a poly bar above the diffusion, with one
contact on every finger to a Metal1 gate strap, so the gate is strapped at one
end. A tie strip runs the full width under the source bus (ptap in pSD for
nmos, ntap inside the NWell for pmos), so the cell passes DRC alone.

The cell has the following ports, each labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - D
     - Metal2
     - drain bus
   * - G
     - Metal1
     - gate strap
   * - S
     - Metal1
     - source bus
   * - B
     - Metal1
     - substrate or NWell tie

The subcircuit holds one kit device with ``w`` equal to fingers times finger
width, ``l`` and ``ng``, and no ``m``.

1.1 Sizing from current
-----------------------

The generator takes a DC design current through the drain. Wire widths and cut
counts follow the limits of the SG13G2 Process Specification, section 2.15, and
the generator raises an error that names the rule when a size or a given width
cannot carry the current. The limits used are given in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Current it carries
     - Limit
   * - contacts of a column
     - its fingers' share (twice that for an inner column)
     - JMAXCNT, 0.3 mA a contact
   * - Metal1 strip, 0.21 um
     - as the column
     - IMAXM1, 0.36 mA up to 0.36 um
   * - Via1 of a drain column
     - as the column
     - JMAXVIA1, 0.4 mA a via
   * - Metal2 riser
     - as the column
     - IMAXM2, 0.6 mA up to 0.3 um, then JMAXM2
   * - Metal1 source bus
     - the whole design current
     - JMAXM1, 1 mA/um above 0.36 um
   * - Metal2 drain bus
     - the whole design current
     - JMAXM2, 2 mA/um above 0.3 um

The finger width must hold one contact (Cnt.a plus twice Cnt.c, 0.30 um), and
the far edge of the diffusion must lie within 20 um of the tie (LU.a, LU.b),
which allows fingers up to 19.48 um at the narrowest source bus.

1.2 Library sizes
-----------------

Six sizes are built and signed off. The area and wiring capacitance are the
figures of ``signoff run signoff/primitives.toml`` (signoff 1.6c, Magic
extraction with capacitance only), run on 2026-12-23 from this revision.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers x width, L
     - Design current
     - Area
     - Wiring C
   * - nmos_nf2
     - sg13_lv_nmos
     - 2 x 1 um, 0.13 um
     - 0.1 mA
     - 6.55 um2
     - 1.23 fF
   * - nmos_nf16
     - sg13_lv_nmos
     - 16 x 2 um, 0.13 um
     - 1 mA
     - 47.3 um2
     - 11.2 fF
   * - nmos_nf120
     - sg13_lv_nmos
     - 120 x 2 um, 0.13 um
     - 8 mA
     - 968 um2
     - 102 fF
   * - pmos_nf2
     - sg13_lv_pmos
     - 2 x 1 um, 0.13 um
     - 0.1 mA
     - 8.13 um2
     - 1.35 fF
   * - pmos_nf16
     - sg13_lv_pmos
     - 16 x 2 um, 0.13 um
     - 1 mA
     - 51.0 um2
     - 11.7 fF
   * - pmos_nf120
     - sg13_lv_pmos
     - 120 x 2 um, 0.13 um
     - 4 mA
     - 609 um2
     - 93.9 fF

2 Cascode stack
===============

``mbark/primitives/cascode.py`` draws two sg13_lv_nmos in series on one
diffusion. Each finger is a lower gate G1 and an upper gate G2, with the
middle node as a diffusion between them, and the fingers alternate
S-G1-M-G2-D-G2-M-G1-S so that neighbours share their source and drain
columns. G1 is strapped on Metal1 under the row and G2 above it. The source
and drain columns rise through Via1 and leave on Metal2 buses that cross
those straps, sized from the design current as in the MOS cell. A closed ptap
ring surrounds the cell.

The middle node takes one of two forms, set by the argument ``middle``. In
the private form it is an uncontacted diffusion of Gat.b (0.18 um, or the
argument ``middle_width``), so a stack of n fingers has n separate middle
nodes, and its subcircuit repeats n pairs of single-finger devices. In the
strapped form every middle diffusion is one contact wide (0.38 um) and holds
one stacked Cont, Via1 and Via2, and a Metal3 strap along the row joins them.
Its subcircuit is then the joined form of the driver schematic, two devices of
n fingers on one middle net M, and LVS merges the drawn fingers into those two
devices.

The fingers split evenly into ``rows`` rows, stacked upwards with 0.6 um
between the drain bus of one row and the source bus of the next. With more
than one row, the rows are joined on spines beyond their ends, each net on its
own metal, as given in the following table. An uneven split, zero rows, more
rows than finger pairs and an unknown form are refused.

With ``planes = true`` (two rows or more) every second row is mirrored and
the rows abut on their buses, which pair up from the bottom as S, DD, SS,
DD, S. The source buses are widened to 3 um, the drain buses keep the width
of their current. Each bus group is raised along its whole length through
arrays of Via2, Via3 and Via4 (0.19 um cuts at 0.29 um) on Metal3, Metal4 and
Metal5 strips of the group's width, and through TopVia1 to a TopMetal1 strip.
The drain strips are kept to their TopVia1 arrays and join on a TopMetal1
spine, 6 um wide, beyond the row ends. The source strips are at least
3.86 um wide, so that two rows of TopVia2 fit, and four TopMetal2 fingers,
each under 30 um wide (Slt.c) and 3 um apart, cover them and join along the
bottom strip. The planes add no device, so the subcircuit is the same.

.. list-table::
   :header-rows: 1

   * - Net
     - In a row
     - Spine
     - Spine width
   * - G1
     - Metal1 strap on the source side
     - Metal1, left
     - 0.5 um
   * - S
     - Metal2 bus, sized for the row's current
     - Metal2, left of the rows, inside the G1 spine
     - sized for the whole current
   * - G2
     - Metal1 strap on the drain side
     - Metal1, right
     - 0.5 um
   * - D
     - Metal2 bus, sized for the row's current
     - Metal2, right of the rows, inside the G2 spine
     - sized for the whole current
   * - M (strapped)
     - Metal3 strap at the middle of the diffusion
     - Metal3, outermost right
     - 0.2 um

The cell has the following ports. With one row they lie on the row's own
straps and buses, and with more rows on the spines. With planes, D is the
TopMetal1 drain spine and S the TopMetal2 fingers' bottom bar.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - D
     - Metal2 (TopMetal1 with planes)
     - drain of the upper device
   * - G1
     - Metal1
     - lower (common-source) gate
   * - G2
     - Metal1
     - upper (cascode) gate
   * - S
     - Metal2 (TopMetal2 with planes)
     - source of the lower device
   * - B
     - Metal1
     - substrate ring

2.1 The driver's stack
----------------------

The driver's stack (cascode_s320r4, 320 fingers of 2 um by 0.13 um, 12 mA,
four rows of 80, strapped, with planes) is shown below. The picture is generated from the
cell's GDS by ``make pictures`` (``scripts/render_gds.py`` in KLayout, with
the kit's layer colours).

.. figure:: cascode_s320r4.png
   :width: 100 %

   cascode_s320r4, 99.4 um by 35.7 um, generated by ``make pictures``

The signoff bench ``stack`` (``mbark/checks/stack.py``) reads the cell's
extracted netlist and GDS. Its figures in the run of ``signoff run
signoff/primitives.toml`` at a876480 (the stack with planes; the figures
without planes, from the run at 4a6d361, are given beside them) are given in
the following table.
The kit's figures are those that the sg13_lv_nmos subcircuit computes for the
joined schematic (w of 640 um, ng of 320, as and ad not given), with z1 and z2
read from the kit's model file.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted, planes
     - Extracted, no planes
     - Kit, joined schematic
   * - drawn area (bounding box)
     - 3547 um2
     - 3044 um2
     - none
   * - source diffusion
     - 124.0 um2
     - 124.0 um2
     - 122.2 um2
   * - drain diffusion
     - 121.6 um2
     - 121.6 um2
     - 121.6 um2
   * - middle diffusion
     - 243.2 um2
     - 243.2 um2
     - 243.8 um2
   * - middle net capacitance
     - 175.1 fF
     - 159.4 fF
     - none
   * - G1 net capacitance
     - 134.0 fF
     - 126.3 fF
     - none
   * - G2 net capacitance
     - 126.1 fF
     - 124.0 fF
     - none
   * - source net capacitance
     - 284.3 fF
     - 190.8 fF
     - none
   * - drain net capacitance
     - 235.2 fF
     - 191.6 fF
     - none

Magic gives each device half of a shared column and the whole of an end
column, so the extracted areas equal the drawn ones. The source is 1.5 %
above the kit's figure because four rows have eight end columns of 0.34 um
where the kit's single row has two. The project rows stack_source_area and
stack_drain_area hold both ratios between 0.95 and 1.05. The net capacitances
are Magic's wiring capacitances with typical coefficients and carry no device
capacitance. The capacitance on G1 adds to the gate's own at RFIN. Added to
the driver's pre-layout estimate, this wiring fails S21, S11 and mu at the
sizes chosen without it (driver sizing report, section 9.6).

The middle net's capacitance was first 395.8 fF, with a full column of
contacts and Via1 in every middle diffusion (a draft of the generator, run
through drc, lvs and pex by ``signoff run`` on a scratch configuration of the
three strapped cells). Most of it was the Metal1 and Metal2 of the middle
columns beside the source and drain columns, 0.3 um away. The middle carries
no DC current of its own, so the generator now places a single stacked
contact and via in each middle, which gave 159.4 fF. The drawn diffusion was
unchanged, but the capacitance from drain to source rose from 24.3 to 65.6 fF,
because the middle columns no longer screen the source and drain columns from
each other, and the total wiring capacitance fell from 682 to 491 fF.

Each row's source and drain buses carry a quarter of the current over about
82 um of Metal2 1.5 um wide. At the typical Metal2 sheet resistance of
88 mohm/sq (SG13G2 Process Specification, RSMET2) that is about 4.8 ohm end
to end, a hand figure that the capacitance-only extraction does not see. The
planes join the buses from above along their length. ``make stack-rc``
extracts the cell alone with wire resistance, merges its fingers and gives
0.0862 ohm from S to the lower device's source and 0.2158 ohm from D to the
upper device's drain (run at a876480). Magic writes each source column,
from the device's terminal to the bus, as one resistor of 5.58 ohm. By hand,
six contacts at 17 ohm (2.83 ohm), five Via1 at 9 ohm (1.80 ohm) and about
ten squares of the 0.2 um Metal2 riser at 88 mohm (0.85 ohm) make 5.48 ohm.
The 164 source columns in parallel give about 0.034 ohm of the 0.0862 ohm. The planes add
284.3 less 190.8 fF to the source net and 235.2 less 191.6 fF to the drain
net, mostly to the substrate; the driver sizing report, section 14, weighs
both against the tile's S21.

2.2 Strap fault
---------------

``tests/faults/strap_open.patch`` is a deliberate test bug: the G2 strap of
the second row stops at the row's last gate, short of the G2 spine. It is a
fault of ``signoff/primitives.toml`` and must fail LVS of cascode_s320r4. In
the run on this revision signoff's faults check reported it caught by
lvs:cascode_s320r4, with three devices in the layout against the schematic's
two and the row's upper gates on a net of their own.

3 Mirror and common-centroid pair
=================================

``mbark/primitives/row.py`` draws a row of 2-finger pitch units on one
diffusion, and ``mirror.py`` and ``centroid_pair.py`` choose its units. Each
unit belongs to one device. Its gate fingers are joined by a poly bar and
reach the device's Metal1 gate track through a poly riser, and its drain
columns reach the device's Metal3 drain track through Metal2 risers. The
common source leaves on a Metal1 bus under the row. A dummy finger closes each
end of the row, with its gate and its outer column tied to the ring (bulk), so
that every active finger sees the same neighbours. A ptap ring (nmos) or an
ntap ring in NWell (pmos) surrounds the cell.

The mirror's reference is diode-connected inside the cell, with its drain
track joined to the gate track by a Via1-Metal2-Via2 stack. The reference
units sit in the middle of the row and each output's units are split to both
sides of them. The pair places its units as ABBA, repeated, so that the gate
centroids of A and B coincide in the drawn layout. The centroids are read
back from the GDS by ``mbark/checks/centroid.py``, which traces every channel
through its poly, a contact and its Metal1 to the port label, and is run on
every pair size by the tests. A two-row cross pattern is not built.

The cells have the following ports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
     - Function
   * - mirror
     - REF
     - Metal1
     - reference drain and common gate
   * - mirror
     - OUT1, OUT2, ...
     - Metal3
     - output drains
   * - pair
     - DA, DB
     - Metal3
     - drains
   * - pair
     - GA, GB
     - Metal1
     - gates
   * - both
     - S
     - Metal1
     - common source
   * - both
     - B
     - Metal1
     - ring, dummy gates and dummy sources

3.1 Mirror accuracy
-------------------

The medium mirror (mirror_n4, a reference of 4 fingers of 2 um by 0.13 um and
an output of 16, ratio 4) was simulated on its extracted netlist at tt with
40 mismatch samples by ``make mirror-mismatch``, which runs
``signoff sim signoff/primitives.toml mirror --corner tt --samples 40`` and
then ``mbark/checks/mismatch.py``. The bench drives 150 uA into the reference
and holds the output at the reference voltage. The results of that run are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ratio mean
     - 4.0085
   * - ratio sigma, relative
     - 4.56 %
   * - hand sigma, relative
     - 4.71 %
   * - sampled over hand
     - 0.97

The hand figure uses the kit's one-sigma mismatch parameters of
sg13_lv_nmos (delvto_mm 3.9 mV um, factuo_mm 0.5 % um, dw_mm 4 nm, dl_mm 2 nm,
from the kit's MOS mismatch library) for each 2 um by 0.13 um finger, because
Magic extracts every finger as a device with its own draw. The finger's gm/Id
of 10.5 /V and its length sensitivity d ln Id / d ln L of +1.50 (the halo
makes a longer finger carry more current) come from ngspice at the sampled
reference voltage, with the gate stepped and the drain held, because a
threshold error acts on VGS alone. One finger then has a current sigma of
8.4 %, dominated by the threshold term of 8.0 %, and the ratio of 4 and 16
fingers has 8.4 % times the root of 1/4 + 1/16. A test compares both
sensitivities with a second calculation (the model's own gm over ids at the
operating point, and a central difference of ln Id against ln L) at one
nmos and one pmos point.
Note that a sigma near 5 % at 0.13 um is
large for a bias mirror, so the driver's M3 and its copies should be drawn
longer or wider than the minimum.

4 Guard ring
============

``mbark/primitives/guard_ring.py`` draws a closed tie ring round an inner
rectangle: four overlapping sides of Activ and Metal1 with one row of
contacts, in pSD for a ptap ring, or as N+ diffusion inside an NWell that
covers the ring and its inside for an ntap ring. The width and the contact
pitch are arguments. Every composite cell above uses the same ring, and the
diffusion of a cell must lie within LU.a or LU.b (20 um) of it. The
standalone ring cell has the one port B on Metal1.

5 MIM bypass array
==================

``mbark/primitives/cmim_array.py`` draws rows and columns of square or
rectangular cap_cmim units on one Metal5 bottom plate, which encloses every
MIM by MIM.c (0.6 um). Each unit's top plate is TopMetal1, 0.35 um inside the
MIM, joined to it by Vmim cuts at the kit PCell's 1.26 um pitch. The kit
PCell's Vmim layer is used in place of TopVia1, as the layout rules allow
inside a MIM, so the kit's extraction recognises every unit. The top plates
are joined by 2 um TopMetal1 bridges along each row and up the first column.
A unit may not exceed MIM.g (5625 um2), and a unit side must leave a top plate
of TM1.a. A ptap ring surrounds the array and gives the substrate port B.

The array has the ports PLUS (TopMetal1, the top plate) and MINUS (Metal5,
the bottom plate). Its capacitance by hand is the kit's area coefficient of
1.5 fF/um2 times the MIM area plus 0.04 fF/um times its perimeter, for each
unit (the kit's cmim_core model). The three arrays were extracted with
``signoff extract signoff/primitives.toml cmim_7 cmim_2p4 cmim_10p`` and
measured by ngspice AC at 1 MHz with
``python3 -m mbark.checks.capacitance build/extracted/CELL.spice CELL``. The
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Hand
     - Extracted, ngspice
     - Difference
   * - cmim_7
     - 1 of 7 um x 7 um
     - 74.62 fF
     - 75.94 fF
     - +1.8 %
   * - cmim_2p4
     - 4 of 20 um x 20 um
     - 2412.8 fF
     - 2426.2 fF
     - +0.56 %
   * - cmim_10p
     - 4 of 41 um x 41 um
     - 10112 fF
     - 10139 fF
     - +0.27 %

The extracted values are higher by the wiring capacitance between the plates
that Magic adds, 1.3 fF in cmim_7 and 14.7 fF in cmim_10p.

6 rppd resistor
===============

``mbark/primitives/rppd.py`` draws an rppd resistor as one or more straight
bodies of GatPoly in pSD, each under SalBlock for its whole length and inside
EXTBlock, with PolyRes over the body. Each head carries a row of contacts at
exactly Rppd.c (0.2 um) from the SalBlock edge. Segments lie side by side at
0.82 um spacing and are joined head to head in Metal1, so the subcircuit holds
one rppd a segment in series. A ptap ring gives the substrate port B, which is
the bulk terminal of the kit's rppd model.

The length is given, or found from a target resistance with the kit model's
own terms at the typical corner: 260 ohm/sq over an effective width of
w + 0.012 um (0.006 um from the rppd subcircuit and 0.006 um from the xw of
its r3_cmc card), and 35 um ohm over w at each head. Note that the value the
kit's PCell prints on its label uses w + 0.006 um and so reads 1 % higher
than the model simulates at 0.5 um. The generator refuses a width under
Rppd.a, a body under Rppd.e and a design current above IMRPPD (1.2 mA/um).

The three sizes were extracted by signoff and simulated at 10 mV by ngspice at
the typical corner. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Body
     - Target
     - Extracted, ngspice
   * - rppd_50
     - 1 segment, 10 um x 1.655 um
     - 50 ohm
     - 49.98 ohm
   * - rppd_1k
     - 1 segment, 0.5 um x 1.695 um
     - 1000 ohm
     - 1000.7 ohm
   * - rppd_5k
     - 4 segments, 1 um x 4.595 um
     - 5000 ohm
     - 5002.1 ohm

7 Geometric checks
==================

Extraction sees neither an open substrate ring nor a missing bypass unit, so
``mbark/checks/geometry.py`` proves both from the GDS with KLayout's region
operations. A ring is closed when its merged Activ, pSD and Metal1 are each
one polygon with exactly one hole, and every enclosed cell lies inside that
hole. A bypass array is present when the layout places each array of the
schematic as often as the schematic does, with as many MIM units of the same
size as the schematic's cap_cmim devices, each joined by Vmim to the top plate
labelled PLUS and lying wholly on the Metal5 plate labelled MINUS. The module
prints ring_closed and bypass_present as 0 or 1, and exits non-zero on a
missing or unreadable file, cell, layer or label.

Signoff's LVS refuses a schematic with no device, so the three ring cells
cannot pass it. Their rows stay open in ``signoff/pending`` with a reason that
starts with 'tool:', and the project's row ring_cells_closed stands in. It is
met when every ring cell is closed and extracts as the one net B with no
device. The project's row array_cells_present holds the three arrays to their
own schematics. Both are printed by the signoff bench ``geometry``.

8 Composite and passive cell sizes
==================================

Every size below is built and passes DRC and extraction, and every one but
the ring cells (section 7) and the pads (section 10) passes LVS. The area and wiring capacitance are
the figures of ``signoff run signoff/primitives.toml`` (signoff 1.6c, Magic
extraction with capacitance only) on this revision.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Design current
     - Area
     - Wiring C
   * - cascode_nf2
     - 2 fingers of 1 um, 0.13 um, each device
     - 0.1 mA
     - 14.8 um2
     - 1.90 fF
   * - cascode_nf16
     - 16 fingers of 2 um, 0.13 um, each device
     - 1 mA
     - 91.0 um2
     - 16.7 fF
   * - cascode_nf240
     - 240 fingers of 2 um, 0.13 um, each device
     - 10 mA
     - 3012 um2
     - 284 fF
   * - cascode_s8r2
     - 8 fingers of 1 um, 0.13 um, each device, 2 rows, strapped
     - 0.4 mA
     - 87.0 um2
     - 12.9 fF
   * - cascode_s48r3
     - 48 fingers of 2 um, 0.13 um, each device, 3 rows, strapped
     - 2 mA
     - 390 um2
     - 74.3 fF
   * - cascode_s320r4
     - 320 fingers of 2 um, 0.13 um, each device, 4 rows, strapped, with planes
     - 12 mA
     - 3547 um2
     - 593 fF
   * - mirror_n1
     - nmos 2 to 2 fingers of 1 um, 0.13 um
     - 0.05 mA reference
     - 24.1 um2
     - 3.08 fF
   * - mirror_n4
     - nmos 4 to 16 fingers of 2 um, 0.13 um
     - 0.15 mA reference
     - 86.2 um2
     - 16.7 fF
   * - mirror_p2
     - pmos 4 to 4 and 8 fingers of 2 um, 0.5 um
     - 0.1 mA reference
     - 129 um2
     - 20.4 fF
   * - pair_n1
     - nmos ABBA, 4 and 4 fingers of 1 um, 0.13 um
     - 0.05 mA each
     - 37.3 um2
     - 5.37 fF
   * - pair_n2
     - nmos ABBA twice, 8 and 8 fingers of 2 um, 0.5 um
     - 0.1 mA each
     - 115 um2
     - 17.9 fF
   * - pair_p4
     - pmos ABBA twice, 16 and 16 fingers of 2 um, 0.5 um
     - 0.2 mA each
     - 229 um2
     - 38.0 fF
   * - ring_small
     - ptap ring round 5 um x 5 um, 0.3 um wide
     - none
     - 32.5 um2
     - none
   * - ring_medium
     - ptap ring round 40 um x 20 um, 0.5 um wide, 0.5 um pitch
     - none
     - 867 um2
     - none
   * - ring_large
     - ptap ring round 200 um x 60 um, 1 um wide, 0.68 um pitch
     - none
     - 12550 um2
     - none
   * - cmim_7
     - 1 cap_cmim of 7 um x 7 um
     - none
     - 90.3 um2
     - see section 5
   * - cmim_2p4
     - 4 cap_cmim of 20 um x 20 um
     - none
     - 1918 um2
     - see section 5
   * - cmim_10p
     - 4 cap_cmim of 41 um x 41 um
     - none
     - 7362 um2
     - see section 5
   * - rppd_50
     - rppd, 1 segment of 10 um
     - none
     - 55.4 um2
     - see section 6
   * - rppd_1k
     - rppd, 1 segment of 0.5 um
     - none
     - 11.9 um2
     - see section 6
   * - rppd_5k
     - rppd, 4 segments of 1 um
     - none
     - 64.1 um2
     - see section 6
   * - pad_60
     - TopMetal2 pad of 60 um
     - none
     - 3600 um2
     - 19.1 fF
   * - pad_80
     - TopMetal2 pad of 80 um
     - none
     - 6400 um2
     - 30.7 fF

9 Comparison with the kit PCells
================================

The size of nmos_nf16 is also drawn by the kit's SG13_dev ``nmos`` PCell in
``klayout -zz`` (``scripts/kit_pcell.py``). The PCell draws the diffusion, the
gate fingers and the contact columns but joins none of them, so
``mbark/primitives/kit_reference.py`` keeps its shapes as drawn and adds the
same strap, bus and tie wiring that ``mos.py`` adds. The two cells then differ
only in the device that each generator draws. Both are extracted by
``signoff extract`` and compared by the signoff bench ``pcell``
(``mbark/checks/pcell.py``), which prints mos_match and mos_wiring_ratio.

The bench's report from the same run is given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - nmos_nf16
     - kit_nmos_nf16
   * - model
     - sg13_lv_nmos
     - sg13_lv_nmos
   * - W (sum of extracted fingers)
     - 32 um
     - 32 um
   * - L
     - 0.13 um
     - 0.13 um
   * - fingers
     - 16
     - 16
   * - area (bounding box)
     - 47.26 um2
     - 47.26 um2
   * - wiring capacitance
     - 11.2 fF
     - 11.2 fF

The extracted netlists of the two cells are equal line for line apart from
their names, so mos_match is 1 and mos_wiring_ratio is 1.000. The wiring
capacitance that the bench sums from the netlist agrees with signoff's own
figure nmos_nf16.wiring_fF of 11.203 fF, and the bounding-box area with
nmos_nf16.area_um2 of 47.255 um2.

The size of cmim_7 is also drawn by the kit's ``cmim`` PCell (7 um by 7 um).
The PCell's plates and Vmim cuts are kept as drawn, and
``kit_reference.py`` adds the ring and port labels that ``cmim_array.py``
adds. The bench extracts both cells and measures each capacitance by ngspice
AC at the bench's corner, and mim_match is 1 where the unit count, W and L
agree exactly and the capacitances within 1 percent. The second table of the
bench's report from the same run is given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - cmim_7
     - kit_cmim_7
   * - model
     - cap_cmim
     - cap_cmim
   * - units
     - 1
     - 1
   * - W, L
     - 7 um, 7 um
     - 7 um, 7 um
   * - area (bounding box)
     - 90.25 um2
     - 90.25 um2
   * - capacitance at tt
     - 75.94 fF
     - 75.94 fF

The two extracted netlists are again equal apart from their names, so
mim_match is 1.

10 Bond pad
===========

``mbark/primitives/bond_pad.py`` draws a square of TopMetal2 whose side is
the argument ``size``, covered by the kit's pad marker (dfpad) and with a
passivation opening Pas.c (2.1 um) inside its edge. The opening is the pad
width of the layout rules, so a size whose opening falls below Pad.aR (30 um)
or above Pad.a1 (150 um) is refused, as is a size off the 5 nm grid. Nothing
is drawn under the pad (Pad.jR), and it holds no TopVia2 (Pad.kR). The tile
joins it on TopMetal2 from outside the marker, and its one port PAD is
labelled on TopMetal2 over the opening.

The pad holds no device, and signoff's LVS refuses a schematic with no
device. The items lvs:pad_60 and lvs:pad_80 therefore stay open in
``signoff/pending`` with a reason that starts with 'tool:'. The tile's LVS
will cover the pad's net once the tile is drawn. Both sizes pass DRC and
extraction.

The 80 um pad's extracted capacitance is held against the hand estimate of
the driver sizing report, section 1 (30.7 fF from Magic's TopMetal2 to
substrate coefficients), by the signoff bench ``pad``
(``mbark/checks/pad.py``) and the project row pad_capacitance, which asks for
a ratio between 0.8 and 1.2. Both figures of the run on this revision are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Pad
     - Extracted (Magic, typical)
     - Hand estimate
     - Ratio
   * - pad_80
     - 30.67 fF
     - 30.7 fF
     - 0.999

The estimate uses the same coefficients that Magic applies, so the agreement
shows that the drawn square and its extraction are as intended, not that the
coefficients are right. The 60 um pad extracts to 19.12 fF.

