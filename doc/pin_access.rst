Pin access
==========

The study compares how well the detailed router reaches the pins of the ombra cells and of
the kit's cells in the same block. ``make block-kit`` maps ``block/src/ombra_block.v`` to
the kit's sg13g2_inv_1, sg13g2_nand2_1, sg13g2_a21oi_1 and sg13g2_o21ai_1, the nearest kit
mapping, since the kit has no OAI211 cell, and routes it with the settings of the ombra
block: the same utilisation, placement density, routing layers Metal1 to Metal5, seed and
skipped buffering, and a power grid built the same way (``block/pdn_kit.tcl``), but with the
kit's own rail width, rows and tracks. ``make pin-access`` then writes a table of every
signal pin of every placed cell with ``block/pins.tcl`` and prints, for both blocks, the
share of those pins whose net the router completed and on whose pin box no violation
marker of the detailed-route report lies.

Results
-------

The run of ``make signoff``, ``make block-kit`` and ``make pin-access`` at the commit that
carries this page printed:

.. list-table::
   :header-rows: 1

   * - library
     - cell pins
     - connected with no violation on them
     - share
   * - ombra cells
     - 415
     - 415
     - 100.0%
   * - kit cells
     - 359
     - 359
     - 100.0%

.. list-table::
   :header-rows: 1

   * - ombra cell
     - free Metal1 tracks
   * - AOI21_X1
     - 7 (k = 2, 3, 5, 13 to 16)
   * - INV_X1
     - 9 (k = 2, 3, 5, 6, 12 to 16)
   * - NAND2_X1
     - 9 (k = 2, 3, 5, 6, 12 to 16)
   * - OAI211_X1
     - 7 (k = 3, 5, 6, 12 to 15)

Both routings ended with no violation at all, so the figure does not yet tell the two
libraries apart at this size and utilisation; a denser block is the next step. The routers'
logs of the same run show where the free tracks went: the detailed router laid 328 um of the
ombra block's 2,376 um of signal wire on Metal1, and 52 um of the kit block's 1,906 um.

The share is the one figure of this study that no other check recomputes. It was compared
once with a count on a block small enough to count: ``assign y = ~((a & b) | c)`` and
``assign z = ~(a & d)``, mapped to one AOI21_X1 and one NAND2_X1 and routed with the ombra
block's configuration at 10% utilisation. The NETS section of its DEF lists seven cell
pins, read net by net (A1, A2, B and Y of the AOI21_X1, A, B and Y of the NAND2_X1), all
on routed nets, and its detailed-route report holds no violation: seven of seven, as the
table printed. tests/test_pinaccess.py holds a case with a violation and an unrouted net,
whose share of four pins in six was worked out from the case's coordinates.
