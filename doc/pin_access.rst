Pin access
==========

The study compares how well the detailed router reaches the pins of the ombra cells and of
the kit's cells in the same block. ``make block-kit`` maps ``block/src/ombra_block.v`` to
the kit's sg13g2_inv_1, sg13g2_nand2_1, sg13g2_a21oi_1 and sg13g2_o21ai_1, the nearest kit
mapping, since the kit has no OAI211 cell, and routes it with the settings of the ombra
block: the same utilisation, placement density, routing layers Metal1 to Metal5, seed and
skipped buffering, and a power grid built the same way (``block/pdn_kit.tcl``), but with the
kit's own rail width, rows and tracks.

Counting
--------

``make pin-access`` runs ``block/pins.tcl`` on the 6_final.odb of each block. It writes
every shape of every signal pin of every placed cell with the cell's master, every shape of
every signal port of the block, and the wire and via shapes along the routed paths of the
signal nets, each with its layer and box in um; a via gives its boxes on its lower metal,
its cut and its upper metal. The router's patch rectangles (RECT in the routed DEF) are not
written, because the path iterator of OpenDB does not return them; a missing patch can leave
a net open in the count but cannot join one. ``python3 -m ombra.block.pinaccess table`` then
joins the shapes of each net. Two shapes of one net join where they overlap with a positive
area, either on one layer or on a cut layer and the metal directly below or above it in the
stack (Via1 between Metal1 and Metal2, and so on up to TopVia2 between TopMetal1 and
TopMetal2); the shapes of one pin or one port count as joined. A port also joins a shape on
its layer with which it shares an edge of positive length, because the detailed router ends
a wire at the inner edge of a port with no extension: in the ombra block of ``make block``
at commit f983612, 16 of the 30 ports met their wire only along an edge. A net is joined
when its wire and via shapes join all of its pins and ports into one piece. For each block
the table counts:

.. list-table::
   :header-rows: 1

   * - figure
     - rule
   * - reached
     - a pin of a joined net; in a net left open no pin is reached, and neither is a pin that
       is the only pin or port of its net, since nothing is joined to it. A wire that abuts
       a pin, crosses it on another layer with no cut between them or belongs to another net
       does not join it
   * - violated
     - a reached pin on one of whose shapes a marker of the router's final report lies,
       on the pin's layer or on the cut layer above or below it; touching counts
   * - share
     - reached pins with no violation on them, over all signal pins of the cells
   * - first-pass violations
     - the router's count after its first pass (its 0th iteration), from 5_2_route.log
   * - vias, wire length
     - the router's totals after its last pass, from the same log

A second table gives the same count for each master of each block, in order of the master's
name: its signal pins, the unreached and violated ones among them, the reached pins with no
violation on them, and their share.

The pin table's coordinates are read as plain decimals, the form in which ``block/pins.tcl``
writes them; a value such as ``inf``, ``nan`` or ``1e3`` fails the table with the row named.
So do a header other than the one that ``block/pins.tcl`` writes, a row with a field past
its box, a pin row whose master is missing or not a name of letters, digits and underscores,
a master on a port, wire or via row, and an instance given two masters. The report
(5_route_drc.rpt) is read in the detailed router's format: three lines to a violation,
giving its type, its sources and its box and layer. An empty report is the router's word for
no violation. Any other line fails the table, and so do a missing report or log, a log in
which detailed routing did not complete, and a report that holds another number of
violations than the router's last pass.

tests/test_pinaccess.py holds the cases of the count, each worked out from the coordinates
of small pin tables in tests/cases and in the tests: a net whose only wire is a Metal3
segment across its Metal1 pins, a net of three pins each with its own Metal1 stub and
nothing joining the stubs, the same stubs joined on Metal2 through a Via1 at each stub or
with one join or one cut left out, a Metal2 wire over a Metal1 pin, a pin alone on its net,
one violation on a pin that lies inside the bounding box of another, L-shaped pin but on
none of its shapes, shapes overlapping by 5 nm and abutting, a wire that ends on a port's
edge, 5 nm short of it or on another layer, a cut against the metals two layers apart, the
same tables with their rows in reverse order, the counts of two masters that differ in every
figure, in both orders of rows, and tables and reports that are garbled, missing or empty.
The same file runs ``block/pins.tcl`` in openroad on tests/cases/pin_access_tiny.def, three
kit inverters with two ports, one net from each port and a net of three pins whose Via1
stubs nothing joins.

Floorplan
---------

