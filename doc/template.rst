Cell template
=============

Every row cell is 7.56 um high and a whole number of 0.48 um ``ombra_dh`` sites wide. The
lower half, from the VSS rail at y = 0 to the VDD rail at y = 3.78 um, holds one placement of
the gate: the NMOS row beside VSS, the PMOS row beside VDD and the routing channel between
them. A cell is drawn in one of three arrangements, which its source names with the key
``arrangement``:

.. list-table::
   :header-rows: 1

   * - arrangement
     - devices
     - output join
     - cells
   * - compact
     - the network once, in the lower half, at twice the leg width (the kit's _1 widths,
       0.74 um NMOS and 1.12 um PMOS); the upper half holds no Metal1, Activ or poly
     - Metal2 from the NMOS row to the PMOS row of the lower half
     - INV_X1, NAND2_X1
   * - split
     - each transistor as two legs of the leg width (0.37 um NMOS, 0.56 um PMOS), one in
       each half; the upper half is the lower one's mirror image about the VDD rail
     - Metal2 from the NMOS row of the lower half across the VDD rail to that of the upper
     - AOI21_X1, OAI211_X1
   * - short
     - as split
     - as split, on a pin column with no input on either side; input pins only as long as
       the router's access needs
     - none; drawn for the study below

The CDL follows the arrangement and is written from the network, never from the layout: the
network once at the compact widths, or once per half at the leg width with the inner nets of
each half apart, because netgen never merges series stacks. ``ombra cell NAME
--arrangement`` draws another arrangement than the source's, for a study.

The figures on this page were read off the layouts that ``make cells`` (``ombra cell`` for
each cell) and ``ombra measure`` wrote at the commit that carries this page; CI builds the
cells again, and signoff's rebuilt check holds the committed views to them (doc/commands.rst).
Rule names are those of the SG13G2 Layout Rules, Rev. 0.4.

Vertical template
-----------------

Values are for the lower half, in um; the upper half of a split cell mirrors them about
y = 3.78. Both arrangements share one NWell edge and one pSD edge, so that every pair of
cells abuts in every flip.

.. list-table::
   :header-rows: 1

   * - item
     - split
     - compact
     - reason
   * - VSS rail, Metal1
     - -0.14 to 0.14
     - -0.14 to 0.14
     - 0.28 um, centred on the edge; wider than 0.3 um would need 0.22 um space (M1.e)
   * - NMOS Activ
     - 0.28 to 0.65
     - 0.28 to 1.02
     - track k = 2 clears the split cell's contact Metal1 by the 0.18 um of M1.b
   * - NWell lower edge
     - 1.80
     - 1.80
     - at least 0.39 um from NMOS Activ (nmosi.c), up to 1.41 compact; at least 0.31 um
       below PMOS Activ (NW.c), down to 1.91 compact
   * - pSD lower edge
     - 1.80
     - 1.80
     - at least 0.30 um from the NMOS gates (pSD.j), up to 1.32 compact; at least 0.30 um
       below the PMOS gates (pSD.i), down to 1.92 compact
   * - PMOS Activ
     - 2.78 to 3.34
     - 2.22 to 3.34
     -
   * - VDD rail, Metal1
     - 3.64 to 3.92
     - 3.64 to 3.92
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
     - -0.08 to w + 0.08, y 1.80 to 5.76
     - lets PMOS Activ come within 0.11 um of the edge (pSD.c 0.18); over one FILL_X1
       between two cells the pieces stay 0.32 um apart (pSD.b 0.31)
   * - nBuLay
     - -1.24 to w + 1.24, y -1.24 to 8.80
     - the outline grown by nmosi.b, checked on a lone cell (design review P-1)
   * - Activ
     - at least 0.11 from the left and right edges
     - half of Act.b, so that abutted cells keep 0.21 um

