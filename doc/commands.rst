Commands
========

Every command runs from the root of a checkout and reads the kit under ``$PDK_ROOT``. The make
targets are the normal way in; the ``ombra`` command and the ``python3 -m`` modules below
them are for one step at a time and for the studies outside CI.

Running the commands
--------------------

Each make target installs the dependencies that ``pyproject.toml`` lists into the Python that
``PYTHON`` names (``python3`` by default) before it runs, so no target needs a step before it.
The package itself is not installed: every target puts its own checkout first on
``PYTHONPATH``, so that it and the flow's hooks run the code of the checkout that ``make`` was
started in, whatever another checkout on the same machine has installed.

The commands are given here as ``ombra ...``. From a checkout's root, with ``PYTHONPATH``
set to it, ``python3 -m ombra ...`` runs the same command on that checkout's code.
``pip install -e .`` provides the ``ombra`` command, which then runs the code of the checkout
that installed it last.

Make targets
------------

.. list-table::
   :header-rows: 1

   * - target
     - runs
   * - ``signoff``
     - ``cells``, ``ties``, ``char``, ``block`` and ``wells``, then ``signoff run
       signoff/ombra.toml``, whose last line is the verdict, and then ``python3 -m
       ombra.char.bias liberty``
   * - ``test``
     - ``install-test``, then ``pytest -q``
   * - ``cells``
     - ``ombra cell NAME`` for every source ``cells/NAME.yaml``
   * - ``ties``
     - ``cells``, then ``ombra ties BIASTAP``
   * - ``char``
     - ``ombra char`` on every cell, then the step check ``python3 -m ombra.char.step``
   * - ``views``
     - copies the views of the last build to the committed folders: CDL and Verilog to
       ``cells/``, LEF to ``lef/``, Liberty to ``lib/``
   * - ``block``
     - the routed block of doc/block.rst
   * - ``wells``
     - ``ombra wells`` on the routed block's ``6_final.gds``
   * - ``block-kit``
     - the same block in the kit's cells (doc/pin_access.rst)
   * - ``pin-access``
     - ``block/pins.tcl`` on both routed blocks, then ``python3 -m ombra.block.pinaccess
       table`` (doc/pin_access.rst)
   * - ``sweep``
     - ``block/sweep.py``, the utilisation sweep of both blocks; a study outside CI
   * - ``bias-study``
     - ``install-study`` and ``cells``, then ``python3 -m ombra.char.bias study``; a study
       outside CI
   * - ``measure``
     - ``ombra measure``
   * - ``proof``
     - ``python3 -m ombra.place.proof``, the placer against the reference enumeration
       committed in ``tests/cases/enumeration.json``
   * - ``fixture``
     - ``python3 -m ombra.place.reference --out tests/cases/enumeration.json``, which writes
       that file again
   * - ``install``, ``install-test``, ``install-study``
     - ``pip install`` of the dependencies, with the ``test`` extras (pytest) or the
       ``study`` extras (matplotlib)

``make block`` takes ``FLOW_HOME`` (``/opt/orfs/flow`` unless given), ``BLOCK_UTILIZATION``
and ``BLOCK_STEP``, the flow target (``finish`` unless given). The builds write every view
under ``build/``: GDS in ``build/gds``, CDL in ``build/cdl``, LEF in ``build/lef``, Verilog
in ``build/verilog`` and Liberty in ``build/lib``. ``make views`` copies them for a commit, and
signoff's rebuilt check fails when a committed view differs from the one just built.

``ombra place``
---------------

::

    ombra place --expr EXPR [--expr EXPR ...] --mode W|WH|A [--reorder] [--style relaxed|tgm]
                [--fingers COUNT|NAME=COUNT,...] [--json]

.. list-table::
   :header-rows: 1

   * - option
     - meaning
   * - ``--expr``
     - the gate as ``!(...)``; a cell of several stages gives one ``--expr`` a stage, each but
       the last as ``x = !(...)`` (doc/placement.rst, section Networks)
   * - ``--mode``
     - the mode whose result is printed in full
   * - ``--reorder``
     - places every netlist class of the function and keeps the least (mode R)
   * - ``--style tgm``
     - aligns every P gate above its N gate on a grid of L_T(1), so that a break in either
       row widens both; it is for the survey's comparison with the placement paper
   * - ``--fingers``
     - a finger count for every literal, or for named inputs
   * - ``--json``
     - prints the same result as JSON, lengths in nm

