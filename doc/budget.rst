Budget
======

CI must end within 60 minutes on a two-core machine. ``.ci/run`` prints the seconds of every
stage and the core count that ``nproc`` reports, and ``ombra char`` prints the transients it
ran, its wall time and the core-seconds of its ngspice processes. The figures below come
from two runs on clean clones with an empty HOME: one on all eight cores of the machine, of
the commit "Characterisation: ombra char, Liberty at typ and slow, timed Verilog, views
built under build/ and judged by signoff's rebuilt check", and one under
``taskset -c 0,1``, where ``nproc`` reports two cores, of the commit "Set-up in two make
targets, views judged only by signoff, one cell list". Between the two, ``.ci/run`` folded
the cells, characterisation and signoff stages into ``make signoff``; the two-core column
takes the characterisation time that ``ombra char`` printed out of that stage and gives the
rest, cells, tie trace and signoff, as one figure.

.. list-table::
   :header-rows: 1

   * - stage
     - what runs
     - 8 cores, s
     - 2 cores, s
     - plan, 2 cores
   * - install
     - apt packages and the tool check (pip runs inside the make targets)
     - 14
     - 3
     - 5 min
   * - tests
     - ``make test`` (138 tests, with the enumeration fixture written again, the placer
       proof and INV_X1 characterised at the typical corner)
     - 98
     - 89
     - 5 min, with the survey to come
   * - proof
     - ``make proof``: the placer proof again, printing the search-effort benchmark
     - 28
     - 23
     - in the line above
   * - cells
     - ``make cells`` (Magic and KLayout, five cells) and ``ombra ties``
     - 6
     - 98, with the signoff line
     - 3 min
   * - characterisation
     - ``ombra char``: 2,300 transients and the leakage runs at two corners
     - 213
     - 597
     - 16 min
   * - signoff
     - ``signoff run signoff/ombra.toml`` whole, with four faults
     - 55
     - in the cells line
     - 18 min
   * - whole run
     -
     - 414
     - 810
     - 57 min

The install time is that of a machine on which the packages were already present, as they
are on this kind; a machine that has to download them takes longer. The tests run in one
process, so two cores serve them as well as eight. In the two-core run, ``ombra char`` still
started eight workers, because it counted the machine's cores rather than those it may use;
it now counts the cores of its affinity mask. Within the signoff stage on two cores, drc
took 24 s, abutment 29 s, logic 30 s, arcs 36 s and faults 44 s, run side by side.

Characterisation
----------------

``ombra char`` ran 196 transients for INV_X1 at a cost of 0.200 core-seconds each on eight
cores and 0.179 on two, against a budget of 0.33; the figure includes the cell's two
leakage runs. The larger cells cost more a transient, because their netlists are larger:
NAND2_X1 0.367, AOI21_X1 0.615 and OAI211_X1 0.755 core-seconds on eight cores. The whole
characterisation took 1,386 core-seconds, 208.5 s of wall time on eight cores, and
1,185 core-seconds, 597 s, on two. OAI211_X1 takes 1,076 of the 2,300 transients, because
its side states are slowest at different grid corners and each such state is run in full.
The two-corner total for the first release's eight further cells is not measured yet.

Placer proof
------------

``python3 -m ombra.reference --out tests/cases/enumeration.json`` printed the processor
time of each part on one core when it wrote the committed fixture:

.. list-table::
   :header-rows: 1

   * - part
     - layouts
     - s of one core
   * - read-once netlists of 1 to 4 inputs, relaxed
     - 63,044
     - 0.7
   * - read-once netlists of 5 inputs, relaxed (limit 120 s)
     - 2,949,120
     - 25.0
   * - read-once netlists of 1 to 4 inputs, strict alignment
     - 63,044
     - 2.7
   * - the cases of tests/cases/placement.yaml
     - 1,014,596
     - 8.9
   * - the netlist classes of 1 to 4 inputs
     -
     - 1.1
   * - whole fixture
     -
     - 38.9 (wall time)

``python3 -m ombra.proof`` took 30.4 s of one core for its 324 comparisons. Its benchmark,
the median share of the complete layouts that the enumeration visits which the branch and
bound also reaches, for the 24 read-once netlists of five transistors a row, was 0.002% in
each of W, WH and A, with 0.004% at most, against a goal of 1% or less.
