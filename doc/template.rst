Cell template
=============

Every row cell is 7.56 um high and a whole number of 0.48 um ``ombra_dh`` sites wide. The
lower half, from the VSS rail at y = 0 to the VDD rail at y = 3.78 um, holds one placement of
the gate: the NMOS row beside VSS, the PMOS row beside VDD and the routing channel between
them. The upper half is its mirror image about the VDD rail. Each transistor is drawn as two
legs of half the kit's width, one in each half, and the schematic holds the network once per
half in the same way.

The figures on this page were read off the layouts that ``make cells`` (``ombra cell`` for
each cell) and ``ombra measure`` wrote at the commit that carries this page; CI builds the
cells again, and signoff's rebuilt check fails when a committed CDL, LEF or Verilog view
differs from the rebuilt one. Rule names are those of the SG13G2 Layout Rules, Rev. 0.4.

Vertical template
-----------------

Values are for the lower half, in um; the upper half mirrors them about y = 3.78. Activ
edges are those of the X1 legs, 0.37 um NMOS and 0.56 um PMOS.

.. list-table::
   :header-rows: 1

   * - item
     - from
     - to
     - reason
   * - VSS rail, Metal1
     - -0.14
     - 0.14
     - 0.28 um, centred on the edge; wider than 0.3 um would need 0.22 um space (M1.e)
   * - NMOS Activ
     - 0.28
     - 0.65
     - track k = 2 clears the contact Metal1 by the 0.18 um of M1.b
   * - NWell lower edge
     - 1.80
     -
     - 1.15 um from NMOS Activ (nmosi.c 0.39), 0.98 um below PMOS Activ (NW.c 0.31)
   * - pSD lower edge
     - 2.20
     -
     - 1.55 um from the NMOS gates (pSD.j 0.30), 0.58 um below the PMOS gates (pSD.i 0.30)
   * - PMOS Activ
     - 2.78
     - 3.34
     -
   * - VDD rail, Metal1
     - 3.64
     - 3.92
     - shared by both halves

Horizontal extents, relative to the cell outline from x = 0 to the cell width w:

.. list-table::
   :header-rows: 1

   * - layer
     - extent
     - reason
   * - NWell
     - -0.72 to w + 0.72, y 1.80 to 5.76
     - so that Magic does not take the PMOS for a PNP emitter (design review P-2)
   * - pSD
     - -0.08 to w + 0.08, y 2.20 to 5.36
     - lets PMOS Activ come within 0.11 um of the edge (pSD.c 0.18); over one FILL_X1
       between two cells the pieces stay 0.32 um apart (pSD.b 0.31)
   * - nBuLay
     - -1.24 to w + 1.24, y -1.24 to 8.80
     - the outline grown by nmosi.b, checked on a lone cell (design review P-1)
   * - Activ
     - at least 0.11 from the left and right edges
     - half of Act.b, so that abutted cells keep 0.21 um

Metal1 tracks lie at y = 0.42k for k = 0 to 18, with the rails on k = 0, 9 and 18. In the
lower half, NMOS-side nets use k = 2 and 3, the gate contacts of all inputs sit in one row on
k = 4, and PMOS-side nets use k = 6 and 5; nets with terminals in both rows, such as the
output, are joined on Metal2. Tracks 1, 7 and 8 lie over or within M1.b of the diffusion
contacts. The upper half carries no gate contact, so its channel tracks k = 12 to 16 stay
free unless a PMOS-side or NMOS-side net of that half needs one. A track counts as free when
a 0.16 um Metal1 wire across the whole cell on it keeps 0.18 um from every Metal1 shape of
the cell.

Each input is one GatPoly column through all four diffusion rows. Where an input's NMOS and
PMOS gates, or its gate contact, lie at different x positions, the column bends in the
channel: once above the NMOS row and once below the PMOS row. Each bend lies on one of two
levels, the first 0.18 um past Activ (Gat.c) and the second 0.31 um further into the
channel; the second is taken only where neighbouring columns would otherwise come closer
than the 0.18 um of Gat.b.
The gate contact of each input sits on that input's Metal2 pin column, x = 0.24 + 0.48j,
so that Cont, Metal1 pad, Via1 and the Metal2 pin are stacked. Input pins are Metal2
stripes over the lower channel; the output's Metal2 stripe runs the height of the cell and
joins both halves.

