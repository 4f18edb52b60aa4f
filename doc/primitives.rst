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
middle node as an uncontacted diffusion of Gat.b (0.18 um) between them, and
the fingers alternate S-G1-M-G2-D-G2-M-G1-S so that neighbours share their
source and drain columns. No metal touches a middle node, so a stack of n
fingers has n separate middle nodes, and its subcircuit repeats n pairs of
single-finger devices, one middle node each. G1 is strapped on Metal1 under
the row and G2 above it. The source and drain columns rise through Via1 and
leave on Metal2 buses that cross those straps, sized from the design current
as in the MOS cell. A closed ptap ring surrounds the cell.

The cell has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - D
     - Metal2
     - drain of the upper device
   * - G1
     - Metal1
     - lower (common-source) gate
   * - G2
     - Metal1
     - upper (cascode) gate
   * - S
     - Metal2
     - source of the lower device
   * - B
     - Metal1
     - substrate ring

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
     - 4.96 %
   * - sampled over hand
     - 0.92

The hand figure uses the kit's one-sigma mismatch parameters of
sg13_lv_nmos (delvto_mm 3.9 mV um, factuo_mm 0.5 % um, dw_mm 4 nm, dl_mm 2 nm,
from the kit's MOS mismatch library) for each 2 um by 0.13 um finger, because
Magic extracts every finger as a device with its own draw. The finger's gm/Id
of 11.1 /V and its length sensitivity d ln Id / d ln L of +1.50 (the halo
makes a longer finger carry more current) come from ngspice at the sampled
reference voltage. One finger then has a current sigma of 8.9 %, dominated by
the threshold term of 8.5 %, and the ratio of 4 and 16 fingers has
8.9 % times the root of 1/4 + 1/16. Note that a sigma near 5 % at 0.13 um is
large for a bias mirror, so the driver's M3 and its copies should be drawn
longer or wider than the minimum.

4 Composite cell sizes
======================

Every size below is built and signed off. The area and wiring capacitance are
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

5 Comparison with the kit PCell
==============================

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
nmos_nf16.area_um2 of 47.255 um2. The MIM half of the comparison is not built
yet and row pcell_mim is pending.
