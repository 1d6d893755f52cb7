# gorse

gorse is a library of radiation-hardened row cells for IHP SG13G2, made only of `sg13_hv_nmos` and `sg13_hv_pmos` and supplied at 3.3 V. It is meant for the slow-control registers of a detector front-end: triple-modular-redundant flip-flops with voters, transient filters, C-elements and the cells around them. Every cell sits on one row template of 7.56 µm, keeps its transistors inside tie rings of their own well type, and draws the kit's RadHard marker over its outline. The template is explained in doc/template.rst, the TMR flip-flop in doc/tmr.rst, the characterisation in doc/characterisation.rst, the hardening rules and their deck in doc/hardening.rst, the routed register bank in doc/block.rst, and the reviews of the design in doc/design_review.rst.

## Set-up

Two variables must be set before `make` runs:

| variable | must name |
|---|---|
| `PDK_ROOT` | the folder that holds the IHP SG13G2 kit as `ihp-sg13g2/` (with its `libs.tech` and `libs.ref`) |
| `FLOW_HOME` | the `flow` folder of OpenROAD-flow-scripts, which holds its `Makefile` and `platforms/` |

Make stops with one line if `PDK_ROOT` does not hold the kit, and the bank's first step stops if `FLOW_HOME` holds no `Makefile`.

    make          # builds the library (GDS, LEF, Liberty at tt and ss, Verilog delays) and the routed bank, all in build/
    make block    # routes the bank again, then checks its pins on the tracks, simulates it and draws it
    make test     # runs every test and the sign-off

`make` stops once the bank is routed. `make block` also runs the track check, the bank's gate-level simulation and its picture, and `make test` runs all of that with the unit tests and `signoff run`. Every command first sets up `build/venv`, a virtual environment that sees the system's `klayout` module and gets `pytest` and `liberty-parser` from PyPI. The routed bank reads the committed Liberty, so that `make test` can run its flow beside characterisation.

`JOBS` sets how many ngspice runs characterisation keeps going at once, and how many workers `signoff run -j` uses. It defaults to the number of cores that `nproc` reports, for example `make test JOBS=2`. Each ngspice run uses one thread.

`make update` copies the built LEF, Liberty and Verilog models over the committed ones in `lef/`, `lib/` and `cells/`, which are committed as generated files, and writes the cell lists of the sign-off configuration, `signoff/gorse.cells.toml`, from the cell descriptions.

## Adding a cell

Each cell is described and drawn by one module, `gorse/cells/CELL.py`. Its `CELL` description gives the sites, pins, logic function, stored state, node sets, tied pins and Metal2 pins, and its `draw()` draws the layout on the row template. The folder `cells/CELL/` holds the schematic, the Verilog model and a short `README.md`. The library's cell list, in library order, is `NAMES` in `gorse/cells/__init__.py`, and every other list is derived from it: the make variables (`python -m gorse.lists make`), the block platform, the hardening deck and the sign-off lists (`python -m gorse.lists signoff`). A new cell therefore takes its module, its folder, its name in `NAMES` and a `make update`, and `tests/test_lists.py` fails while the committed sign-off lists lag behind the package.

## Outputs

| output | built at | committed at |
|---|---|---|
| GDS of each cell | `build/gds/CELL.gds` | not committed |
| netlist extracted from each cell's layout | `build/extracted/CELL.spice` | not committed |
| LEF of the library, with the site | `build/lef/gorse.lef` | `lef/gorse.lef` |
| Liberty at tt and ss | `build/lib/gorse_tt.lib`, `build/lib/gorse_ss.lib` | `lib/gorse_tt.lib`, `lib/gorse_ss.lib` |
| characterisation results of each cell | `build/characterise/CORNER/CELL.json` | not committed |
| Verilog model of each cell, with delays from the tt Liberty | `build/verilog/CELL.v` | `cells/CELL/CELL.v` |
| schematic of each cell | | `cells/CELL/CELL.spice` |
| routed bank (`.odb`, `.def`, `.gds`, `.v`, `.spef`) | `build/block/results/gorse/regbank16/base/6_final.*` | not committed |
| picture of the routed bank | `build/block/regbank16.png` | not committed |
| log of the bank's gate-level run | `build/block/sim/regbank16.log` | not committed |
| sign-off report | `build/signoff/gorse/report.json` | not committed |
| cell lists, legal lines and hardening bench of the sign-off configuration | | `signoff/gorse.cells.toml`, written by `make update` |

## Tools

The flow calls these tools from PATH. The versions are those found on the machine that runs our CI.

| tool | version | used for |
|---|---|---|
| Python with `klayout`, `liberty-parser` and `pytest` | 3.11.7, klayout 0.30.12, liberty-parser 0.0.29, pytest 9.2.0 | cell generators, PCells, the hardening deck (`python -m gorse.hardening`), Liberty read-back, unit tests |
| GNU Make | 4.4.1 | the build |
| GNU time (`/usr/bin/time`) | 1.9 | the core-seconds of each CI stage |
| Magic | 8.3.629 | LEF abstracts (`lef/write.tcl`) |
| ngspice | 45 | characterisation (`gorse/characterise`) and the cross-check decks |
| OpenROAD-flow-scripts, in `$FLOW_HOME` | | the routed register bank (`block/`) |
| Yosys | 0.69 | synthesis of the bank, called by OpenROAD-flow-scripts |
| OpenROAD | 26Q2 | floorplan, placement, clock tree and routing of the bank |
| KLayout | 0.30.8 | the bank's final GDS, merged by OpenROAD-flow-scripts |
| OpenSTA (`sta`) | 3.1.0 | the bank's slack at tt and ss, and the Liberty read-back test |
| Icarus Verilog (`iverilog`, `vvp`) | 13.0 | gate-level runs of the bank and of the flip-flop models |
| `signoff` | 1.6c | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality and the specification rows |

`signoff run signoff/gorse.toml` judges the library. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason, and CI prints that list at every run.

`.ci/run` installs what it uses (the Debian packages `make`, `time` and `iverilog` where missing, and the Python packages into `build/venv`), then runs `make test`. It prints `signoff/pending` and the core-seconds of each stage next to its line of our budget (`gorse/stages.py`, 5,400 core-seconds in all, so that CI ends within an hour on 2 cores with a fifth to spare), with the time projected on 2 cores.
