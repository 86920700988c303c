# ombra-tile

ombra-tile lays out static CMOS complex gates for IHP SG13G2 as double-height, body-biased leaf cells. A gate is given as a Boolean expression in a cell source under `cells/`. Its pull-down network is built from the expression and its pull-up network is the dual. The cell generator instances the kit's `sg13_lv_nmos` and `sg13_lv_pmos` through Magic's device generators, places them with klayout.db in the 7.56 um `ombra_dh` template, and writes the layout, the CDL schematic, the LEF abstract and a Verilog model. `ombra char` characterises the extracted cells in ngspice into Liberty at the kit's corners typ_1p20V_25C and slow_1p08V_125C. The NMOS bodies sit in an isolated p-well over nBuLay on the VPW port and the PMOS bodies in the NWell on the VNW port, so that a block designer can set the well bias; BIASTAP ties both wells to Metal3 bars.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3, netgen, KLayout, ngspice, OpenSTA (`sta`), Yosys, Icarus Verilog and the sign-off command `signoff` on the PATH. Python 3.11 or newer is needed for the package itself; pip installs its klayout, PyYAML and liberty-parser modules. The Liberty files are written with liberty-parser's `liberty.types` groups, and read back with its parser.

    make signoff        # installs the dependencies, builds and characterises every cell, signs the library off
    make test           # installs the dependencies with the test extras and runs the tests

Each target installs the dependencies that `pyproject.toml` lists into the Python that `PYTHON` names (`python3` by default) before it runs, so neither needs a step before it. The package itself is not installed: every target puts its own checkout first on `PYTHONPATH`, so that it and the flow's hooks run the code of the checkout that `make` was started in, whatever another checkout on the same machine has installed. The commands below are given as `ombra ...`; from the checkout's root, `python3 -m ombra ...` runs the same command on that checkout's code. `pip install -e .` provides the `ombra` command, which then runs the code of the checkout that installed it last.