Pins, wells and the tap
-----------------------

Signal pins are on Metal2 (10/2 with text on 10/25), and the rails on Metal1 (8/2, 8/25). The
NWell carries a VNW label on 31/2 and each p-well band a VPW text on 40/25; both are ports
joined at the level above, as the two VSS rails are.

BIASTAP is three sites wide. It holds a row of three P+ contacts in each p-well band and a row
of three N+ contacts in the NWell beside each PMOS row. The P+ ties reach two Metal3 VPW bars
on tracks k = 2 and 16, and the N+ ties two Metal3 VNW bars on k = 7 and 11, each 0.20 um
wide and across the whole tap, through Via1 and Via2 on a Metal2 column at x = 0.72 um. The
VNW bars keep off k = 9, which lies over the VDD rail, so that a block's VDD vias can rise
past the Metal3 straps that string the bars. All four bars are symmetric about the VDD rail,
so one strap pitch serves rows in R0 and MX. The rails pass through untouched. Unlike the
leaf cells, the tap draws no text on its wells: they take their names from the Metal3 bars
through the ties, so that a well that no tie reaches stays unnamed. Tap columns
are placed by ``block/tapcell.tcl``, at most 72 sites (34.56 um) apart, with the first at
each row start and the last within 19 um of its end. signoff's drc judges each row cell
placed between taps.

Row dimensions
--------------

Measured by ``ombra measure``, which draws test chains of one to three 0.37 um NMOS with the
generator's own row code and reads the contact centres back from the written GDS.

.. list-table::
   :header-rows: 1

   * - dimension
     - measured, um
     - rule arithmetic, um
   * - L_T(1), contact to contact across one gate
     - 0.510
     - 0.19 + 0.13 + 0.19 = 0.51
   * - L_T(2), across two gates sharing an uncontacted diffusion
     - 0.820
     - 0.51 + 0.13 + 0.18 = 0.82
   * - L_T(3), across three such gates
     - 1.130
     - L_T(1) + 2 (L_T(2) - L_T(1)) = 1.13
   * - L_DS, contact to contact across a diffusion break
     - 0.510
     - 0.15 + 0.21 (Act.b) + 0.15 = 0.51

Areas against the kit
---------------------

Printed by ``ombra cell`` for each cell. Free tracks are counted on the drawn layout as above.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area, um²
     - kit cell, area um²
     - ratio
     - free Metal1 tracks
   * - INV_X1
     - 3
     - 10.89
     - sg13g2_inv_1, 5.44
     - 2.00
     - 9 (k = 2, 3, 5, 6, 12 to 16)
   * - NAND2_X1
     - 4
     - 14.52
     - sg13g2_nand2_1, 7.26
     - 2.00
     - 9 (k = 2, 3, 5, 6, 12 to 16)
   * - AOI21_X1
     - 5
     - 18.14
     - sg13g2_a21oi_1, 9.07
     - 2.00
     - 7 (k = 2, 3, 5, 13 to 16)
   * - OAI211_X1
     - 5
     - 18.14
     - none in the kit
     -
     - 7 (k = 3, 5, 6, 12 to 15)
   * - BIASTAP
     - 3
     - 10.89
     - none
     -
     - 10 (k = 2 to 6, 12 to 16)

At X1 each cell is twice the kit's area, because the double-height template draws every
transistor twice at half width. OAI211_X1 fits five sites only with the second bend level:
its rows are 2.14 um of Activ each, which leaves 40 nm of play in five sites, and with all
bends on one level no assignment of its four inputs to pin columns keeps the poly apart.
The transistor orders of the four gates are chosen by the placer in mode WH; they are listed
in doc/placement.rst.