Metal1 tracks lie at y = 0.42k for k = 0 to 18, with the rails on k = 0, 9 and 18. In the
lower half of a split cell, NMOS-side nets use k = 2 and 3, the gate contacts of all inputs
sit in one row on k = 4, and PMOS-side nets use k = 6 and 5; nets with terminals in both
rows, such as the output, are joined on Metal2. Tracks 1, 7 and 8 lie over or within M1.b of
the diffusion contacts. The upper half carries no gate contact, so its channel tracks k = 12
to 16 stay free unless a PMOS-side or NMOS-side net of that half needs one. In a compact cell
the wider rows leave k = 3 and 4 alone: k = 2 lies over the NMOS contacts and k = 5 comes
within 0.11 um of the PMOS contacts. The gate contacts sit on k = 4, NMOS-side nets on k = 3,
and the upper half's tracks k = 10 to 17 are free. A track counts as free when a 0.16 um
Metal1 wire across the whole cell on it keeps 0.18 um from every Metal1 shape of the cell.

Each input is one GatPoly column through all diffusion rows. Where an input's NMOS and
PMOS gates, or its gate contact, lie at different x positions, the column bends in the
channel: once above the NMOS row and once below the PMOS row. Each bend lies on one of two
levels, the first 0.18 um past Activ (Gat.c) and the second 0.31 um further into the
channel; the second is taken only where neighbouring columns would otherwise come closer
than the 0.18 um of Gat.b. In a compact cell the PMOS bend would lie 0.08 um above the gate
contact pad, which leaves a notch, so it runs through the pad at the pad's own height, and
the poly ends 0.18 um past the PMOS Activ. The gate contact of each input sits on that
input's Metal2 pin column, x = 0.24 + 0.48j, so that Cont, Metal1 pad, Via1 and the Metal2 pin
are stacked. Input pins of a split cell are Metal2 stripes over the lower channel; those of
short and compact cells cover the Metal3 tracks k = 3 to 5 only (1.16 to 2.20 um, 0.208 um²
against the 0.144 um² of Mn.d). The output's Metal2 stripe runs from bar to bar as the table
of arrangements says. A Metal1 pad under an output Via1 that is widened for M1.d keeps
0.09 um, half of M1.b, from the cell's sides.

Compact fit
-----------

A cell is drawn compact only where its routing tracks and gate contact rows fit the two
channel tracks k = 3 and 4. The count is taken from the placement and the template before
anything is drawn, and ``ombra cell`` refuses a compact cell that does not fit. The routing
tracks are the placement's m. A gate contact pad is 0.30 um of GatPoly, so pads in one row
stand 0.48 um apart with Gat.b; a pad may stand over its gate's NMOS or PMOS position, with
both rows as placed from x = 0, and one row suffices where a choice of positions keeps every
pair of inputs in gate order that far apart. Otherwise the cell needs two rows.

.. list-table::
   :header-rows: 1

   * - cell
     - gates, P row and N row, um
     - m
     - contact rows
     - tracks needed of 2
   * - INV_X1
     - A 0.255; A 0.255
     - 0
     - 1
     - 1, fits
   * - NAND2_X1
     - A 0.255, B 0.765; A 0.255, B 0.565
     - 1
     - 1, over the PMOS gates
     - 2, fits exactly
   * - AOI21_X1
     - A1 0.255, A2 0.765, B 1.275; A1 0.255, A2 0.565, B 1.075
     - 2
     - 1, over the PMOS gates
     - 3, just past
   * - OAI211_X1
     - A1 0.255, A2 0.565, B 1.075, C 1.585; A1 0.255, A2 0.765, B 1.275, C 1.585
     - 2
     - 2, B and C 0.31 apart wherever A2 leaves B
     - 4

tests/test_arrangement.py holds these counts, NOR2 with its pads over the NMOS gates, and a
refused compact AOI21_X1 that leaves no file behind.

Pins and wells
--------------

Signal pins are on Metal2 (10/2 with text on 10/25), and the rails on Metal1 (8/2, 8/25). The
NWell carries a VNW label on 31/2 and each p-well band a VPW text on 40/25; both are ports
joined at the level above, as the two VSS rails are.

