Budget
======

CI must end within 60 minutes on a two-core machine. ``.ci/run`` prints the seconds of every
stage and the core count that ``nproc`` reports, ``ombra char`` its points, transients, wall
time and core-seconds (doc/commands.rst), and OpenROAD-flow-scripts the elapsed seconds of
each of its steps. The figures below come from two runs of ``.ci/run`` side by side, on clean
clones with an empty HOME, of the commit "Liberty, Verilog and datasheet from the tables at a
fiftieth of the edge..." (e43c7ca), the first with the breakpoint step: one under
``taskset -c 0,1``, where ``nproc`` reports two cores, and one under ``taskset -c 2-7``, where
it reports six. Both used the machine's ``python3``, and both ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - stage
     - what runs
     - 6 cores, s
     - 2 cores, s
     - plan, 2 cores
   * - install
     - apt packages and the tool check (pip runs inside the make targets)
     - 4
     - 4
     - 5 min
   * - tests
     - ``make test`` (1,062 tests and two listed misses, with the enumeration fixture written
       again, the placer proof with its reorderings and sizes faults, INV_X1 characterised at
       the typical corner, the step check at a coarse share, the energy hand check, the
       booking checks against long runs, the kit schematic bench, the tap deck, the bias decks
       and the wiring bench in ngspice, ``ombra ties`` on changed taps, ``ombra wells`` on
       tiles, ``pins.tcl`` on a small routed block and two clones built one after the other)
     - 403
     - 371
     - 5 min, with the survey to come
   * - proof
     - ``make proof``: the placer proof again, printing the search-effort benchmark
     - 41
     - 51
     - in the line above
   * - signoff
     - ``make signoff``: cells, tie trace, characterisation with its step check, block,
       ``ombra wells``, ``signoff run`` whole with thirteen faults, and the bias bench's
       INV_X1 delays against the Liberty
     - 571
     - 1,092
     - 3 min cells, 16 min characterisation, 10 min block, 18 min signoff
   * - pin access
     - ``make block-kit pin-access``: the block in the kit's cells and the table
     - 142
     - 205
     - in the block line
   * - whole run
     -
     - 1,161
     - 1,723
     - 57 min

Within the signoff stage on two cores, ``ombra char`` took 436.5 s of wall time and 765.2
core-seconds, and its step check ran 68 transients in 15.1 core-seconds. signoff's spec check,
which runs the tap bench and the bias bench at both corners on freshly extracted cells, took
101 s on two cores and 68 s on six; its faults check took 395 s on two cores and 184 s on six.
The install time is that of a machine on which the packages were already present. The proof
stage, whose code did not change, took 51 s on two cores here against 30 s in the runs of
3812ed3 recorded before, and the tests stage's placer and fixture tests are as slow in
proportion, so this machine ran the pure-Python stages about 1.5 times slower than the one
of those runs; the two runs here also shared the machine with each other. The whole run on
two cores took 1,723 s, 28.7 minutes, against 2,055 s at 3812ed3.

Characterisation
----------------

Each table point runs to the step rule of doc/characterisation.rst, so a point costs one
transient, or two or three where a probe or a wrong estimate runs it again. In the runs above
``ombra char`` cost, with each cell's leakage runs included:

.. list-table::
   :header-rows: 1

   * - cell
     - points
     - transients
     - points run more than once
     - core-seconds a point, 6 cores
     - core-seconds a point, 2 cores
   * - INV_X1
     - 196
     - 209
     - 12
     - 0.134
     - 0.133
   * - NAND2_X1
     - 392
     - 416
     - 24
     - 0.171
     - 0.145
   * - AOI21_X1
     - 648
     - 744
     - 96
     - 0.361
     - 0.334
   * - OAI211_X1
     - 1,100
     - 1,280
     - 180
     - 0.464
     - 0.424
   * - whole library
     - 2,336
     - 2,649
     - 312 (13.4%)
     - 0.358
     - 0.328