The command prints the dimensions, both rows from left to right as nets and gates (``-a-`` for
a gate, ``|`` for a break) with their breaks and widths, m, width, height and area of the
chosen mode, the number of complete and partial layouts that the search visited, with
``--reorder`` the number of netlist classes placed, and the optima of all three modes. A
malformed expression is refused as doc/placement.rst gives.

``ombra cell``
--------------

::

    ombra cell NAME [--mode W|WH|A] [--arrangement split|short|compact] [--bias]
               [--root DIR] [--magic PATH]

The command builds one cell from ``cells/NAME.yaml``: a gate is placed in the source's mode,
or WH, and drawn in the placer's orders in the source's arrangement (doc/template.rst); a tap
or fill cell is drawn from its source alone. Magic's device generator runs in
``build/cells/NAME``. It writes ``build/gds/NAME.gds``, ``build/cdl/NAME.cdl``,
``build/lef/NAME.lef`` with ``build/lef/ombra_dh.lef``, and ``build/verilog/NAME.v``.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
   * - ``--mode``
     - places in this mode instead of the source's own
   * - ``--arrangement``
     - draws this arrangement instead of the source's own
   * - ``--bias``
     - also extracts the cell with ``signoff extract`` and prints its slowest rise and fall
       delay and its mean leakage at the three bias points beside the zero-bias figures, at
       both corners, from runs in ``build/bias/NAME``
   * - ``--magic``
     - the Magic executable

It prints the width in sites, the area, the ratio to the area of the kit's cell of the same
function in the kit's LEF, the placement with its P and N rows, the arrangement, whether the
gate fits the compact channel, and the free Metal1 tracks counted on the drawn layout. A
compact cell that does not fit is refused before anything is drawn and leaves no file
behind. A source that cannot be read exits with status 2, any other refusal with 1.

``ombra measure``
-----------------

::

    ombra measure [--write] [--root DIR] [--magic PATH]

The command measures L_T(1), L_T(2), L_T(3) and L_DS as doc/template.rst, section Row
dimensions, gives, and prints them beside the rule arithmetic. ``--write`` writes them, with the template's
track pitch and Metal1 reach, to ``ombra/place/measured.yaml``, from which the placer reads
them.

``ombra ties``
--------------

::

    ombra ties NAME [--root DIR]

The command judges the built tap ``build/gds/NAME.gds`` against its source ``cells/NAME.yaml``
by the rules of doc/template.rst, section Tie check. It prints each tie that it found, with
its kind, its position and the name that its net carries. It exits with 1 on any failure and
with 2 when the source is missing or is not a tap.

``ombra wells``
---------------

::

    ombra wells GDS [--top NAME] [--magic PATH]

The command checks the isolated p-well of a tile or block by the rules of doc/block.rst,
section Well check. ``--top`` names the top cell where the GDS holds more than one. It prints
every problem and a last line that says whether the isolated p-well holds, with the number of
problems and of NMOS bodies traced, and exits with 1 on any problem.

``ombra char``
--------------

::

    ombra char [CELL ...] [--jobs N] [--corner NAME] [--root DIR]

The command extracts the named logic cells, or all of them, with ``signoff extract`` and
characterises them as doc/characterisation.rst gives, at every corner of the limits file or
at those named by ``--corner``, which may be given more than once. ``--jobs`` sets the number
of ngspice workers, every core by default. Each batch of transients runs in one ngspice
process, with one thread, in a folder of its own under ``build/char/runs``. The results of
each cell go to ``build/char/CORNER/NAME.json``; from the results of every cell the command
writes ``build/lib/ombra_tile_CORNER.lib`` for each corner and ``build/verilog/NAME.v`` for
each logic cell, and fails if a cell has none.

It prints the files written, then the points and transients run, the wall time, the workers,
the core-seconds of ngspice and their share a point, and the points that ran more than once,
for the library and for each cell, leakage runs included.

``python3 -m ombra.char.step``
------------------------------

::

    python3 -m ombra.char.step [--study] [--shares LIST] [--corner NAME] [--jobs N] [--root DIR]

Without options the command is the step check at the end of ``make char``: INV_X1's
light-load points again at half the step, against the built tables, as
doc/characterisation.rst gives it (section Check in CI). ``--study`` runs the step study of
the same page: INV_X1 and OAI211_X1 at every input transition of the two lightest loads and
at the grid corners at half the step, two points against a 0.25 ps step, and three grid
corners against a tenth of the step and ten times the window. ``--shares 20,30,40`` runs each
share of an edge afresh at the study points against twice as many steps. For each corner and
comparison it prints the figures compared, those past their limit and the largest share of a
limit, the largest change of delay, transition and energy, and every figure past its limit;
then the points, transients, core-seconds and points run more than once. It exits with 1
when any figure is past its limit.