Bias tap
--------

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

Tie check
~~~~~~~~~

``ombra ties BIASTAP`` judges the built tap against its source: ``ombra/cell/tap.py`` lists
every tie that it draws, with its kind, Activ, contacts, Via1, Via2 and the Metal3 bar that it
must reach, and the rails. The command extracts the nets of the built tap with KLayout's
LayoutToNetlist, from Activ through every contact, via and metal up to TopMetal2, names each
net by the labels on its metal's drawing, pin and text layers, and joins no nets by label. It
fails unless every listed tie is found with its Activ in its implant and well and with all
its contacts and cuts on its own net, and that net holds the Metal3 pin shape of its own bar,
named by the bar's text, and carries no other name; a text on a lower metal never stands in
for a cut. Every P+ tie must also lie over nBuLay that reaches 1.24 um beyond its Activ
(nmosi.b) and in a p-well band that runs across the tap at the height of the rows' NMOS, so
that it ties the isolated p-well and not the substrate. It also fails on Activ that the source
does not draw, on a rail that lacks its
label or reaches a tie, on any text on a well, and on any layer, shape or label that it
cannot place. ``make signoff`` and CI run it, because signoff does not judge a tap's ties in
its own cell.

Tap bench
~~~~~~~~~

signoff's tap bench, ``benches/tap.sp``, steps VPW from 0 to −0.3 V and then VNW from VDD to
VDD + 0.3 V on the extracted BIASTAP and prints the charge drawn through each port. signoff
extracts the tap as capacitors alone, with no well junction, so the charge is mostly that of
the bars' own metal and is the same at both corners. The rows tap_vpw_charge and
tap_vnw_charge in ``signoff/ombra.toml`` set the least charge between the figures below, which
``signoff sim signoff/ombra.toml tap`` printed on the tap as built at f647a93 and on copies of
its GDS with the named cuts removed by klayout.db. The VPW row separates a tied p-well from
one untied at its contacts, Via1 or Via2, and the VNW row a tied NWell from one untied at Via1
or Via2. An NWell untied at its contacts reads within the spread of tied NWells, and one open
tie of two reads as much as a tied well or more; ``ombra ties`` catches both.

.. list-table::
   :header-rows: 1

   * - tap
     - VPW charge, fC
     - VNW charge, fC
   * - as drawn
     - 0.2415
     - 0.1348
   * - every P+ tie open at its contacts, Via1, Via2
     - 0.2189, 0.1076, 0.0696
     - 0.1330, 0.1317, 0.1307
   * - every N+ tie open at its contacts, Via1, Via2
     - 0.2405, 0.2370, 0.2347
     - 0.1337, 0.0817, 0.0479
   * - one P+ tie of two open at any of these levels
     - 0.2428 to 0.2449
     - 0.1346 to 0.1348
   * - one N+ tie of two open at any of these levels
     - 0.2414 to 0.2415
     - 0.1366 to 0.1399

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
     - 9 (k = 3, 10 to 17)
   * - NAND2_X1
     - 4
     - 14.52
     - sg13g2_nand2_1, 7.26
     - 2.00
     - 9 (k = 3, 10 to 17)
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

At X1 each cell is twice the kit's area. A split cell draws every transistor twice at half
width; a compact cell draws the kit's widths in the kit's width and leaves the upper half to
the router. OAI211_X1 fits five sites only with the second bend level: its rows are 2.14 um
of Activ each, which leaves 40 nm of play in five sites, and with all bends on one level no
assignment of its four inputs to pin columns keeps the poly apart. The transistor orders of
the four gates are chosen by the placer in mode WH; they are listed in doc/placement.rst.

Output wiring study
-------------------

