Placement
=========

The placer orders the transistors of a gate in two rows, PMOS above NMOS, for the least
width (W), the least height among the layouts of least width (WH) or the least area (A),
each optionally over every netlist of the function (R). It follows sections 2 and 3 of the
placement paper (Area-optimizing transistor placement for CMOS complex gate layout
synthesis) in the relaxed style of its Fig. 3b without a transistor grid: both rows take the
gates in one order, but a gate need not sit above its complement and a diffusion break in
one row does not force one in the other. ``ombra cell`` draws each cell in the orders that
the placer chooses.

Networks
--------

A gate is given as ``!(...)`` with ``&``, ``|``, parentheses and lower-case input names;
``&`` binds tighter than ``|``. The pull-down network is the series-parallel tree of the
expression and the pull-up network is its dual, one transistor per literal in each. An input
may occur more than once. A cell of several stages is a list of expressions, each but the
last named as ``x = !(...)``; a stage output is an inner net that drives gates of later
stages. A finger count, for every literal or per input, makes each literal that many
parallel fingers that share their contacts; the placer handles the fingers of a literal as
one unit.

A malformed expression is refused with its position and exit status 2, and nothing is
written:

.. list-table::
   :header-rows: 1

   * - input
     - message
   * - (empty)
     - empty expression at position 0
   * - ``a&b``
     - missing inversion '!(' at the start at position 0
   * - ``!(a&(b|c)``
     - expected ')', found the end at position 9
   * - ``!(a^b)``
     - unknown operator '^' at position 3

Dimensions
----------

The placer uses only the dimensions measured on the devices that the cell generator draws.
``ombra measure --write`` writes them to ``ombra/place/measured.yaml``; the figures below are
those of the run at the commit that carries this page, and tests/test_measure.py measures
them again in every CI run and fails if the file differs.

.. list-table::
   :header-rows: 1

   * - symbol
     - value, um
     - meaning
   * - L_T(1)
     - 0.510
     - contact centre to contact centre across one gate
   * - L_T(2)
     - 0.820
     - across two gates that share an uncontacted diffusion
   * - L_DS
     - 0.510
     - contact centre to contact centre across a diffusion break
   * - pitch
     - 0.420
     - Metal1 track pitch of the template
   * - reach
     - 0.340
     - Metal1 width plus space (M1.a, M1.b)

L_T(i) for longer uncontacted chains is L_T(1) + (i - 1)(L_T(2) - L_T(1)); the measured
L_T(3) of 1.130 um agrees. All lengths are held as integer nanometres on the 5 nm grid, and
a value off that grid is refused, so no comparison depends on float rounding.

Contact rule
------------

A diffusion net takes a contact at every node when it is VDD or VSS, the output or a stage
output, has a gate or a pin on it, has terminals in both rows, has more than two diffusion
terminals, or lies between the fingers of a literal. Every other net is an inner net with
exactly two terminals in one row. It abuts without a contact when its two transistors are
placed side by side; when they are not, it is split, and both of its ends are contacted.
The placer and the cell generator read this rule from one function, ``contacted_nets`` in
``ombra/place/network.py``; the generator hands it one row at a time, with the nets that reach a
Metal2 pin and the gates of that row. The reference enumeration writes the rule again on
its own (see Proof).

Width
-----

The width of a row with no break, c, has every contacted net shared by its two abutting
transistors and every inner net abutted without a contact. Each event that departs from
that adds a penalty c_p, so that c_r = c + Σ c_p:

.. list-table::
   :header-rows: 1

   * - event
     - c_p
   * - a break after a contacted net
     - L_DS
   * - a break after an inner net, which is split by it
     - 2 L_T(1) + L_DS - L_T(2)
   * - an inner net split without a break at its end: it starts the row or a strip
     - 2 L_T(1) - L_T(2)

The third line is not in the paper, whose two penalties charge a break by the net at the
current end of the row. When an inner net is placed at the start of the row or of a strip,
its terminal can never abut, so the net loses its saving although no break follows it; it
is charged once, when the split becomes certain. With it, c_r equals the width measured
from the geometry in every case that the proof holds. The cell width is the larger c_r of
the two rows; it is rounded up to whole 0.48 um sites only when the cell is drawn.

Height
------

The height is m times the pitch, where m is the largest number of Metal1 segments that
cross one column. A net other than VDD and VSS holds a segment from its leftmost to its
rightmost contact over both rows; a net whose contacts all lie at one x needs none, so an
inverter can reach m = 0. Segments are closed intervals, and two segments whose ends are at
most 0.34 um apart cross the same column.

The sweep runs left to right as transistors are appended. A column is counted once no
later transistor can add a contact at or before it, which is left of the nearer end of the
two rows. A net that holds a segment and still has unplaced transistors has its segment
extended to the end of the row that holds them (the paper, section 3.4); without that, a
column would be counted before the segments that later cross it. The m that the placer
reports is the one that the sweep accumulated, not a recount of the finished layout.

Modes and search
----------------

.. list-table::
   :header-rows: 1

   * - mode
     - cost compared, least first
   * - W
     - width
   * - WH
     - width, then m
   * - A
     - area (width times height), then width, then m

The search is the depth-first branch and bound of the paper's Fig. 2. It appends a PMOS
transistor and then an NMOS transistor of the same input, trying those that abut the end of
their row first; where an input repeats, any of its unplaced transistors may be paired. Two
transistors with the same gate and nets are tried once. After each append the bound is the
cost tuple of the partial placement, since penalties and counted tracks only grow, and a
branch is cut unless its bound is below the best complete cost. A later layout therefore
replaces the best only when it is strictly better, which keeps the first one found on ties.

With R, the placer places one netlist of each class and keeps the least cost. The children
of every series connection are permuted in both networks; since each node of the tree is a
series connection in one of them, all children orders are tried. Two netlists fall in one
class when they differ only by renaming inputs that occur once, which leaves every
placement cost unchanged; inputs that repeat keep their names, so subtrees that hold them
merge only when identical.

``ombra place``
---------------

doc/commands.rst gives the command's options and what it prints. For AOI221,
``ombra place --expr '!(a&b | c&d | e)' --mode WH`` printed:

.. list-table::
   :header-rows: 1

   * - mode
     - P row
     - N row
     - width, um
     - m
   * - W, WH
     - p2 -c- p1 -a- y -b- p1 -d- p2 -e- VDD
     - n2 -c- y -a- n1 -b- VSS -d- n2 | y -e- VSS
     - 2.860
     - 4
   * - A
     - y -a- p1 -b- y | VDD -e- p2 -c- p1 -d- p2
     - y -a- n1 -b- VSS -e- y -c- n2 -d- VSS
     - 3.060
     - 2

Cells
-----

``ombra cell NAME`` places the source's function as written, in WH unless ``--mode`` or
the source's ``mode`` key names another, and draws it in those orders. A source may pin
its gate order with ``order``; only the test cases in tests/cases do. The generator draws
each input once, in one gate order for both rows, and no fingers yet; a placement outside
that is refused before anything is drawn. ``make cells`` gave:

.. list-table::
   :header-rows: 1

   * - cell
     - P row
     - N row
     - m
     - sites
     - free tracks
   * - INV_X1
     - y -a- VDD
     - y -a- VSS
     - 0
     - 3
     - 9
   * - NAND2_X1
     - y -a- VDD -b- y
     - y -a- n1 -b- VSS
     - 1
     - 4
     - 9
   * - AOI21_X1
     - p1 -a1- y -a2- p1 -b- VDD
     - y -a1- n1 -a2- VSS -b- y
     - 2
     - 5
     - 7
   * - OAI211_X1
     - y -a1- p1 -a2- VDD -b- y -c- VDD
     - n1 -a1- y -a2- n1 -b- n2 -c- VSS
     - 2
     - 5
     - 7

For AOI21_X1, ``ombra cell AOI21_X1`` and ``ombra cell AOI21_X1 --mode A`` were run on the
source as committed and on a scratch copy whose function was rewritten as the other
netlist class, ``!(b | a1&a2)``:

.. list-table::
   :header-rows: 1

   * - netlist
     - mode
     - row width, um
     - m
     - sites
     - free tracks
   * - ``!(a1&a2 | b)``, as committed
     - WH
     - 1.530
     - 2
     - 5
     - 7 (k = 2, 3, 5, 13 to 16)
   * - ``!(a1&a2 | b)``, as committed
     - A
     - 1.530
     - 2
     - 5
     - 7 (k = 2, 3, 5, 13 to 16)
   * - ``!(b | a1&a2)``
     - WH
     - 1.530
     - 2
     - 5
     - 7 (k = 2, 3, 5, 13 to 16)
   * - ``!(b | a1&a2)``
     - A
     - 2.040
     - 1
     - 6
     - 7 (k = 2, 3, 5, 13 to 16)

In the committed netlist no layout has m below 2, so A picks what WH picks. In the other
class, A trades a break for one track and the cell grows by a site, yet the drawn cell has
no more free tracks, because the generator's channel tracks do not follow m one for one.
This is why ``ombra cell`` places in WH by default (design review DR-5).

Proof
-----

``python3 -m ombra.place.reference`` is a second program that shares no netlist, contact, cost,
width or sweep code with the placer. Of the placer's package it reads only the expression
parser, ``parse`` and the tree it returns. It reads ``ombra/place/measured.yaml`` with a
reader of its own, not through ``ombra/place/sizes.py``, so that a fault in the placer's sizes
shows in the proof instead of reaching both sides. A missing file, a missing dimension, a
value that is not a length above zero in whole nanometres, or an L_T(2) not above L_T(1)
stops it. It builds each
netlist from the parse tree itself, the pull-down with ``&`` in series and the pull-up as
its dual, gives each transistor its own list of diffusion nodes, and applies the contact
rule written from the other side: a net may abut bare when it has exactly two diffusion
terminals, both at transistor ends in one row, and no supply, output, gate or finger node
on it. For each netlist it enumerates every gate order, every pairing of a repeated input's
transistors and every orientation of each transistor, takes each row's width from the
geometry (L_T(i) over each stretch between contacts plus L_DS per break) and m from a fresh
count of overlapping intervals, and keeps the least cost of each mode.

For R it writes its own series orders: every permutation of the children of every node of
the expression tree, with the pull-up built from the same ordered tree. Each node is a
series connection in exactly one of the two networks, so these are every series order of
both networks, each once; where an input repeats, orders that give the same tree are kept
once. It groups the orders into classes by renaming each input that occurs once in order of
appearance, so that renamed siblings of equal shape fall together and subtrees that hold a
repeated input merge only when identical.

Its optima are committed in tests/cases/enumeration.json, which names the command that
wrote it. The netlists are:

.. list-table::
   :header-rows: 1

   * - set
     - netlists
     - layouts each
   * - read-once, 1 to 5 inputs, relaxed
     - 1, 2, 4, 10, 24
     - 4, 32, 384, 6,144, 122,880
   * - read-once, 1 to 4 inputs, tgm
     - 1, 2, 4, 10
     - as above
   * - tests/cases/placement.yaml: repeated inputs, fingers, two stages
     - 11
     - 4 to 491,520

and the functions placed with R are:

.. list-table::
   :header-rows: 1

   * - functions
     - series orders
     - classes
     - R optima in the fixture
   * - read-once, 1 to 4 inputs
     - 1, 4, 20, 128
     - 1, 2, 6, 22
     - least over the layouts of every series order, 794,244 layouts
   * - read-once, 5 inputs
     - 840
     - 90
     - none
   * - shared_a, shared_a_dual, shared_a_series
     - 8, 8, 3
     - 4, 4, 3
     - least over the layouts of every series order, 198,912 layouts
   * - shared_a_or_d, shared_a_and_b
     - 24, 24
     - 12, 24
     - none

``python3 -m ombra.place.proof`` makes three comparisons and prints each on its own line. It
places every netlist in W, WH and A, and every function of up to four transistors a row in
R, and compares the whole cost tuple with the enumeration's. It places every function of
five transistors a row in R and compares the result with the least of the placer's own
``place`` results over the reference's classes; both sides of this comparison are the
placer's costs, so it finds a class that R leaves out, while the first comparison holds
the costs. It compares the number of classes that R placed with the reference's count, for
every function. At the commit "Reference enumeration with its own netlists, series orders,
classes and contact rule; proof prints each comparison apart; reorderings fault; generator
reads the placer's contact rule", ``python3 -m ombra.place.proof`` printed:

.. list-table::
   :header-rows: 1

   * - comparison
     - compared
     - differ
   * - placer costs with the enumeration
     - 267
     - 0
   * - reordered results with the least over the reference's classes
     - 78
     - 0
   * - class counts with the reference's
     - 46
     - 0

Three deliberate test bugs are kept in tests/faults. tests/test_placement.py applies each
to a copy and checks that the proof shows it; signoff's faults check runs those that
signoff/ombra.toml lists as ``[[fault]]`` entries, with the command ``python3 -m
ombra.place.proof``. On copies of the same commit with each patch applied, ``python3 -m
ombra.place.proof`` and ``python3 -m ombra.place.proof --named`` printed:

.. list-table::
   :header-rows: 1

   * - patch
     - change
     - costs with the enumeration that differ
     - reordered results that differ
     - class counts that differ
     - named cases that differ, W / WH / A
   * - track_extension
     - no segment is extended past the row end
     - 167 of 267
     - 0 of 78
     - 0 of 46
     - 0 / 8 / 9
   * - lt1_for_lt2
     - the inner-net penalty uses L_T(1) for L_T(2)
     - 7 of 267
     - 0 of 78
     - 0 of 46
     - 1 / 1 / 1
   * - reorderings_tree_only
     - from five literals on, R places only the tree as written
     - 0 of 267
     - 13 of 78
     - 24 of 46
     - 0 / 0 / 0

W orders by width alone, so no case can show a wrong track count in W. The cases
inner_break_width (W and WH) and inner_break_area (A) are in the list because their optima
split an inner net. ``--named`` places no function in R, so only the whole proof shows the
third patch.

A fourth deliberate test bug, tests/faults/reach_for_lds.patch, makes ``Sizes.of`` take the
Metal1 reach for L_DS. tests/test_placement.py writes the fixture again from the patched copy,
as ``make fixture`` does, and checks that the fixture is unchanged and that the proof stops on
the sizes that differ. While the reference read its dimensions through ``Sizes``, the same
copy wrote a fixture with the wrong L_DS, and the proof printed 0 differ on each of its three
lines.

Search effort
-------------

For the 24 read-once netlists of five inputs, the branch and bound reached a median of
0.002% of the 122,880 complete layouts that the enumeration visits, in each of W, WH and A
(at most 0.003% in W, 0.004% in WH and 0.005% in A), against a goal of 1% or less, in the
run of ``python3 -m ombra.place.proof`` named above. The proof prints these figures in every CI
run; they are a benchmark and are not gated.
