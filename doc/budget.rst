Budget
======

CI must end within 60 minutes on a two-core machine. Each stage below was timed by
``.ci/run`` itself, which prints the seconds of every stage and the core count that
``nproc`` reports. Two runs were made, each on a clean clone of the commit "Refuse a channel
overflow before the column search" and with an empty HOME: one on all eight cores of the
machine, and one under ``taskset -c 0,1``, where ``nproc`` reports two cores. Later commits
of the same issue changed only documentation and signoff/pending.

.. list-table::
   :header-rows: 1

   * - stage
     - what runs
     - 8 cores, s
     - 2 cores, s
     - plan, 2 cores
   * - install
     - apt packages, ``pip install -e .[test]``, tool check
     - 12
     - 10
     - 5 min
   * - tests
     - ``make test`` (47 tests)
     - 6
     - 6
     - 5 min, with the enumeration fixture and survey to come
   * - cells
     - ``make cells`` (Magic and KLayout, five cells), view comparison, ``ombra ties``
     - 5
     - 5
     - 3 min
   * - signoff
     - ``signoff run signoff/ombra.toml`` whole, with two faults
     - 15
     - 41
     - 18 min
   * - whole run
     -
     - 38
     - 62
     - 57 min

The install time is that of a machine on which the packages were already present, as they
are on this kind; a machine that has to download them takes longer. Characterisation and
the block have no stage yet (``ombra:liberty``, ``ombra:arcs`` and ``ombra:routed`` in
``signoff/pending``). Within the signoff stage on two cores, drc took 16 s, abutment 30 s
and logic 36 s, run side by side.