Each first-release cell was drawn in every arrangement that fits, from the code of commit
a3d7cc7 with the arrangement set in a copy of the cell sources, and measured with
``python3 -m ombra.char.wiring`` (commit a3d7cc7, at typ_1p20V_25C). The bench puts the
extracted cell and the kit's schematic of the same function in one ngspice deck on one input
source, each with its own supplies and load, at a fixed 0.25 ps step, and books energy as
``ombra char`` does: E_rise = VDD·(Q_VDD − C_L·ΔV_out) and E_fall = VDD·Q_VDD, Q_VDD the
charge from VDD and VNW from the ramp's start to the booked end, less the DC supply current
of each input state. It runs every input pin in every sensitising side
state; a cell's energy figure is the largest ratio of ours to the kit's over them, with the
pin that gives it, and its capacitance figure the largest ratio over its pins. The targets
are an energy a cycle within 1.15 times the kit schematic's for a compact cell and 1.30 times
for a split one, at both points, and an input capacitance within 1.05 times. The kit has no
OAI211 cell, so OAI211_X1 has no ratio; its largest energy a cycle is given in fJ instead.

.. list-table:: Energy a cycle and input capacitance against the kit's schematic
   :header-rows: 1

   * - cell
     - arrangement
     - sites
     - energy, 0.0966 ns, 23.4 fF
     - energy, 0.0186 ns, 1 fF
     - input capacitance
     - C_Y to fixed nodes, input to Y, fF
   * - INV_X1
     - split
     - 3
     - 1.484 (5.184 / 3.494 fJ), miss
     - 1.619, miss
     - 1.101, miss
     - 1.064; A 0.341
   * - INV_X1
     - short
     - 3
     - 1.447, miss
     - 1.593, miss
     - 1.016
     - 1.259; A 0.164
   * - INV_X1
     - compact
     - 3
     - 1.184 (4.136 / 3.494 fJ), miss
     - 1.258, miss
     - 0.901
     - 0.611; A 0.193
   * - NAND2_X1
     - split
     - 4
     - 1.432 at A, miss
     - 1.512 at A, miss
     - 1.227 at A, miss
     - 1.339; A 0.388, B 0.064
   * - NAND2_X1
     - short
     - 4
     - 1.359 at A, miss
     - 1.443 at A, miss
     - 1.068 at B, miss
     - 1.505; A 0.100, B 0.122
   * - NAND2_X1
     - compact
     - 4
     - 1.177 at A (5.742 / 4.880 fJ), miss
     - 1.224 at A, miss
     - 0.969
     - 0.849; A 0.211, B 0.037
   * - AOI21_X1
     - split
     - 5
     - 2.305 at B, miss
     - 2.516 at B, miss
     - 1.298 at A1, miss
     - 1.743; A1 0.446, A2 0.062, B 0.059
   * - AOI21_X1
     - short
     - 6
     - 2.254 at B, miss
     - 2.458 at B, miss
     - 1.138 at A2, miss
     - 1.894; A1 0.054, A2 0.053, B 0.116
   * - OAI211_X1
     - split
     - 5
     - 13.092 fJ at C
     - 12.959 fJ at C
     - 4.768 fF at A2
     - 1.624; A1 0.087, A2 0.432, B 0.394, C 0.013
   * - OAI211_X1
     - short
     - 7
     - 12.834 fJ at C
     - 12.704 fJ at C
     - 4.041 fF at A2
     - 2.037; A1 0.045, A2 0.051, B 0.055, C 0.118

