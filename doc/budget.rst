Budget
======

CI must end within 60 minutes on a two-core machine. ``.ci/run`` prints the seconds of every
stage and the core count that ``nproc`` reports; ``ombra char`` prints the points and
transients it ran, its wall time and the core-seconds of its ngspice processes;
OpenROAD-flow-scripts prints the elapsed seconds of each of its steps and their total. The
figures below come from two runs of ``.ci/run`` side by side, on clean clones with an empty
HOME, of the commit "Wiring bench against the kit's extracted layout..." (3812ed3), the first
with INV_X1 and NAND2_X1 compact: one under ``taskset -c 0,1``, where ``nproc`` reports two
cores, and one under ``taskset -c 2-7``, where it reports six. Both used the machine's
``python3``, and both ended in SIGNOFF PASS.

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
     - 3
     - 5 min
   * - tests
     - ``make test`` (1,026 tests and two listed misses, with the enumeration fixture written
       again, the placer proof with its reorderings and sizes faults, INV_X1 characterised at
       the typical corner, the energy hand check, the kit schematic bench, the tap deck, the
       bias decks and the wiring bench in ngspice, ``ombra ties`` on changed taps, ``ombra
       wells`` on tiles, ``pins.tcl`` on a small routed block and two clones built one after
       the other)
     - 205
     - 208
     - 5 min, with the survey to come
   * - proof
     - ``make proof``: the placer proof again, printing the search-effort benchmark
     - 28
     - 30
     - in the line above
   * - signoff
     - ``make signoff``: cells, tie trace, characterisation with its step check, block,
       ``ombra wells``, ``signoff run`` whole with thirteen faults, and the bias bench's
       INV_X1 delays against the Liberty
     - 667
     - 1,601
     - 3 min cells, 16 min characterisation, 10 min block, 18 min signoff
   * - pin access
     - ``make block-kit pin-access``: the block in the kit's cells and the table
     - 118
     - 213
     - in the block line
   * - whole run
     -
     - 1,022
     - 2,055
     - 57 min

Within the signoff stage on two cores, ``ombra char`` took 929.5 s of wall time and
1,826.4 core-seconds, and its step check ran 104 transients in 16.1 core-seconds. signoff's
spec check, which runs the tap bench and the bias bench at both corners on freshly extracted
cells, took 98 s on two cores and 66 s on six. Its faults check took 433 s on two cores and
167 s on six; it rebuilds the block three times, once for each fault that touches it, the tap
four times, runs the energy test once, and runs the bias bench at both corners again for
bias_points_swapped. The install time is that of a machine on which the packages were already
present. The two runs shared the machine with the bias study and the wiring study on cores
2 to 7 for part of their time, so their stage times are not a measure of scaling.

Characterisation
----------------

Each table point is run at a fortieth of its input ramp and again at a fortieth of its
output edge where that is shorter (doc/characterisation.rst), so a point costs one to three
transients. In the runs above ``ombra char`` cost, with each cell's leakage runs included:

.. list-table::
   :header-rows: 1

   * - cell
     - points
     - transients
     - core-seconds a transient, 6 cores
     - core-seconds a transient, 2 cores
   * - INV_X1
     - 196
     - 308
     - 0.122
     - 0.128
   * - NAND2_X1
     - 392
     - 587
     - 0.185
     - 0.202
   * - AOI21_X1
     - 648
     - 926
     - 0.550
     - 0.555
   * - OAI211_X1
     - 1,100
     - 1,562
     - 0.680
     - 0.739
   * - whole library
     - 2,336
     - 3,383
     - 0.508
     - 0.540

The whole characterisation took 1,718.2 core-seconds and 320.4 s of wall time on six cores,
and 1,826.4 core-seconds and 929.5 s on two, that is 0.78 core-seconds a table point on two
cores. Compact INV_X1 and NAND2_X1 cost 36% and 41% less a transient than their split
forms did in the runs of ba37750 (0.200 and 0.344 core-seconds on two cores), since each has
half the transistors to simulate. The plan's 0.33 core-seconds a transient is not met, by a
factor of about 1.6: the step study (doc/characterisation.rst) found a twentieth of each edge
too coarse for the internal energy at the heaviest load, and a fortieth costs more steps on
every point; after the fastest input ramp the step is 0.78 ps through the whole window.

At 0.78 core-seconds a point, the whole library's 5,900 points at two corners would take
about 2,350 s of characterisation alone on two cores. With the other stages as measured above
(1,126 s of the two-core run was spent outside characterisation, and that part grows with the
cells too), the two-core estimate for the first release with its second wave is at least
58 minutes, past the 55 minutes at which the plan calls for a budget repair.

Outside CI, on eight cores shared with other work: ``python3 -m ombra.char.step --study
--jobs 6`` ran 646 transients in 793.5 core-seconds, and ``python3 -m ombra.char.step
--shares 20,30,40 --jobs 6`` 4,036 transients in 2,771.6 core-seconds. ``python3 -m
ombra.char.datasheet --jobs 2``, which runs the kit's schematic netlists, took 48.5 s of wall
time on the commit "Liberty, timed Verilog and datasheet from the tables at the point-by-point
step" (0b39915).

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

``python3 -m ombra.char.wiring --jobs 6``, outside CI, ran 48 decks at a 0.25 ps step, the
four logic cells beside the kit's schematics, in 61.8 s of wall time and 322 s of user time
on cores 2 to 7 in the working copy of 3812ed3; ``--kit-view layout`` adds one ``signoff
extract`` of the three kit cells. Its tests, tests/test_wiring.py, run INV_X1 through the
bench and the hand calculation; its 27 tests took 15.4 s on their own.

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
