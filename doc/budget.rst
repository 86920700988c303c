Budget
======

CI must end within 60 minutes on a two-core machine. ``.ci/run`` prints the seconds of every
stage and the core count that ``nproc`` reports; ``ombra char`` prints the transients it ran,
its wall time and the core-seconds of its ngspice processes; OpenROAD-flow-scripts prints the
elapsed seconds of each of its steps and their total. The figures below come from two runs
of ``.ci/run`` side by side, on clean clones with an empty HOME, of the commit "Liberty and
datasheet from the recharacterised cells: leakage from every source, the largest pin
capacitance, energy by the convention": one under ``taskset -c 0,1``, where ``nproc`` reports
two cores, and one under ``taskset -c 2-7``, where it reports six. Both used the machine's
``python3``; the make targets put each checkout first on PYTHONPATH, so neither run could
import the other's code. For the first minutes of the two-core run's tests, a test process of
an aborted earlier start still ran on the same two cores.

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
     - ``make test`` (766 tests and one listed miss, with the enumeration fixture written
       again, the placer proof and its reorderings fault, INV_X1 characterised at the typical
       corner, the energy hand check, the kit schematic bench, the tap bench on the built and
       patched taps, ``ombra wells`` on tiles and two clones built one after the other)
     - 228
     - 238
     - 5 min, with the survey to come
   * - proof
     - ``make proof``: the placer proof again, printing the search-effort benchmark
     - 47
     - 45
     - in the line above
   * - signoff
     - ``make signoff``: cells, tie trace, characterisation with its step check, block,
       ``ombra wells`` and ``signoff run`` whole with eleven faults
     - 646
     - 1,430
     - 3 min cells, 16 min characterisation, 10 min block, 18 min signoff
   * - pin access
     - ``make block-kit pin-access``: the block in the kit's cells and the table
     - 124
     - 173
     - in the block line
   * - whole run
     -
     - 1,049
     - 1,890
     - 57 min

Within the signoff stage on two cores, ``ombra char`` took 753.5 s of wall time and
1,484.7 core-seconds for 2,336 transients, and its step check then ran 144 transients in
308.6 core-seconds, about 155 s on two workers. signoff's checks ran side by side: drc 26 s,
abutment 49 s, logic 48 s, routed 37 s, spec 41 s, arcs 56 s and faults 339 s; the faults
check rebuilds the block three times, once for each fault that touches it, the tap three
times, and runs the energy test once. The install time is that of a machine on which the
packages were already present, as they are on this kind; a machine that has to download them
takes longer. The tests run in one process, so two cores serve them about as well as six.

Characterisation
----------------

In the runs above ``ombra char`` cost, per transient and with each cell's leakage runs
included:

.. list-table::
   :header-rows: 1

   * - cell
     - transients
     - core-seconds a transient, 6 cores
     - core-seconds a transient, 2 cores
   * - INV_X1
     - 196
     - 0.202
     - 0.234
   * - NAND2_X1
     - 392
     - 0.350
     - 0.378
   * - AOI21_X1
     - 648
     - 0.574
     - 0.643
   * - OAI211_X1
     - 1,100
     - 0.773
     - 0.794
   * - whole library
     - 2,336
     - 0.599
     - 0.636

The whole characterisation took 1,399.2 core-seconds and 257.5 s of wall time on six cores,
and 1,484.7 core-seconds and 753.5 s on two. The plan's 0.33 core-seconds a transient holds
for INV_X1 alone; the larger cells cost more, because their netlists are larger. The time
step is the one the characteriser had before the step study (doc/characterisation.rst), so
these costs are those of the first release's tables; the 36 transients more than its 2,300
run every side state of an arc at the capacitance point. OAI211_X1 takes 1,100 of the 2,336,
because its side states are slowest at different grid corners and each such state is run in
full. The step check adds 144 transients at half the step, about 2.1 core-seconds each, since
its points include the longest windows of the grid. The two-corner total for the first
release's eight further cells is not measured yet.

Outside CI, ``python3 -m ombra.char.step --study 20,10`` took 973 core-seconds of ngspice for
576 transients on six workers, and ``python3 -m ombra.char.datasheet --jobs 6``, which runs the
kit's schematic netlists, took 11.2 s of wall time and 36.9 s of user time.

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
