# muster-card

muster-card extracts one continuous BSIM3v3 card (ngspice level 8, version 3.3) per device family from a process kit's own transistor models, following the unified I-V model and staged extraction of "A Physical and Scalable I-V Model in BSIM3v3 for Analog/Digital Circuit Simulation". It then swaps the cards into the kit's standard cells, characterises them, from the kit's schematic cell netlists, into a small NLDM Liberty per kit, and has `signoff` compare that Liberty with transistor runs on the kit's models.

The first release covers sky130 (nfet_01v8, pfet_01v8 and pfet_01v8_hvt, with the cells on nfet_01v8 and pfet_01v8_hvt in sky130_fd_sc_hd__inv_4, nand3_2, o21ai_1 and mux2i_1, and nand2_1 and buf_1 for mapping) and IHP SG13G2 (lv_nmos and lv_pmos, measured and fitted; its cells are not built yet). What is not built or not met yet is listed in `signoff/pending`.

## Commands

Both commands set up everything first: a virtual environment in `.venv` with the packages of `pyproject.toml`, each at the version that `constraints.txt` pins.

| command | what it does |
|---|---|
| `make all` | the main job: measure, fit, check, characterise the cells (kit models, released cards, and the study of the fitted cards) and write the Liberty files, then run `signoff` on each variant that has a Liberty |
| `make test` | the same, then the unit tests, then `signoff` again on what was just built, and the pending list |

`make test` is what CI runs (`.ci/run`). A single step can be rerun alone, for example `.venv/bin/muster-card fit sky130 --family nfet_01v8` with the Makefile's three kernel settings exported (see below), because every step reads only the files that the step before it wrote under `build/`.

`.venv/bin/muster-card grid KIT` runs the full midpoint map of every cell's committed grid with the kit's models, outside CI, and writes `reports/KIT/grid.md` with the grid that each cell settled on; run it whenever a grid in `muster_card/cells/KIT.toml` changes (`--cell NAME` narrows it, and `--start log` starts a new cell from seven log-spaced points per axis). CI runs each committed grid with its centre points only.

`.venv/bin/muster-card floor KIT` runs the size-floor study outside CI. It fits every size of each family alone from the family's card, marks each size as meeting the held-out bounds, a scaling miss or a form miss, refits each family from nudged start values for the stability figure, and writes `build/floor/KIT/floor.json` and `reports/KIT/floor.md` (`--family NAME` and `--no-stability` narrow it). A size takes about a minute on one core and a family's refit several minutes, so a whole kit takes tens of minutes even spread over the cores.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 | every device and cell simulation (batch mode, binary raw files) |
| `signoff` | the project's sign-off: it reads each Liberty with OpenSTA and Yosys, compares it with the kit's tables, and reruns delays and slews in ngspice |
| OpenSTA (`sta`), Yosys | run by `signoff` |
| the process kits under `$PDK_ROOT` | sky130A (sky130_fd_pr models, sky130_fd_sc_hd cells, Liberty and LEF) and ihp-sg13g2 (its PSP models, loaded as OSDI binaries by the kit's own `.spiceinit`) |
| Python 3.11 or 3.13 (`python3` on PATH) | numpy, scipy, lmfit, pandas, pyarrow, matplotlib, jinja2 and pytest |

pyarrow is installed beside pandas because pandas needs it to write the Parquet frames.

## Pinned versions and kernels

The fit is a long chain of local steps, most of which end on their evaluation count, so the last bit of one residual can move the card. A clean clone of 2b1f51e whose venv took numpy 2.5.5 and scipy 1.18.1 under Python 3.13, in place of numpy 2.4.6 and scipy 1.17.1 under Python 3.11, gave a pfet_01v8 card whose held-out worst was 144.5% instead of 81.4%. `make setup` therefore installs every package at the version in `constraints.txt` (and the build backend at the one in `build-constraints.txt`), and the Makefile fixes the numeric kernels: one OpenBLAS thread, OpenBLAS's Haswell core type, and numpy's CPU dispatch without its AVX-512 paths (`NPY_DISABLE_CPU_FEATURES`), so that every x86-64 host with AVX2 computes the same bits. Python 3.11 is the interpreter of the committed figures, and Python 3.13 takes the same wheels and gives the same cards. Every `muster-card` step and every test session stops with a message when a package or a kernel setting differs from its pin, so run them through `make` or with the Makefile's settings exported.

Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failing items that all stand in `signoff/pending`, so it is not signed off. CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout

| path | contents |
|---|---|
| `devices/` | device lists: kit, corner, families, geometry sets, held-out sizes and biases |
| `decks/` | Jinja2 SPICE deck templates |
| `muster_card/` | the raw reader, the ngspice runner, measurement, the BSIM3 model, extraction, checks, cells and Liberty |
| `models/` | released cards |
| `liberty/` | a committed Liberty sample per kit, compared with the rebuilt one by `signoff` |
| `reports/` | short reports per family, the cells report with the study of the fitted cards, and the held-out list |
| `signoff/` | `signoff` configurations, the locked limits, and `pending` |
| `limits/` | the specification's locked bounds, read by the tests |
| `tests/` | pytest suites; `cases/` holds inputs we wrote, `fixtures/` files taken from elsewhere, `faults/` the planted faults |
| `doc/` | the method notes and the design review |