The whole characterisation took 765.2 core-seconds and 436.5 s of wall time on two cores, that
is 0.328 core-seconds a table point, reruns included, against 0.78 at 3812ed3 and within the
0.35 of the plan. On six cores it took 837.4 core-seconds and 186.2 s, 0.358 a point, while the
two-core run shared the machine. Of the 312 points that ran more than once, every one was a
probe: (0, 0), (1, 0) and (0, 1) of each chain of the full tables and each point of the
side-state trial. No estimate in these runs set a step or a window that its measured edge
judged wrong.

A first two-core run of the same library with a fortieth of the edge as the largest step
cost 0.314 core-seconds a point (733.1 core-seconds in 396.0 s, in the working copy of
b0b00e4); the fiftieth of the edge that the study needs (doc/characterisation.rst) costs about
5% more.

The projection for the sixteen first-release cells counts points as the characteriser runs
them (doc/characterisation.rst, section Side states). For each arc, output edge and corner,
an arc with one side state runs its full 7 × 7 table, 49 points; an arc with s side states
runs each of them at the four grid corners and the capacitance point, 5s points, and the full
table of the slowest, 49 points, where one state is slowest at every grid corner. Two edges
and two corners make four such counts an arc. The measured cells keep to this count but for
OAI211_X1, whose 1,100 points are 904 by the count and four more full tables, 196 points, each
for a second state that was slowest at one grid corner or more. The second wave adds:

.. list-table::
   :header-rows: 1

   * - cell
     - arcs and side states
     - points
   * - NOR2_X1
     - 2 arcs of 1 state
     - 4 × 2 × 49 = 392
   * - AOI22_X1, OAI22_X1
     - 4 arcs of 3 states
     - 4 × 4 × (15 + 49) = 1,024 each
   * - AOI221_X1
     - A1, A2, B1 and B2 of 3 states, C of 9
     - 4 × (4 × (15 + 49) + 45 + 49) = 1,400
   * - INV_X4, BUF_X2
     - 1 arc of 1 state
     - 4 × 49 = 196 each