ORFS sizes CORE_UTILIZATION from the netlist, before ``block/tapcell.tcl`` places the
BIASTAP columns. At CORE_UTILIZATION = 35 the ombra block therefore read 43% in
``report_design_area`` once the taps were in, and the kit block 39%, from the snapping of
its core to whole rows and sites (``make block`` and ``make block-kit`` at commit 1eef96d).
Both cores are now sized by ``python3 -m ombra.block.flow floorplan NETLIST PERCENT [--taps]
LEF ...``, which writes DIE_AREA and CORE_AREA: the least core of whole rows and sites, no
wider than tall, starting at (17.76, 18.90) um on the kit's row grid, in which the cells'
LEF area and, with ``--taps``, the tap columns that ``ombra/block/taps.py`` places in rows of
that length fill at most PERCENT. The ombra block is sized in ombra_dh rows with the taps;
the kit block is sized in CoreSite rows without, since the kit's cells carry their own well
ties and the platform's tapcell.tcl places no tap. The Makefile passes BLOCK_UTILIZATION,
35 unless given.

The runs of ``make block`` and ``make block-kit pin-access`` with NUM_CORES=3 at commit
9deb43f sized the blocks as follows:

.. list-table::
   :header-rows: 1

   * - block
     - cells
     - taps
     - core
     - report_design_area
   * - ombra cells
     - 2,032.128 um²
     - 33 BIASTAP, 359.251 um²
     - 6,865.690 um², 11 ombra_dh rows of 172 sites
     - 35%
   * - kit cells
     - 869.098 um²
     - none
     - 2,489.357 um², 14 CoreSite rows of 98 sites
     - 35%

Results
-------

The same runs printed the tables below. They counted a pin as reached where a wire or via of
its own net overlapped one of its shapes, the rule before nets were joined, and their pin
tables held no port; the reached, violation and share figures here and in the sweep are of
that rule. The blocks of ``make block`` and ``make block-kit`` with NUM_CORES=1 at commit
f983612, counted by ``make pin-access`` at commit 03d78a8 with nets joined as above, gave the
same cell pins, first-pass violations, vias and wire lengths as below and every pin reached
with no violation on it, 415 of 415 in the ombra block and 359 of 359 in the kit block.

.. list-table::
   :header-rows: 1

   * - library
     - cell pins
     - reached
     - with no violation on them
     - share
     - first-pass violations
     - vias
     - wire, um
     - Metal1
     - Metal2
     - Metal3
     - Metal4
   * - ombra cells
     - 415
     - 415
     - 415
     - 100.0%
     - 45
     - 476
     - 2,668
     - 570
     - 1,163
     - 807
     - 126
   * - kit cells
     - 359
     - 359
     - 359
     - 100.0%
     - 43
     - 580
     - 1,852
     - 22
     - 1,121
     - 694
     - 13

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

Both routings end with every pin reached and no violation, so the share does not tell the
libraries apart at this size. The router's figures do. The ombra block lays 570 um of its
signal wire on Metal1, in the cells' free tracks, where the kit block lays 22 um, and it
needs 476 vias where the kit block needs 580, although its core is 2.8 times larger and its
wire 44% longer. The logs of the same runs give the violations after each pass: 45, 1, 1
and 0 for the ombra block, 43, 9, 11, 1, 1 and 0 for the kit block, whose detailed route
took 81 s against 13 s.

Utilisation sweep
-----------------

The sweep is a study run outside CI. ``make sweep`` runs ``block/sweep.py``, which routes
both blocks from the netlists of the last ``make block`` and ``make block-kit`` at 10%,
20% and so on, each step in its own WORK_HOME under ``build/sweep``, through the flow's
route target, and stops after the first step at which either library fails to place or
route. Each step's core comes from ``ombra.block.flow floorplan`` at the step's utilisation.
Placement density is the block's 0.60 up to 50% and 10 points above the utilisation beyond
it, at most 1.0, because the global placer refuses a target density below the share that
the cells already fill. The utilisation column is that of ``report_design_area`` once the
taps are in (2_3_floorplan_tapcell.log). A step routes when no flow command failed and the
router's last pass leaves no violation; the share and the router's figures are counted as
for the table above.

The run of ``make sweep`` with NUM_CORES=3 at commit 9deb43f printed:

.. list-table::
   :header-rows: 1

   * - asked
     - library
     - report_design_area
     - outcome
     - share
     - first-pass violations
     - vias
     - wire, um
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
   * - 10%
     - ombra cells
     - 10%
     - routed
     - 100.0%
     - 26
     - 525
     - 4,026
     - 905
     - 1,867
     - 836
     - 416
     - 0
   * - 10%
     - kit cells
     - 10%
     - routed
     - 100.0%
     - 62
     - 589
     - 2,608
     - 28
     - 1,679
     - 882
     - 18
     - 0
   * - 20%
     - ombra cells
     - 20%
     - routed
     - 100.0%
     - 22
     - 498
     - 3,140
     - 619
     - 1,360
     - 987
     - 173
     - 0
   * - 20%
     - kit cells
     - 20%
     - routed
     - 100.0%
     - 56
     - 587
     - 2,162
     - 49
     - 1,196
     - 858
     - 57
     - 0
   * - 30%
     - ombra cells
     - 30%
     - routed
     - 100.0%
     - 39
     - 505
     - 2,468
     - 493
     - 985
     - 775
     - 213
     - 0
   * - 30%
     - kit cells
     - 30%
     - routed
     - 100.0%
     - 52
     - 583
     - 2,003
     - 41
     - 1,007
     - 954
     - 0
     - 0
   * - 40%
     - ombra cells
     - 40%
     - routed
     - 100.0%
     - 30
     - 511
     - 2,583
     - 545
     - 920
     - 901
     - 214
     - 0
   * - 40%
     - kit cells
     - 40%
     - routed
     - 100.0%
     - 30
     - 558
     - 1,870
     - 70
     - 1,163
     - 637
     - 0
     - 0
   * - 50%
     - ombra cells
     - 50%
     - routed
     - 100.0%
     - 32
     - 511
     - 2,505
     - 420
     - 933
     - 852
     - 299
     - 0
   * - 50%
     - kit cells
     - 50%
     - routed
     - 100.0%
     - 65
     - 580
     - 1,831
     - 48
     - 1,193
     - 563
     - 25
     - 0
   * - 60%
     - ombra cells
     - 60%
     - routed
     - 100.0%
     - 24
     - 511
     - 2,254
     - 319
     - 737
     - 864
     - 332
     - 0
   * - 60%
     - kit cells
     - 60%
     - routed
     - 100.0%
     - 45
     - 560
     - 1,791
     - 27
     - 1,176
     - 575
     - 12
     - 0
   * - 70%
     - ombra cells
     - 70%
     - routed
     - 100.0%
     - 40
     - 513
     - 2,258
     - 321
     - 641
     - 904
     - 390
     - 0
   * - 70%
     - kit cells
     - 69%
     - routed
     - 100.0%
     - 34
     - 582
     - 1,743
     - 19
     - 987
     - 736
     - 0
     - 0
   * - 80%
     - ombra cells
     - 80%
     - routed
     - 100.0%
     - 45
     - 521
     - 2,125
     - 283
     - 508
     - 886
     - 446
     - 0
   * - 80%
     - kit cells
     - 79%
     - routed
     - 100.0%
     - 48
     - 591
     - 1,727
     - 17
     - 997
     - 652
     - 59
     - 0
   * - 90%
     - ombra cells
     - 90%
     - routed
     - 100.0%
     - 37
     - 551
     - 2,312
     - 297
     - 679
     - 925
     - 410
     - 0
   * - 90%
     - kit cells
     - 89%
     - routed
     - 100.0%
     - 39
     - 627
     - 1,856
     - 8
     - 1,037
     - 743
     - 64
     - 3
   * - 100%
     - ombra cells
     - 100%
     - fails in global placement: GPL-0301, utilisation 102.293% exceeds 100%
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - 100%
     - kit cells
     - 100%
     - fails in global placement: GPL-0301, utilisation 102.004% exceeds 100%
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -

Both libraries route at every step up to 90% and both fail to place at 100%, where the
global placer adds an allowance for pin density to the cell area (GPL-0035, 19.268 um² in
the kit block) and finds more than the core. To find where each library first fails, the
run of ``python3 block/sweep.py --start 91 --stop 99 --step 1 --until both --out
build/sweep_fine`` at the same commit went on in steps of one point until both had failed:

