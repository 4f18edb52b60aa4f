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

2 Comparison with the kit PCell
===============================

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
