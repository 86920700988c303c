Block
=====

The test block is ``block/src/ombra_block.v``, an 8-bit comparator and a bitwise function,
placed and routed with every row cell and no kit cell. signoff's routed check runs DRC and
LVS on its final GDS, and ``ombra wells`` traces its isolated p-well. The same design in the
kit's cells and the pin-access count of both are in doc/pin_access.rst.

Flow
----

``make block`` runs OpenROAD-flow-scripts on a copy of the kit's ihp-sg13g2 platform made in
``build/block``, with the configuration in ``block/``:

.. list-table::
   :header-rows: 1

   * - step
     - what it does
   * - synthesis
     - Yosys maps the RTL to the library's typical Liberty with ``block/synth.ys``, leaving
       out ABC's buffering steps
   * - netlist check
     - ``python3 -m ombra.block.flow netlist`` fails on a master outside the library, a row
       cell with no instance and a net tied to a constant
   * - floorplan
     - ``python3 -m ombra.block.flow floorplan`` sizes the core so that the cells and the tap
       columns together fill BLOCK_UTILIZATION of it (doc/pin_access.rst, section Floorplan)
   * - rows and tracks
     - ombra_dh rows over the kit's row grid; the project's tracks (``block/make_tracks.tcl``),
       0.48 um in x from 0.24 um and 0.42 um in y on Metal1 to Metal5
   * - taps
     - BIASTAP columns placed by ``block/tapcell.tcl`` to the rule of ``ombra/block/taps.py``
       (doc/template.rst, section Bias tap)
   * - power grid
     - ``block/pdn.tcl``: 0.28 um Metal1 rails and 0.20 um Metal3 bias straps over the tap's
       bars, which rise to a Metal4 and Metal5 ring outside the rows
   * - fill
     - FILL_X1, FILL_X2 and FILL_X4 in every gap
   * - routing
     - Metal1 to Metal5, Metal1 open to the router, a fixed OR_SEED
   * - buffering
     - none: the library has no buffer, so port buffering, tie fan-out repair, design repair
       and the clock tree are left out (``block/common.mk``, ``block/no_buffers.tcl``)
   * - master check
     - ``python3 -m ombra.block.flow masters`` fails on any master of the final DEF outside
       the library
   * - well ring
     - ``python3 -m ombra.block.flow ring`` draws the NWell-over-nBuLay ring around the rows
       in the top cell of the final GDS

The rails and straps reach the ring only beyond the row ends, because a via stack over a cell
would meet its pins.

Well check
----------

``ombra wells`` checks the isolated p-well of a tile or block GDS, and ``make wells`` runs it
on the block in CI. It fails unless every N+ Activ of a transistor lies in nBuLay and outside
NWell, and every isolated p-well Activ lies inside a closed NWell-over-nBuLay ring that meets
nmosi.b, c and d. It then extracts the layout flat with Magic, in which only the top cell's
labels on metal name nets, one label to a name, and fails unless every NMOS body lies on the
node of the top-level VPW pin, so that each has a drawn path through its tie, vias and straps
to that pin. tests/test_wells.py holds its cases, and the [[fault]] entries
cell_without_nbulay and split_vpw_straps must fail it on the block.
