Budget
======

CI must end within 60 minutes on a two-core machine. Each stage below was timed by
``.ci/run`` itself, which prints the seconds of every stage and the core count that
``nproc`` reports. Two runs were made on a clean clone of the commit that adds this page,
both with an empty HOME: one on all eight cores of the machine, and one under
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
     - 10
     - 9
     - 5 min
   * - tests
     - ``make test`` (34 tests)
     - 4
     - 4
     - 5 min, with the enumeration fixture and survey to come
   * - cells
     - ``make cells`` (Magic and KLayout, five cells), view comparison, ``ombra ties``
     - 5
     - 5
     - 3 min
   * - signoff
     - ``signoff run signoff/ombra.toml`` whole, with two faults
     - 12
     - 36
     - 18 min

The install time is that of a machine on which the packages were already present, as they
are on this kind; a machine that has to download them takes longer. Characterisation and
the block have no stage yet (``ombra:liberty``, ``ombra:arcs`` and ``ombra:routed`` in
``signoff/pending``). Within the signoff stage on two cores, drc and abutment took 24 s each
and logic 32 s, run side by side.