.. list-table::
   :header-rows: 1

   * - asked
     - library
     - report_design_area
     - outcome
     - share
     - first-pass violations
     - vias
     - wire, um
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
   * - 91%
     - ombra cells
     - 91%
     - routed
     - 100.0%
     - 32
     - 543
     - 2,293
     - 319
     - 647
     - 909
     - 417
     - 0
   * - 91%
     - kit cells
     - 90%
     - routed
     - 100.0%
     - 48
     - 589
     - 1,812
     - 5
     - 1,103
     - 636
     - 67
     - 0
   * - 92%
     - ombra cells
     - 91%
     - routed
     - 100.0%
     - 17
     - 573
     - 2,398
     - 282
     - 666
     - 789
     - 659
     - 0
   * - 92%
     - kit cells
     - 92%
     - fails in detailed placement: DPL-0036
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - 93%
     - ombra cells
     - 92%
     - routed
     - 100.0%
     - 40
     - 583
     - 2,525
     - 232
     - 723
     - 894
     - 675
     - 0
   * - 94%
     - ombra cells
     - 93%
     - fails in detailed placement: DPL-0036
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -

The kit block fails detailed placement at 92%, where 2 of its cells find no legal site;
the ombra block routes at 93% and fails detailed placement at 94%. With the taps counted,
the ombra block therefore places as densely as the kit block, and one point denser in this
run, although its taps take 152.410 um² of its 2,337 um² core at 94% and its cells are
double-height. At every step that routed, the ombra block laid between 232 and 905 um of
its wire on Metal1 and the kit block between 5 and 70 um, and the ombra block needed fewer
vias (498 to 583 against 558 to 627). Every routed step reached every pin with no violation
on it, in both libraries; the share therefore does not separate them at any utilisation
that places.

The flow times of each step, from the command to its route target, were 62 s to 79 s for
the ombra block and 80 s to 128 s for the kit block; a step that failed to place took 26 s
to 36 s. The whole ``make sweep`` took 1,654 s and the finer run 417 s.

With compact INV_X1 and NAND2_X1
--------------------------------

The figures above were taken with every cell split. With INV_X1 and NAND2_X1 compact and
AOI21_X1 and OAI211_X1 split (doc/template.rst), ``make block``, ``make block-kit``,
``make pin-access`` and ``make sweep`` were run again with NUM_CORES=2 at commit c47b490. The
block and the pin table:

.. list-table::
   :header-rows: 1

   * - library
     - cell pins
     - reached, with no violation on them
     - first-pass violations
     - vias
     - wire, um
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
   * - ombra cells
     - 415
     - 415
     - 42
     - 459
     - 2,911
     - 323
     - 1,324
     - 1,008
     - 249
     - 4
   * - kit cells
     - 359
     - 359
     - 43
     - 580
     - 1,852
     - 22
     - 1,121
     - 694
     - 13
     - 0

Counted per master, every pin was reached with no violation on it: 88 of INV_X1, 261 of
NAND2_X1, 56 of AOI21_X1 and 10 of OAI211_X1 in the ombra block, and 66 of sg13g2_inv_1,
165 of sg13g2_nand2_1, 56 of sg13g2_a21oi_1 and 72 of sg13g2_o21ai_1 in the kit block. The
ombra block needs 17 fewer vias than with split cells and lays 247 um less wire on Metal1.

The sweep, in steps of 10% (report_design_area in brackets where it differs):

.. list-table::
   :header-rows: 1

   * - asked
     - ombra: first-pass violations, vias, wire um, Metal1 um
     - kit: first-pass violations, vias, wire um, Metal1 um
   * - 10%
     - 38, 509, 3,802, 448
     - 62, 589, 2,608, 28
   * - 20%
     - 46, 515, 3,311, 535
     - 56, 587, 2,162, 49
   * - 30%
     - 30, 488, 2,975, 494
     - 52, 583, 2,003, 41
   * - 40%
     - 43, 563, 2,748, 573
     - 30, 558, 1,870, 70
   * - 50%
     - 52, 524, 2,656, 447
     - 65, 580, 1,831, 48
   * - 60%
     - 37, 503, 2,588, 364
     - 45, 560, 1,791, 27
   * - 70%
     - 45, 511, 2,460, 379
     - 34, 582, 1,743, 19 (69%)
   * - 80%
     - 65, 530, 2,544, 248
     - 48, 591, 1,727, 17 (79%)
   * - 90%
     - 40, 524, 2,457, 258
     - 39, 627, 1,856, 8 (89%)
   * - 100%
     - fails global placement, 102.3% of the core
     - fails global placement, 102.0% of the core

Both blocks routed at every step up to 90% with every pin reached and no violation on it, and
both failed to place at 100%; the finer steps between 90% and 100% were not run with the
compact cells. The ombra block needed fewer vias than the kit block at every step but 40%.
The flow times were 49 s to 70 s a step for the ombra block and 79 s to 102 s for the kit
block, 1,350 s in all.
