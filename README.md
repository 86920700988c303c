# ombra-tile

ombra-tile lays out static CMOS complex gates for IHP SG13G2 as double-height, body-biased leaf cells. A gate is given as a Boolean expression in a cell source under `cells/`. Its pull-down network is built from the expression and its pull-up network is the dual. The cell generator instances the kit's `sg13_lv_nmos` and `sg13_lv_pmos` through Magic's device generators, places them with klayout.db in the 7.56 um `ombra_dh` template, and writes the layout, the CDL schematic, the LEF abstract and a Verilog model. `ombra char` characterises the extracted cells in ngspice into Liberty at the kit's corners typ_1p20V_25C and slow_1p08V_125C. The NMOS bodies sit in an isolated p-well over nBuLay on the VPW port and the PMOS bodies in the NWell on the VNW port, so that a block designer can set the well bias; BIASTAP ties both wells to Metal3 bars.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3, netgen, KLayout, ngspice, OpenSTA (`sta`), Yosys, Icarus Verilog and the sign-off command `signoff` on the PATH. Python 3.11 or newer is needed for the package itself; pip installs its klayout, PyYAML and liberty-parser modules, and matplotlib for the bias study. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, the project's one list of unmet figures and of the cells, studies and faults not built yet.

## Set-up

    make signoff        # installs the dependencies, builds and characterises every cell, signs the library off
    make test           # installs the dependencies with the test extras and runs the tests

`doc/commands.rst` gives every command's options and outputs.

## Commands

| command | what it does |
|---|---|
| `make signoff` | builds every cell, traces the tap's ties, characterises the library, routes the block, checks its wells, runs `signoff run signoff/ombra.toml` and holds the bias bench to the Liberty |
| `make test` | runs the tests |
| `make cells` | builds every cell that has a source under `cells/` (`ombra cell NAME`) |
| `make char` | characterises the library into Liberty and timed Verilog (`ombra char`) and runs the step check |
| `make views` | copies the views of the last build to `cells/`, `lef/` and `lib/` for a commit |
| `make block`, `make wells` | routes the test block in the library's cells and checks its isolated p-well (`ombra wells`) |
| `make block-kit`, `make pin-access` | routes the same block in the kit's cells and counts the pin access of both |
| `make proof`, `make fixture` | compares the placer with the committed reference enumeration, and writes that enumeration again |
| `ombra place` | orders the transistors of a gate and prints the placement |
| `ombra measure` | measures the row dimensions on generated devices for the placer |
| `ombra ties BIASTAP` | checks every tie of the built tap against its source, and that its P+ ties stand in the isolated p-well |
| `make sweep` | study: routes both blocks at rising utilisation until one fails |
| `make bias-study` | study: every logic cell at the bias points and over a VPW sweep, with the bias of least leakage and the bias generator's load at each corner, into `doc/bias.rst` |
| `python3 -m ombra.char.wiring` | study: each logic cell's energy, input capacitance and delay beside the kit's cell |
| `python3 -m ombra.char.step --study` | study: the characterisation tables against finer steps |
| `python3 -m ombra.char.datasheet` | writes `doc/datasheet.rst` |

## Cells

| cell | function | kit cell of the same function |
|---|---|---|
| INV_X1 | Y = !A | sg13g2_inv_1 |
| NAND2_X1 | Y = !(A & B) | sg13g2_nand2_1 |
| AOI21_X1 | Y = !(A1 & A2 \| B) | sg13g2_a21oi_1 |
| OAI211_X1 | Y = !((A1 \| A2) & B & C) | none |
| BIASTAP | ties NWell to VNW and the p-well to VPW | none |
| FILL_X1, FILL_X2, FILL_X4 | rails, NWell and nBuLay across a gap of 1, 2 or 4 sites | none |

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
| doc/ | the manual: commands; the template with its arrangements, output-wiring study, tap, row dimensions and area table; placement with the placer's model, proof and the cells' orders; the characteriser's benches and conventions; the datasheet, with delays beside the kit's; the bias points, bench and study; the block; the pin-access study; the design review findings with the tests that cover them; the measured CI stage times |
| tests/ | pytest, with cases/ for inputs and fixtures the project writes and faults/ for test-bug patches |

GDS, extraction output and waveforms are written under `build/` and never committed.