`make signoff` ends with the verdict of `signoff run signoff/ombra.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, the project's one list of unmet figures and of the cells, studies and faults not built yet.

The placer is run on its own with `ombra place --expr '!(a1&a2 | b)' --mode WH`, which prints the P and N rows in the order it chose, their diffusion breaks, the number m of Metal1 tracks, the width, height and area, and the optima of the modes W, WH and A; `--reorder` places every netlist of the function, and `--json` prints the same as JSON. `make proof` compares the placer with the reference enumeration committed in `tests/cases/enumeration.json`, and `make fixture` writes that file again.

One cell is built with `ombra cell NAME [--mode W|WH|A] [--arrangement split|short|compact]`, which places the gate in WH unless told otherwise, draws it in the placer's orders and in the arrangement that its source names (compact: the network once in the lower half at the kit's _1 widths; split: two legs of half width, one in each half), and prints its width in sites, its area, its ratio to the kit's cell of the same function, its arrangement, whether it fits the compact channel, and the free Metal1 tracks counted on the drawn layout. A compact cell whose routing tracks and gate contact rows do not fit the channel is refused before anything is drawn. `python3 -m ombra.char.wiring [CELL ...] [--root DIR] [--jobs N] [--kit-view schematic|layout]`, a study outside CI, runs each extracted logic cell beside the kit's cell of the same function in one deck, its schematic netlist or its layout as `signoff extract` extracts it, and prints its energy a cycle, input capacitance and slowest arcs against the targets that `doc/template.rst` gives. `ombra measure` prints the row dimensions L_T(1), L_T(2), L_T(3) and L_DS measured on layouts drawn by the generator, and `ombra measure --write` writes them to `ombra/place/measured.yaml`, from which the placer reads them. `ombra ties BIASTAP` judges the built tap against its source: `ombra/cell/tap.py` lists every tie it draws, with its kind, Activ, contacts, Via1, Via2 and the Metal3 bar it must reach, and the rails. The command extracts the nets of the built tap with KLayout's LayoutToNetlist, from Activ through every contact, via and metal up to TopMetal2, names each net by the labels on its metal's drawing, pin and text layers, and joins no nets by label. It fails unless every listed tie is found with its Activ in its implant and well and with all its contacts and cuts on its own net, and that net holds the Metal3 pin shape of its own bar, named by the bar's text, and carries no other name; a text on a lower metal never stands in for a cut. It also fails on Activ that the source does not draw, on a rail that lacks its label or reaches a tie, on any text on a well (the tap's wells take their names through the ties alone, so that an untied well stays unnamed), and on any layer, shape or label it cannot place. `make signoff` and CI run it, because signoff does not judge a tap's ties in its own cell. signoff's tap bench, `benches/tap.sp`, steps VPW from 0 to −0.3 V and then VNW from VDD to VDD + 0.3 V on the extracted BIASTAP and prints the charge drawn through each port.

signoff extracts the tap as capacitors alone, with no well junction, so the charge is mostly that of the bars' own metal and is the same at both corners. The rows tap_vpw_charge and tap_vnw_charge in `signoff/ombra.toml` set the least charge between the figures below, which `signoff sim signoff/ombra.toml tap` printed on the tap as built at f647a93 and on copies of its GDS with the named cuts removed by klayout.db. The VPW row separates a tied p-well from one untied at its contacts, Via1 or Via2, and the VNW row a tied NWell from one untied at Via1 or Via2. An NWell untied at its contacts reads within the spread of tied NWells, and one open tie of two reads as much as a tied well or more; `ombra ties` catches both.

| tap | VPW charge, fC | VNW charge, fC |
|---|---|---|
| as drawn | 0.2415 | 0.1348 |
| every P+ tie open at its contacts, Via1, Via2 | 0.2189, 0.1076, 0.0696 | 0.1330, 0.1317, 0.1307 |
| every N+ tie open at its contacts, Via1, Via2 | 0.2405, 0.2370, 0.2347 | 0.1337, 0.0817, 0.0479 |
| one P+ tie of two open at any of these levels | 0.2428 to 0.2449 | 0.1346 to 0.1348 |
| one N+ tie of two open at any of these levels | 0.2414 to 0.2415 | 0.1366 to 0.1399 |

`ombra wells GDS [--top NAME]` checks the isolated p-well of a tile or block: every N+ Activ of a transistor lies in nBuLay and outside NWell, every isolated p-well Activ lies inside a closed NWell-over-nBuLay ring that meets nmosi.b, c and d, and in Magic's flat extraction, in which only the top cell's labels on metal name nets, one label to a name, every NMOS body lies on the node of the top-level VPW pin, so that each has a drawn path through its tie, vias and straps to that pin. CI runs it on the block.

`benches/bias.sp`, written by `python3 -m ombra.char.bias deck` from the cell sources and `signoff/ombra.toml`, is the bias bench that signoff runs at both corners: every arc, output edge and side state of INV_X1, NAND2_X1, AOI21_X1 and OAI211_X1 at an input transition of 0.0966 ns into 23.4 fF, and a lone sg13_lv_nmos and sg13_lv_pmos, at the zero, forward and reverse bias points that `doc/bias.rst` gives. Its post script, `python3 -m ombra.char.bias post`, takes each cell and edge's slowest arc at zero bias and prints the least speed-up and slow-down over them and the devices' current shifts, which the locked spec rows judge. `make signoff` ends with `python3 -m ombra.char.bias liberty`, which fails unless INV_X1's zero-bias rise and fall delays, as signoff's run of the bench printed them at the typical corner, agree with the typical Liberty at the same point within the bound that `doc/bias.rst` gives. `ombra cell NAME --bias` also extracts the cell with `signoff extract` and prints its slowest rise and fall delay and its mean leakage at the three points beside the zero-bias figures, at both corners. `make bias-study`, outside CI, runs `python3 -m ombra.char.bias study`: every logic cell, both corners, each arc's delay and each input state's leakage with the VNW and VPW port currents at the three points, and a sweep of VPW over the range that `doc/bias.rst` states, into `doc/bias.rst` and a plot, `build/bias/sweep.png`, that is not committed. It needs matplotlib, which `make install-study` installs.

`make signoff` builds every cell that has a source under `cells/` (`make cells`), traces the tap's ties, characterises the library (`make char`), routes the block (`make block`), checks its wells (`make wells`) and runs signoff. The builds write their views under `build/`: CDL in `build/cdl`, LEF in `build/lef`, Verilog in `build/verilog` and Liberty in `build/lib`. `make views` copies them to `cells/`, `lef/` and `lib/` for a commit, and signoff's rebuilt check fails when a committed view differs from the one just built.

`ombra char [CELL ...] [--jobs N] [--corner NAME]` runs `signoff extract` on the cells, so that it characterises the very netlists that signoff simulates, and runs one ngspice process, with one thread, for each batch of transients, in a folder of its own under `build/char/runs`, on as many workers as there are cores. The tables are NLDM on the kit's 7 × 7 grid (input transition 0.0186 to 2.5074 ns, load 1 to 300 fF), with delay at 50% and transition from 20% to 80%. Every side-input state of an arc is first run at the four corners of the grid, and full tables are run for the slowest one (for each point, the slowest of the states that were slowest at any corner). Pin capacitance (the largest over the side states), leakage in every input state (from every source, the gate leakage of high inputs included) and the internal energy of each edge are written too; `doc/characterisation.rst` gives their definitions, the energy convention and the time-step study. Each point runs at a largest step of a fiftieth of its output edge, with breakpoints at every fortieth of its input ramp; the edge is estimated from the point's measured neighbours, the run is judged by the edge it measured, and a point whose step or window was wrong runs again, three runs at most. Energy is booked over a stated interval less the DC supply current of each input state. `ombra char` prints the core-seconds a point and the points that ran more than once. `make char` ends with `python3 -m ombra.char.step`, which runs INV_X1 again at half the time step at every input transition of the two lightest loads and fails when a figure of the built tables moves past its limit; `python3 -m ombra.char.step --study`, outside CI, does the same for INV_X1 and OAI211_X1 at those points and the grid corners, compares two points with a 0.25 ps step, and three grid corners with a tenth of the step and ten times the window. The Verilog views take their specify delays from the typical Liberty at an input transition of 0.0966 ns and a load of 23.4 fF; `python3 -m ombra.char.datasheet` writes `doc/datasheet.rst` from the Liberty files and the kit's, at the grid load nearest a fan-out of four and at 1 fF, and runs the same benches on the kit's schematic netlists, so that the page can say how the kit's Liberty compares with its own schematic.

`make block` places and routes a small block, `block/src/ombra_block.v` (an 8-bit comparator and a bitwise function), with every row cell and no kit cell. Yosys maps it to the library's typical Liberty with `block/synth.ys`; OpenROAD-flow-scripts then runs on a copy of the kit's ihp-sg13g2 platform made in `build/block`, with the configuration in `block/`: a core sized by `python3 -m ombra.block.flow floorplan` so that the cells and the tap columns together fill BLOCK_UTILIZATION (35%) of it, since ORFS would size CORE_UTILIZATION from the netlist before the taps go in, ombra_dh rows over the kit's row grid, the project's tracks (0.48 um in x from 0.24, 0.42 um in y), BIASTAP columns placed by `block/tapcell.tcl` to the rule of `ombra/block/taps.py`, a power grid of 0.28 um Metal1 rails and Metal3 bias straps that rise to a Metal4 and Metal5 ring outside the rows (`block/pdn.tcl`), FILL_X1, FILL_X2 and FILL_X4 in every gap, Metal1 open to the router and a fixed OR_SEED. The library has no buffer, so port buffering, design repair and the clock tree are left out (`block/no_buffers.tcl`). The step fails on any master outside the library, and draws the NWell-over-nBuLay ring around the rows in the top cell of the final GDS. `make wells` runs `ombra wells` on it, and signoff's routed check runs DRC and LVS on it. `make block-kit` routes the same design in the kit's cells of the same functions, in a core sized the same way from its cells alone (the kit's cells carry their own well ties, and the platform places no tap). `make pin-access` writes every signal pin shape and every wire and via shape of both blocks with `block/pins.tcl`, and prints, for both, the share of cell pins that a wire or via of their own net overlaps on the pin's layer and that no violation of the detailed router's report lies on, with the first-pass violations, vias and wire length on each layer from the router's log, beside the free Metal1 tracks of each ombra cell (`doc/pin_access.rst`). It fails on a missing report or log, on a report that is not in the detailed router's format, and when the report and the log count different violations. `make sweep`, a study outside CI, routes both blocks at 10%, 20% and so on, each in its own WORK_HOME under `build/sweep`, until the first step at which either fails to place or route.

## Cells

| cell | function | kit cell of the same function |
|---|---|---|
| INV_X1 | Y = !A | sg13g2_inv_1 |
| NAND2_X1 | Y = !(A & B) | sg13g2_nand2_1 |
| AOI21_X1 | Y = !(A1 & A2 \| B) | sg13g2_a21oi_1 |
| OAI211_X1 | Y = !((A1 \| A2) & B & C) | none |
| BIASTAP | ties NWell to VNW and the p-well to VPW | none |
| FILL_X1, FILL_X2, FILL_X4 | rails, NWell and nBuLay across a gap of 1, 2 or 4 sites | none |

The template, its arrangements (INV_X1 and NAND2_X1 compact, AOI21_X1 and OAI211_X1 split) with the output-wiring study, its measured dimensions and the area table are in `doc/template.rst`; the placer's model, its proof and the orders of the cells are in `doc/placement.rst`; the characteriser's benches and conventions are in `doc/characterisation.rst`; the datasheet, with delays beside the kit's, is `doc/datasheet.rst`; the pin-access study is `doc/pin_access.rst`; the bias points, the bench and the bias study are in `doc/bias.rst`; the design review findings and the tests that cover them are in `doc/design_review.rst`; the measured CI stage times are in `doc/budget.rst`.

## Repository

| path | holds |
|---|---|
| ombra/ | the Python package, one folder a flow step: place/ (networks, placer, sizes, reference enumeration, proof), cell/ (template, devices, rows, generator, sources, views, measurement, tap, fill, ties), char/ (grid and corners, characteriser, Liberty, timed Verilog, datasheet, bias bench and study, wiring bench), block/ (flow steps, taps, wells, pin access), and the command line on top |
| cells/ | one YAML source per cell, with its generated CDL and Verilog |
| lef/ | the generated LEF abstracts and the `ombra_dh` site |
| lib/ | the generated Liberty files, one for each corner |
| benches/ | ngspice decks for signoff's benches: the tap's well-charge bench and the bias bench |
| block/ | the routed block: RTL, synthesis script, OpenROAD-flow-scripts configuration, tracks, taps and power grid |
| signoff/ | ombra.toml, the locked ombra.limits.toml, and pending |
| doc/ | template, placement, characterisation, datasheet, bias, pin access, design review, budget |
| tests/ | pytest, with cases/ for inputs and fixtures the project writes and faults/ for test-bug patches |

GDS, extraction output and waveforms are written under `build/` and never committed.