.. list-table:: Slowest arc, delay / transition in ns, at an input transition of 0.0966 ns
   :header-rows: 1

   * - cell
     - arrangement
     - rise, 5 fF
     - fall, 5 fF
     - rise, 23.4 fF
     - fall, 23.4 fF
   * - INV_X1
     - split
     - 0.0662 / 0.0429
     - 0.0628 / 0.0372
     - 0.1193 / 0.1036
     - 0.1081 / 0.0824
   * - INV_X1
     - short
     - 0.0656 / 0.0432
     - 0.0623 / 0.0375
     - 0.1187 / 0.1037
     - 0.1075 / 0.0825
   * - INV_X1
     - compact
     - 0.0625 / 0.0425
     - 0.0591 / 0.0355
     - 0.1169 / 0.1031
     - 0.1042 / 0.0776
   * - NAND2_X1
     - split
     - 0.0727 / 0.0472
     - 0.0850 / 0.0545
     - 0.1243 / 0.1105
     - 0.1640 / 0.1556
   * - NAND2_X1
     - short
     - 0.0727 / 0.0470
     - 0.0851 / 0.0541
     - 0.1243 / 0.1103
     - 0.1641 / 0.1552
   * - NAND2_X1
     - compact
     - 0.0694 / 0.0462
     - 0.0790 / 0.0489
     - 0.1220 / 0.1096
     - 0.1547 / 0.1443
   * - AOI21_X1
     - split
     - 0.1135 / 0.0823
     - 0.0888 / 0.0583
     - 0.2189 / 0.2265
     - 0.1683 / 0.1601
   * - AOI21_X1
     - short
     - 0.1128 / 0.0809
     - 0.0879 / 0.0574
     - 0.2182 / 0.2250
     - 0.1670 / 0.1590
   * - OAI211_X1
     - split
     - 0.1082 / 0.0842
     - 0.1326 / 0.0935
     - 0.2143 / 0.2274
     - 0.2492 / 0.2458
   * - OAI211_X1
     - short
     - 0.1038 / 0.0826
     - 0.1301 / 0.0915
     - 0.2094 / 0.2255
     - 0.2462 / 0.2438

Free Metal1 tracks are those of the area table: 9 for INV_X1 and NAND2_X1 in every
arrangement (k = 2, 3, 5, 6, 12 to 16 split and short, k = 3, 10 to 17 compact) and 7 for
AOI21_X1 and OAI211_X1 in both. Pin access was counted per master by ``make pin-access`` on
a ``make block`` run of each set of arrangements. The set as chosen is the run with
NUM_CORES=2 at c47b490 that doc/pin_access.rst gives; the runs of the other three sets, on
copies of the cell sources with the arrangement set, are not recorded by commit. Every pin of
every master was reached with no violation on it in all four blocks: 88 of INV_X1, 261 of
NAND2_X1, 56 of AOI21_X1 and 10 of OAI211_X1.

.. list-table:: The blocks of the study
   :header-rows: 1

   * - arrangements
     - cell pins clean
     - first-pass violations
     - vias
     - wire, um
     - Metal1, um
   * - all split
     - 415 of 415
     - 45
     - 476
     - 2,668
     - 570
   * - all short
     - 415 of 415
     - 54
     - 578
     - 2,744
     - 704
   * - INV_X1 and NAND2_X1 compact, AOI21_X1 and OAI211_X1 short
     - 415 of 415
     - 39
     - 544
     - 3,024
     - 551
   * - INV_X1 and NAND2_X1 compact, AOI21_X1 and OAI211_X1 split, as chosen
     - 415 of 415
     - 42
     - 459
     - 2,911
     - 323

INV_X1 and NAND2_X1 are compact: against split they take 20% and 18% less energy a cycle at
23.4 fF, 22% and 19% less at 1 fF, 18% and 21% less input capacitance at their largest pin,
and are faster on every edge, with the same free tracks and pin access. AOI21_X1 and
OAI211_X1 are split, in five sites. Drawn short, they take 2.0% to 2.3% less energy, 12.3%
(AOI21_X1) and 15.2% (OAI211_X1) less input capacitance at the largest pin, and are up to 4%
faster, with the same free tracks and pin access, but the rule that no input stands beside
the output's stripe widens AOI21_X1 to six sites and OAI211_X1 to seven, 20% and 40% more
area.

