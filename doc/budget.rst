Budget
======

CI must end within 60 minutes on a two-core machine. ``.ci/run`` prints the seconds of every
stage and the core count that ``nproc`` reports; ``ombra char`` prints the points and
transients it ran, its wall time and the core-seconds of its ngspice processes;
OpenROAD-flow-scripts prints the elapsed seconds of each of its steps and their total. The
figures below come from two runs of ``.ci/run`` side by side, on clean clones with an empty
HOME, of the commit "Inverter characterisation test counts its points, and reruns within the
step rule's bound" (34170cc): one under ``taskset -c 0,1``, where ``nproc`` reports two cores,
and one under ``taskset -c 2-7``, where it reports six. Both used the machine's ``python3``.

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
     - 6
     - 5 min
   * - tests
     - ``make test`` (900 tests and two listed misses, with the enumeration fixture written
       again, the placer proof with its reorderings and sizes faults, INV_X1 characterised at
       the typical corner, the energy hand check, the kit schematic bench, the tap deck in
       ngspice, ``ombra ties`` on changed taps, ``ombra wells`` on tiles, ``pins.tcl`` on a
       small routed block and two clones built one after the other)
     - 285
     - 298
     - 5 min, with the survey to come
   * - proof
     - ``make proof``: the placer proof again, printing the search-effort benchmark
     - 35
     - 39
     - in the line above
   * - signoff
     - ``make signoff``: cells, tie trace, characterisation with its step check, block,
       ``ombra wells`` and ``signoff run`` whole with twelve faults
     - 667
     - 1,727
     - 3 min cells, 16 min characterisation, 10 min block, 18 min signoff
   * - pin access
     - ``make block-kit pin-access``: the block in the kit's cells and the table
     - 112
     - 145
     - in the block line
   * - whole run
     -
     - 1,103
     - 2,215
     - 57 min

Within the signoff stage on two cores, ``ombra char`` took 1,070.7 s of wall time and
2,109.8 core-seconds, and its step check ran 103 transients in 31.4 core-seconds. signoff's
faults check took 403 s on two cores and 149 s on six; it rebuilds the block three times,
once for each fault that touches it, the tap four times, and runs the energy test once. The
install time is that of a machine on which the packages were already present.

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
     - 309
     - 0.218
     - 0.183
   * - NAND2_X1
     - 392
     - 581
     - 0.384
     - 0.313
   * - AOI21_X1
     - 648
     - 926
     - 0.616
     - 0.582
   * - OAI211_X1
     - 1,100
     - 1,562
     - 0.779
     - 0.853
   * - whole library
     - 2,336
     - 3,378
     - 0.615
     - 0.625

The whole characterisation took 2,077.5 core-seconds and 385.5 s of wall time on six cores,
and 2,109.8 core-seconds and 1,070.7 s on two, that is 0.90 core-seconds a table point
against 0.64 with the first release's step (1,484.7 core-seconds for the same 2,336 points on
two cores). The plan's 0.33 core-seconds a transient is not met, by a factor of 2.7 a point:
the step study (doc/characterisation.rst) found a twentieth of each edge too coarse for the
internal energy at the heaviest load, and a fortieth costs more steps on every point; after
the fastest input ramp the step is 0.78 ps through the whole window.

At 0.90 core-seconds a point, the whole library's 5,900 points at two corners would take
about 2,660 s of characterisation alone on two cores. With the other stages as measured above
(1,144 s of the two-core run was spent outside characterisation, and that part grows with the
cells too), the two-core estimate for the first release with its second wave is at least
63 minutes, past the 55 minutes at which the plan calls for a budget repair.

Outside CI, on eight cores shared with other work: ``python3 -m ombra.char.step --study
--jobs 6`` ran 646 transients in 793.5 core-seconds, and ``python3 -m ombra.char.step
--shares 20,30,40 --jobs 6`` 4,036 transients in 2,771.6 core-seconds. ``python3 -m
ombra.char.datasheet --jobs 2``, which runs the kit's schematic netlists, took 48.5 s of wall
time on the commit "Liberty, timed Verilog and datasheet from the tables at the point-by-point
step" (0b39915).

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