That is 4,232 points in all; TIEHI, TIELO, BIASTAP and the fill cells have no arcs. At the cost
a point of the measured cell of the nearest size (NAND2_X1's 0.145 for NOR2_X1, OAI211_X1's
0.424 for AOI22_X1 and OAI22_X1, that times ten transistors over eight, 0.53, for AOI221_X1,
and twice INV_X1's 0.133 for INV_X4 and BUF_X2), the second wave costs 56.8 + 868.4 + 742.0 +
104.3 = 1,771 core-seconds, and the library with the present 765.2 about 2,537. At the 88% use
of both cores measured here (765.2 core-seconds in 436.5 s on two cores) that is about 1,450 s
of wall time on two cores, where the present cells take 437 s. Taking the rest of the run,
1,286 s outside characterisation here, to grow by half, to 1,929 s, with the cells built,
signed off and placed, the two-core estimate for the first release is about 3,380 s, 56
minutes; a state trial that keeps more than one state, a slower machine, or split cells where
the compact channel of the next issue fits would move it either way. The estimate is past the
55 minutes at which the plan calls for a budget repair, mostly through the tests and signoff
stages, which this issue did not touch.

Outside CI, on cores shared with other work: ``python3 -m ombra.char.step --study --jobs 6``
ran 634 transients for 464 points in 1,627.6 core-seconds in the working copy of b391059, and
the same study at a fortieth of the edge without the breakpoints after the ramp, ``--jobs 3``
on b0b00e4, 626 transients in 840.3 core-seconds. ``python3 -m ombra.char.datasheet --jobs
2``, which runs the kit's schematic netlists to the same rule, took 83.3 s of wall time under
``taskset -c 0,1``.

Bias bench and study
--------------------

benches/bias.sp runs 96 cell instances and the two lone devices in one ngspice process at each
corner. Its step is 2 ps, half of the characteriser's rule at the bench's input ramp. In the
working copy of the commit "Bias bench: every arc of the four first-release cells..."
(b8d348c), ``signoff sim signoff/ombra.toml bias --corner slow_1p08V_125C`` gave delays within
0.003% of the same run at 1 ps, and took 42.6 s of wall time at 2 ps, extraction of the four
cells included (63.0 s for the typical corner at 1 ps). ``signoff run signoff/ombra.toml
--only spec``, both benches at both corners, took 47 s on eight cores.

Outside CI, on eight cores: ``ombra cell AOI21_X1 --bias`` took 7.5 s of wall time and 20.4
core-seconds of ngspice for both corners, and ``python3 -m ombra.char.bias study --jobs 8``
ran 322 decks in 458.8 core-seconds and 66.5 s of wall time, both on the commit "Bias bench
loads its cells from the sources alone..." (28a28d1). ``python3 -m ombra.char.datasheet
--jobs 6``, which now runs every logic cell at the three bias points as well (69.8
core-seconds and 16.0 s of wall time of its 34.5 s), ran in the working copy before the commit
"Bias study and ombra cell --bias..." (71038d8). With the compact cells,
``python3 -m ombra.char.bias study --jobs 6`` on cores 2 to 7 ran the same 322 decks in 658.5
core-seconds and 122.4 s, beside the two-core CI run above, in the working copy of 3812ed3.

Wiring study
------------

``python3 -m ombra.char.wiring --jobs 2``, outside CI, runs the four logic cells beside the
kit's schematics at a 0.25 ps step, with the leakage runs that its energy booking needs. At
a3d7cc7, on cores 2 and 3, it took 2 min 54 s of wall time and 328 s of user time;
``--kit-view layout`` on INV_X1, NAND2_X1 and AOI21_X1 took 1 min 19 s and 144 s, with one
``signoff extract`` of the three kit cells. Its tests, tests/test_wiring.py, run INV_X1 and
NAND2_X1 through the bench and the hand calculation; at 1d2e848 its 31 tests took 21.7 s on
one core pair (``taskset -c 0,1``).

Placer proof
------------

At the commit "Reference enumeration with its own netlists, series orders, classes and
contact rule; proof prints each comparison apart; reorderings fault; generator reads the
placer's contact rule", ``python3 -m ombra.place.reference --out`` to a scratch file wrote a file
equal to the committed tests/cases/enumeration.json and printed the processor time of each
part on one core:

.. list-table::
   :header-rows: 1

   * - part
     - layouts
     - s of one core
   * - read-once netlists of 1 to 4 inputs, relaxed
     - 63,044
     - 0.4
   * - read-once netlists of 5 inputs, relaxed (limit 120 s)
     - 2,949,120
     - 21.0
   * - read-once netlists of 1 to 4 inputs, strict alignment
     - 63,044
     - 4.2
   * - the cases of tests/cases/placement.yaml
     - 1,014,596
     - 8.8
   * - every series order of the read-once functions of 1 to 4 inputs
     - 794,244
     - 9.9
   * - series orders and classes of the read-once functions of 5 inputs
     -
     - 0.0
   * - series orders and classes of the repeated-input cases, with the layouts of every
       series order of those of up to four transistors a row
     - 198,912
     - 1.8
   * - whole fixture
     -
     - 46.7 (wall time)

In the same commit ``python3 -m ombra.place.proof`` took 35.1 s of one core for its 267 costs
compared with the enumeration, 78 reordered results compared with the least over the
reference's classes and 46 class counts. Its benchmark, the median share of the complete
layouts that the enumeration visits which the branch and bound also reaches, for the 24
read-once netlists of five transistors a row, was 0.002% in each of W, WH and A, with at
most 0.003% in W, 0.004% in WH and 0.005% in A, against a goal of 1% or less.

Both commands were also run twice in turn on this commit and on the one before it,
"Reference reader leaves finger checks to the netlist, which now refuses them itself", one
process at a time on the shared eight-core machine. The fixture took 45.4 and 47.3 s of
wall time before and 55.9 and 41.3 s after, and the proof 22.3 and 33.5 s before and 42.8
and 40.0 s after; other work ran on the machine at the same time, so the rounds differ. Beside the read-once functions, the proof now places in R the two repeated-input
cases of five transistors a row, whose 36 classes it places twice in each mode: once through
R and once for the least over the reference's classes.
