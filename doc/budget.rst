Budget
======

CI must end within 60 minutes on a two-core machine. Each stage below was timed by
``.ci/run`` itself, which prints the seconds of every stage and the core count that
``nproc`` reports. Two runs were made, each on a clean clone of the commit "Placement doc,
proof in CI, refusals for stage names, fingers and repeated inputs in the generator" and
with an empty HOME: one on all eight cores of the machine, and one under
``taskset -c 0,1``, where ``nproc`` reports two cores.

.. list-table::
   :header-rows: 1

   * - stage
     - what runs
     - 8 cores, s
     - 2 cores, s
     - plan, 2 cores
   * - install
     - apt packages, ``pip install -e .[test]``, tool check
     - 17
     - 16
     - 5 min
   * - tests
     - ``make test`` (110 tests, with the enumeration fixture written again and the
       placer proof)
     - 100
     - 90
     - 5 min, with the survey to come
   * - proof
     - ``make proof``: the placer proof again, printing the search-effort benchmark
     - 31
     - 25
     - in the line above
   * - cells
     - ``make cells`` (Magic and KLayout, five cells), view comparison, ``ombra ties``
     - 7
     - 7
     - 3 min
   * - signoff
     - ``signoff run signoff/ombra.toml`` whole, with four faults
     - 79
     - 109
     - 18 min
   * - whole run
     -
     - 234
     - 247
     - 57 min

The install time is that of a machine on which the packages were already present, as they
are on this kind; a machine that has to download them takes longer. The tests run in one
process, so two cores serve them as well as eight. Within the signoff stage on two cores,
drc took 33 s, abutment 44 s, logic 54 s and faults 53 s, run side by side; the faults
check runs ``python3 -m ombra.proof`` on a clean copy and on the two placer patches.
Characterisation and the block have no stage yet (``ombra:liberty``, ``ombra:arcs`` and
``ombra:routed`` in ``signoff/pending``).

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
