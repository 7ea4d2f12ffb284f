# utd_sc

utd_sc is a library of footed domino cells for sky130A at 1.8 V, placed in rows beside
sky130_fd_sc_hd. Each logic function comes as a conventional cell (`cv`, Fig. 1(a) of 'A
Noise-Tolerant Dynamic Circuit Design Technique') and a twin-transistor cell (`tw`, Fig. 1(b)
and Fig. 2(a) of the same paper), whose cross-coupled twins raise the noise threshold of the
dynamic node. The two are drawn alike so that noise threshold, noise immunity, delay and
energy can be compared side by side and beside the kit's static cells.

Every cell has two sources written apart from each other: an Hdl21 module
(`cells/CELL/CELL.py`), which gives the schematic, and a stick diagram
(`cells/CELL/CELL.stick`), which the project's converter (`src/utd/stick`) turns into a Magic
layout. The stick format is specified in `doc/stick_format.rst`. Every other view is built from
these two sources.

## 1. Status

The template, the stick converter and the first pair, utd_dbuf_cv_1 and utd_dbuf_tw_1, are
built through layout, LEF and extraction. Their drawn checks pass in sign-off. Liberty,
Verilog, the noise and margin benches, the other fourteen cells and the routed block are not
built yet. `signoff/pending` lists each of them with its reason, and CI prints that list.

The cells built so far are listed below with the sizes their two sources share.

| Cell | Sites | Precharge | Keeper | Pull-up | Pull-down | Input, foot | Twin |
|---|---|---|---|---|---|---|---|
| utd_dbuf_cv_1 | 11 | 0.42 / 0.15 | 0.42 / 1.0 | 3.0 / 0.15, 4 fingers | 0.42 / 0.15 | 0.42 / 0.15 | none |
| utd_dbuf_tw_1 | 11 | 0.42 / 0.15 | 0.42 / 1.0 | 3.0 / 0.15, 4 fingers | 0.42 / 0.15 | 0.525 / 0.15 (k = 1.25) | 0.42 / 0.15 |

Sizes are W / L in um. The sizing study of the plan will set k, the keeper and the pull-up.
Both cells are 5.06 by 2.72 um, 13.76 um² (the area figure of `signoff run signoff/utd.toml`),
against 3.75 um² for the kit reference sky130_fd_sc_hd__buf_1. The domino buffers hold six and
seven devices, nine and ten as drawn with the pull-up's fingers, where buf_1 holds four.

## 2. Commands

| Command | What it does |
|---|---|
| `make` | Builds the library: CDL, Magic layout, GDS, LEF and the extracted netlists (Liberty, Verilog and the block are not built yet) |
| `make test` | Runs the unit tests, then `make`, then `signoff run signoff/utd.toml`, and prints `signoff/pending` |

`make test` is the test command of this project, and `.ci/run` calls it after installing what
is missing. `make views` copies the built CDL, .mag and LEF views into `views/`, where they are
committed. Sign-off compares them with the ones just built.

## 3. Sign-off

The machine's `signoff` command is a required tool of this project, and the project never
repeats its checks. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on `signoff/pending`, which CI accepts while
work goes on. No release is cut while that list holds a row. The specification's limits are
in `signoff/utd.limits.toml` and `signoff/utd_corners.limits.toml`, which are locked copies
that `signoff run` compares with the lock.

## 4. Deviations from the plan

The library deviates from the plan and from the kit's rules as listed below.

| Item | Deviation | Reason |
|---|---|---|
| CDL view | The SPICE netlist that Hdl21 7.0 exports, with the kit's subcircuit names and `m` as the only multiplier, serves as the CDL view | Hdl21 7.0 has no CDL netlister |
| Twin size | Twins are 0.42 / 0.15 um, not the 0.36 um that the kit's rules allow in a standard cell | The combined models have no nfet_01v8 bin below 0.42 um, and Magic extracts a narrower device as special_nfet_01v8 |
| Pull-up fingers | The 3.0 um pull-up is drawn as four 0.75 um fingers | The converter encloses diffusion licons with li1 at their ends, where the kit's cells enclose them at the sides, so a 1.0 um p finger leaves no room below the VPWR rail. The review of the project's changes measured 2.2 % less drive current at ss and 0.5 ps more delay, pre-layout (doc/design_review.rst, R3) |
| scipy | 1.17.1 instead of the newest | scipy 1.18 needs Python 3.12, and the package is built for Python 3.11 |

## 5. Tools

The tools below come with the machine image. `.ci/run` stops with a message if one is missing.

| Tool | Version seen | Used for |
|---|---|---|
| signoff | 1.6c | sign-off, extraction (`signoff extract`) |
| Magic | 8.3.629 | GDS and LEF from the .mag views |
| Netgen | 1.5.321 | LVS, through sign-off |
| KLayout | 0.30.8 | DRC, through sign-off |
| ngspice | 45 | simulation, through sign-off |
| Python | 3.11 | the `utd` package (`.venv`) and Hdl21 (`.venv-hdl21`) |
| sky130A | in `$PDK_ROOT` | models, Magic technology, kit cells for abutment |

The Python packages are pinned in `requirements/utd.txt` (numpy, scipy, pytest) and
`requirements/hdl21.txt` (hdl21 7.0.0, sky130-hdl21 7.0.0, pytest).

## 6. CI budget

The CI stages below were timed one by one on a fresh clone of commit b409e5a, on a machine with
8 cores, each make target run under `/usr/bin/time` with an empty HOME. CPU is the user and
system time of the stage and its children.

| Stage | Make target | CPU (s) | Wall (s) | Plan estimate (CPU min) |
|---|---|---|---|---|
| Environments | `make venvs` | 33.4 | 34.4 | 2 |
| Unit tests | `make unit` | 72.3 | 34.5 | 2 |
| cdl, mag, gds, lef | `make cdl mag gds lef` | 8.2 | 4.9 | 2 |
| extract | `make extract` | 3.5 | 1.9 | 2 |
| Sign-off, no benches yet | `make signoff` | 21.2 | 10.8 | 50 |
| Total | | 138.6 | 86.5 | 58 |

Liberty, the benches and the block, which the plan budgets at 76 of its 100 CPU minutes, are
not built yet. On a 2-core machine the stages above would take about 2.3 minutes of wall time
or less.

## 7. Repository

The repository is laid out as below.

| Path | Contents |
|---|---|
| `cells/catalogue.toml` | function, height, partner and kit reference of every cell of the release |
| `cells/CELL/` | the Hdl21 module and the stick diagram of each drawn cell |
| `tech/` | the converter's rule table, the double-height site and the Magic scripts |
| `src/utd/stick/` | stick parser, virtual-grid placement, rule check and .mag writer |
| `src/utd/schematic/` | device helpers and the CDL export |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `views/` | generated views, committed |
| `doc/` | stick format, design review |
| `tests/` | unit tests, their cases and the fault patches |