``python3 -m ombra.char.datasheet``
-----------------------------------

::

    python3 -m ombra.char.datasheet [--out FILE] [--jobs N] [--root DIR]

The command writes ``doc/datasheet.rst``, or ``--out``, from the Liberty files, the cells' LEF
and the kit's Liberty and LEF, and runs the kit's schematic netlists on ``ombra char``'s bench
and every logic cell at the bias points for the page's comparisons.

``python3 -m ombra.char.bias``
------------------------------

::

    python3 -m ombra.char.bias [--root DIR] deck
    python3 -m ombra.char.bias [--root DIR] post
    python3 -m ombra.char.bias [--root DIR] liberty [--log FILE] [--lib FILE]
    python3 -m ombra.char.bias [--root DIR] study [--jobs N]

.. list-table::
   :header-rows: 1

   * - subcommand
     - does
   * - ``deck``
     - writes ``benches/bias.sp``, the bias bench of doc/bias.rst, from the cell sources and
       ``signoff/ombra.toml``
   * - ``post``
     - the bench's post script: reads ``run.log`` in ``$SIGNOFF_DIR``, which signoff sets, and
       prints each cell and edge's slowest-arc delay at each point, their speed-up and
       slow-down, and the figures that the locked spec rows judge
   * - ``liberty``
     - compares INV_X1's zero-bias delays, as signoff's run of the bench printed them
       (``build/signoff/ombra/spec/bias/typ_1p20V_25C/post.log``), with the typical Liberty
       (``lib/ombra_tile_typ_1p20V_25C.lib``), and fails outside the bound of doc/bias.rst
   * - ``study``
     - every logic cell at both corners: each arc's delay and each input state's leakage with
       the VDD, VNW and VPW port currents and the high inputs' gate power at the three points,
       and a sweep of VPW over the range of doc/bias.rst, from which it finds each cell's bias
       of least leakage and the guidance for each corner; it writes ``doc/bias.rst`` and the
       plot ``build/bias/sweep.png``, which is not committed, and needs matplotlib (``make
       install-study``). It refuses to run on a tree with changes to ``ombra/``, ``cells/`` or
       ``signoff/``, since the page names the commit that it ran on

``python3 -m ombra.char.wiring``
--------------------------------

::

    python3 -m ombra.char.wiring [CELL ...] [--jobs N] [--kit-view schematic|layout]
                                 [--json FILE] [--root DIR]

The output-wiring study of doc/template.rst, outside CI. It runs each extracted logic cell
beside the kit's cell of the same function in one deck at typ_1p20V_25C, the kit's cell as its
schematic netlist or, with ``--kit-view layout``, as ``signoff extract`` extracts its layout,
in folders under ``build/wiring``, on one ngspice worker unless ``--jobs`` gives more. For
each cell it prints the extracted capacitance of Y to fixed nodes and to each input, the
energy a cycle of each pin and side state beside the kit's with the ratio and the target,
the input capacitance of each pin likewise, and the slowest arcs. ``--json`` writes the same
figures to a file.

Placer proof and reference
--------------------------

::

    python3 -m ombra.place.proof [--named] [--fixture FILE]
    python3 -m ombra.place.reference --out FILE [--cases FILE] [--measured FILE]

doc/placement.rst, section Proof, gives both. ``--named`` compares only the cases of
``tests/cases/placement.yaml``, mode by mode. The reference reads
``tests/cases/placement.yaml`` and ``ombra/place/measured.yaml`` unless told otherwise.

Block steps
-----------

::

    python3 -m ombra.block.flow netlist FILE.v | masters FILE.def | ring FILE.gds
    python3 -m ombra.block.flow floorplan FILE.v PERCENT [--taps] LEF ...
    python3 -m ombra.block.pinaccess subset KIT_LIB OUT
    python3 -m ombra.block.pinaccess table --block NAME PINS REPORT LOG [--block ...] [--root DIR]
    python3 block/sweep.py [--start 10] [--stop 100] [--step 10] [--until either|both] [--out DIR]

``make block``, ``make block-kit``, ``make pin-access`` and ``make sweep`` run these steps;
doc/block.rst and doc/pin_access.rst give what each checks and prints. ``pinaccess subset``
cuts the kit's Liberty down to the cells of the kit block. ``block/sweep.py`` writes each step
under ``build/sweep`` unless ``--out`` names another folder, and stops at the first step at
which either library fails, or with ``--until both`` at the first at which both have failed.