Every cell with a kit cell misses its energy target, and AOI21_X1 misses its capacitance
target; these are misses of the study, not of signoff. The compact cells come to 1.18 and 1.26
times the kit schematic (INV_X1) and 1.18 and 1.22 times (NAND2_X1) against 1.15. Their output
still joins the rows on Metal2 through two Via1 stacks and two row bars, 0.61 and 0.85 fF to
fixed nodes. The output's stripe of a compact cell takes the free pin column nearest its
contacts, whatever stands beside it; the rule that keeps inputs off the stripe's sides belongs
to short cells alone, and no committed code draws a compact cell to it. In a split cell the
output runs from the NMOS row to the PMOS row in both halves as well as across the rail: the
Metal2 pin of Y in INV_X1 drawn by ``ombra cell INV_X1 --arrangement split`` at 14d3419 runs
from y = 0.365 to 7.195 um, 6.83 um, and a short cell's stripe has the same ends. Short joins
therefore cannot bring it near the 2 um that design review V-4 supposed; split INV_X1 stays at
1.45 times or more. AOI21_X1's B arc, at 2.31 and 2.52 times, is a matter of stack order rather
than wiring: its B PMOS sits at VDD below the A1 and A2 pair, so with A1 = A2 = 0 the node
between them swings with Y every cycle, where the kit's a21oi puts B1 next to Y. That order is
chosen by the second wave's stack-order study.

The kit's schematic is not a layout without wiring. Its devices leave the models'
``pre_layout`` switch at 1, which adds an estimate of the layout's overlap and fringe
charge, where an extracted device carries ``pre_layout=0`` and the drawn wiring instead.
``python3 -m ombra.char.wiring --kit-view layout`` runs the same benches against the kit's own
layouts as ``signoff extract`` extracts them; on the chosen set (commit a3d7cc7) it gave:

.. list-table:: Against the kit's extracted layout
   :header-rows: 1

   * - cell
     - kit layout against its schematic, 23.4 fF and 1 fF
     - energy, 0.0966 ns, 23.4 fF
     - energy, 0.0186 ns, 1 fF
     - input capacitance
   * - INV_X1, compact
     - 3.544 and 3.224 fJ, 1.01 and 1.06 times
     - 1.167
     - 1.184
     - 1.091
   * - NAND2_X1, compact
     - 4.801 and 4.494 fJ at A, 0.98 and 1.00 times
     - 1.196 at A
     - 1.225 at A
     - 1.098 at A
   * - AOI21_X1, split
     - 4.502 and 4.184 fJ at B, 0.97 and 0.99 times
     - 2.368 at B
     - 2.539 at B
     - 1.509 at A1

The kit's layouts thus cost within 6% of their schematics in energy and have 12% to 17% less
input capacitance than them, so the schematic targets sit close to the kit's layout. Our
compact cells spend 0.59 to 1.01 fJ a cycle more than the kit's layouts; their output's
C_Y is 0.611 and 0.849 fF, most of it lateral coupling of the contact Metal1 and the Metal2
join to the rails. The output joins its rows on Metal2 and not by a Metal1 strap from drain to
drain, as the kit draws it, because in a compact cell such a strap would cross k = 3, the one
channel track left free.

One figure is compared with a hand calculation in tests/test_wiring.py, on the extracted
INV_X1 as built: removing Y's capacitors from a copy of its netlist lowers the energy a cycle
at 23.4 fF by VDD²·C_Y for the capacitors to fixed nodes and by one to two times C_AY·VDD² for
the A–Y coupling, as the input is slower or faster than the output. For compact INV_X1 the
run of that test at the commit that carries this page read C_Y = 0.6107 fF and C_AY =
0.1931 fF, 4.1357 fJ full and 2.8088 fJ without Y's capacitors, a difference of 1.3269 fJ
against the hand figure VDD²·(C_Y + 1.5·C_AY) = 1.2966 ± 0.1390 fJ. On split INV_X1 the same
test read 2.3301 fJ against 2.2702 ± 0.2458 fJ (commit a3d7cc7, in a copy set to split).
