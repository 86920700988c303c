Budget
======

CI must end within 60 minutes on a two-core machine. ``.ci/run`` prints the seconds of every
stage and the core count that ``nproc`` reports; ``ombra char`` prints the transients it ran,
its wall time and the core-seconds of its ngspice processes; OpenROAD-flow-scripts prints the
elapsed seconds of each of its steps and their total. The figures below come from two runs
of ``.ci/run`` side by side, on clean clones with an empty HOME, of the commit "Design review:
R-3 as the pin-access runs showed it": one under ``taskset -c 0,1``, where ``nproc`` reports
two cores, and one under ``taskset -c 2-7``, where it reports six. The six-core run had
``python3`` from a virtual environment of its own, so that the two runs' editable installs
of the package did not replace each other.

.. list-table::
   :header-rows: 1

   * - stage
     - what runs
     - 6 cores, s
     - 2 cores, s
     - plan, 2 cores
   * - install
     - apt packages and the tool check (pip runs inside the make targets)
     - 5
     - 4
     - 5 min
   * - tests
     - ``make test`` (706 tests and one listed miss, with the enumeration fixture written
       again, the placer proof and its reorderings fault, INV_X1 characterised at the typical
       corner, the tap bench on the built and patched taps, and ``ombra wells`` on tiles)
     - 204
     - 226
     - 5 min, with the survey to come
   * - proof
     - ``make proof``: the placer proof again, printing the search-effort benchmark
     - 57
     - 58
     - in the line above
   * - signoff
     - ``make signoff``: cells, tie trace, characterisation, block, ``ombra wells`` and
       ``signoff run`` whole with ten faults
     - 629
     - 1,206
     - 3 min cells, 16 min characterisation, 10 min block, 18 min signoff
   * - pin access
     - ``make block-kit pin-access``: the block in the kit's cells and the table
     - 125
     - 159
     - in the block line
   * - whole run
     -
     - 1,020
     - 1,653
     - 57 min

Within the signoff stage on two cores, ``ombra char`` took 753.1 s of wall time and
1,476 core-seconds for 2,300 transients, and signoff's checks ran side by side: drc 44 s,
abutment 33 s, logic 54 s, routed 52 s, arcs 61 s and faults 271 s; the faults check
rebuilds the block three times, once for each fault that touches it, and the tap three
times. The flow steps of the ombra block added up to 26 s on two cores and 23 s on six,
and those of the kit block to 102 s and 58 s; both cores are now sized with the tap
columns counted (doc/pin_access.rst), which made the ombra core larger than before. The
install time is that of a machine on which the packages were already present, as they are
on this kind; a machine that has to download them takes longer. The tests run in one
process, so two cores serve them about as well as six.

Characterisation
----------------

``ombra char`` ran 196 transients for INV_X1 at a cost of 0.251 core-seconds each on six
cores and 0.210 on two, in the runs above, against a budget of 0.33; the figure includes the
cell's two leakage runs. The larger cells cost more a transient, because their netlists are
larger; on two cores NAND2_X1 took 0.408, AOI21_X1 0.631 and OAI211_X1 0.812 core-seconds a
transient. The whole characterisation took 1,648 core-seconds and 304.7 s of wall time on
six cores, and 1,476 core-seconds and 753.1 s on two. OAI211_X1 takes 1,076 of the
2,300 transients, because its side states are slowest at different grid corners and each
such state is run in full. The two-corner total for the first release's eight further cells
is not measured yet.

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
