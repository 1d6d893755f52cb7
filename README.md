# gorse

gorse is a library of radiation-hardened row cells for IHP SG13G2, made only of `sg13_hv_nmos` and `sg13_hv_pmos` and supplied at 3.3 V. It is meant for the slow-control registers of a detector front-end: triple-modular-redundant flip-flops with voters, transient filters, C-elements and the cells around them. Every cell sits on one row template of 7.56 µm, keeps its transistors inside tie rings of their own well type, and draws the kit's RadHard marker over its outline. The template is explained in doc/template.rst, the TMR flip-flop in doc/tmr.rst, the characterisation in doc/characterisation.rst, the hardening rules and their deck in doc/hardening.rst, the routed register bank in doc/block.rst, and the reviews of the design in doc/design_review.rst.

## Set-up

    make          # builds the library (GDS, LEF, Liberty at tt and ss, Verilog delays) and the routed block, all in build/
    make test     # runs every test and the sign-off

Both commands first set up `build/venv`, a virtual environment that sees the system's `klayout` and gets `pytest` and `liberty-parser` from PyPI. The routed block reads the committed Liberty, so that `make test` can run its flow beside characterisation.

`make update` copies the built LEF, Liberty and Verilog models over the committed ones in `lef/`, `lib/` and `cells/`, which are committed as generated files.

## Tools

The project needs these tools on PATH and the IHP SG13G2 kit under `$PDK_ROOT`:

| tool | used for |
|---|---|
| Python 3.11 with `klayout`, `liberty-parser` and `pytest` | cell generators, PCells, the hardening deck (`rules/hardening.py`), Liberty read-back, unit tests |
| Magic | LEF abstracts (`lef/write.tcl`) |
| ngspice | characterisation (`gorse/characterise`) and the cross-check decks |
| OpenROAD-flow-scripts in `$FLOW_HOME`, OpenROAD, OpenSTA | the routed register bank (`block/`) |
| Icarus Verilog | the bank's gate-level run in the cells' Verilog models |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality and the specification rows |

`signoff run signoff/gorse.toml` judges the library. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason, and CI prints that list at every run.

`.ci/run` installs what it uses (the Debian packages `make`, `time` and `iverilog` where missing, and the Python packages into `build/venv`), then runs `make test`. It prints `signoff/pending` and the core-seconds of each stage next to its line of our budget (`gorse/stages.py`, 5,400 core-seconds in all, so that CI ends within an hour on 2 cores with a fifth to spare), with the time projected on 2 cores.
