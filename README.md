# utd_sc

utd_sc is a library of footed domino cells for sky130A at 1.8 V, placed in rows beside
sky130_fd_sc_hd. Each logic function comes as a conventional cell (`cv`, Fig. 1(a) of 'A
Noise-Tolerant Dynamic Circuit Design Technique') and a twin-transistor cell (`tw`, Fig. 1(b)
and Fig. 2(a) of the same paper), whose cross-coupled twins raise the noise threshold of the
dynamic node. The two are drawn alike so that noise threshold, noise immunity, delay and
energy can be compared side by side and beside the kit's static cells.

A twin input is not a pure gate. While X is high in evaluate it draws current through its twin
and foot, so every twin input must be driven by the Z output of a library cell, and by no more
twin inputs per output than the cell's datasheet will state (one until then). Kit cells of drive
1 or 2 and the kit's flip-flops cannot hold a twin input high, and a twin cell driven from them
fails to evaluate.

Every cell has two sources written apart from each other: an Hdl21 module
(`cells/CELL/CELL.py`), which gives the schematic, and a stick diagram
(`cells/CELL/CELL.stick`), which the project's converter (`src/utd/stick`) turns into a Magic
layout. The stick format is specified in `doc/stick_format.rst`. Every other view is built from
these two sources.

## 1. Status

The template, the stick converter and the eight central cells (the dbuf, and2, ao21 and maj3
pairs) are built through layout, LEF and extraction, and their drawn checks pass in
sign-off. Liberty, Verilog, the noise and margin benches, the other eight cells of the
release and the routed block are not built yet. `signoff/pending` lists each of them with
its reason, and CI prints that list.

Every central cell is drawn at the starting sizes below, which its two sources share. Sizes
are W / L in um, and the sizing study of the plan will set W0, k, the keeper and the pull-up.
The output pull-up is sized so that every output holds a maj3 twin input high at each
corner over the supply and temperature range (the rows `drive_maj3_1`, section 3).

| Device | Partner (`cv`) | Twin cell (`tw`) |
|---|---|---|
| Precharge | 0.42 / 0.15 | 0.42 / 0.15 |
| Keeper | 0.42 / 1.0 | 0.42 / 1.0 |
| Output pull-up | 6.0 / 0.15, six fingers | 6.0 / 0.15, six fingers |
| Output pull-down | 0.42 / 0.15 | 0.42 / 0.15 |
| Inputs and feet | W0 = 0.42 / 0.15 | k W0 = 0.525 / 0.15 (k = 1.25) |
| Twins | none | 0.42 / 0.15, one per input device |
| Feet | one, shared | one per parallel branch |

The widths and areas of the cells are listed below beside their kit counterparts. The areas
are sign-off's area figures from `signoff run signoff/utd.toml` in the timed run of section 6 (a
fresh clone of commit 8321bcb), and the kit's sizes are those of its LEF.

| Cell | Height | Sites | Area (um²) | Kit counterpart | Kit sites | Kit area (um²) |
|---|---|---|---|---|---|---|
| utd_dbuf_cv_1 | 1 | 11 | 13.76 | sky130_fd_sc_hd__buf_1 | 3 | 3.75 |
| utd_dbuf_tw_1 | 1 | 11 | 13.76 | sky130_fd_sc_hd__buf_1 | 3 | 3.75 |
| utd_and2_cv_1 | 1 | 11 | 13.76 | sky130_fd_sc_hd__and2_1 | 5 | 6.26 |
| utd_and2_tw_1 | 1 | 13 | 16.27 | sky130_fd_sc_hd__and2_1 | 5 | 6.26 |
| utd_ao21_cv_1 | 1 | 12 | 15.01 | sky130_fd_sc_hd__a21o_1 | 6 | 7.51 |
| utd_ao21_tw_1 | 1 | 17 | 21.27 | sky130_fd_sc_hd__a21o_1 | 6 | 7.51 |
| utd_maj3_cv_1 | 2 | 11 | 27.53 | sky130_fd_sc_hd__maj3_1 | 8 | 10.01 |
| utd_maj3_tw_1 | 2 | 16 | 40.04 | sky130_fd_sc_hd__maj3_1 | 8 | 10.01 |

A domino cell holds its precharge, keeper and six-finger pull-up on top of the network. The six
fingers take about five sites of the p row and the long keeper about three, so utd_dbuf_tw_1
and every partner take 11 or 12 sites. A twin cell adds one twin per input device and, in ao21
and maj3, a foot per branch. The n rows of the and2, ao21 and maj3 twins need three to five
separate diffusion runs, because the nodes N1 and the feet join three devices each.
utd_maj3_tw_1 draws three of its fingers on the X poly columns of the twins in its upper half
and keeps 16 sites. utd_and2_tw_1 (13 sites) and utd_ao21_tw_1 (17 sites) are wider than the 10
sites estimated for them from their row lengths with a three-finger pull-up, and
`signoff/pending` lists both.

## 2. Commands

The library is built, tested and signed off with the make targets below. Every built file
lands in `build/`, and `make` with no target is `make all`.

| Command | What it does |
|---|---|
| `make venvs` | Creates `.venv` from `requirements/utd.txt` and `.venv-hdl21` from `requirements/hdl21.txt` with Python 3.11. The other targets call it when needed |
| `make`, `make all` | Builds the library: CDL, Magic layout, GDS, LEF and the extracted netlists. Liberty, Verilog and the block are not built yet, and their targets (`lib`, `verilog`, `block`) print so |
| `make cdl` | Exports each cell's Hdl21 module as a CDL netlist (`build/cdl/`) |
| `make mag` | Converts each cell's stick diagram into a Magic layout (`build/mag/`) |
| `make gds` | Writes each layout as GDS with Magic (`build/gds/`) |
| `make lef` | Writes each cell's LEF with Magic (`build/lef/`) |
| `make extract` | Extracts each layout with `signoff extract signoff/utd.toml`, after `cdl` and `mag` (`build/extracted/`) |
| `make views` | Builds the CDL, .mag and LEF views and copies them into `views/` |
| `make unit` | Runs the unit tests of `tests/`, `tests/test_schematic.py` in `.venv-hdl21` and the rest in `.venv` |
| `make signoff` | Runs `signoff run signoff/utd.toml` on the views already built, with its log in `build/signoff.log`. It builds nothing itself, so `make` comes first |
| `make test` | Runs `make unit`, `make`, then `make signoff`, and prints `signoff/pending` |
| `make clean` | Removes `build/` |

`make test` is the test command of this project, and `.ci/run` calls it after installing what
is missing. The CDL, .mag and LEF views are committed in `views/`, and sign-off's rebuilt
check compares them with the ones just built. A cell whose schematic or stick is edited
therefore needs `make views` and a commit of the changed views along with its sources. The
same holds for a change of the converter, the rule table or the CDL export that changes a
built view.

## 3. Sign-off

The machine's `signoff` command is a required tool of this project, and the project never
repeats its checks. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on `signoff/pending`, which CI accepts while
work goes on. No release is cut while that list holds a row. The specification's limits are
in `signoff/utd.limits.toml` and `signoff/utd_corners.limits.toml`, which are locked copies
that `signoff run` compares with the lock.

`signoff/utd.toml` adds the corners ff (1.95 V, -40 C), sf and fs (1.80 V, 25 C) to the locked
tt and ss. They carry no Liberty, so the arcs and liberty checks stay at tt and ss, while the
logic check and every row that names no corners run at all five. The project's own row
`drive_maj3_1` (bench `benches/drive_maj3_1.sp`) drives each input of utd_maj3_tw_1 from its own
utd_dbuf_cv_1 on the same clock, loads Z with the A input of an identical cell and requires Z
above 0.9 VDD at the end of a 15 ns evaluate for every vector with two or three inputs high. It
is judged at each corner over 1.6, 1.8 and 1.95 V and -40, 25 and 125 C.
`drive_maj3_1_mismatch` and `drive_maj3_1_mismatch_sf` repeat it over 30 mismatch samples at
1.6 V, -40 C, at ss and at sf.

`signoff/utd.toml` names the kit's `sky130_fd_sc_hd__tapvpwrvgnd_1` as the library's tap.
Sign-off places it beside the single-height cells by default, and beside the double-height
cells on the library's own `utd_dbl` site, a tap in each half, only when it is named.

## 4. Deviations from the plan

The library deviates from the plan and from the kit's rules as listed below.

| Item | Deviation | Reason |
|---|---|---|
| CDL view | The SPICE netlist that Hdl21 7.0 exports, with the kit's subcircuit names and `m` as the only multiplier, serves as the CDL view | Hdl21 7.0 has no CDL netlister |
| Twin size | Twins are 0.42 / 0.15 um, not the 0.36 um that the kit's rules allow in a standard cell | The combined models have no nfet_01v8 bin below 0.42 um, and Magic extracts a narrower device as special_nfet_01v8 |
| Double height | The halves of utd_maj3_cv_1 and utd_maj3_tw_1 are joined only by poly across the middle VPWR rail, so the X node of each crosses once or twice in poly | The converter draws li1 and met1 across the full width of every rail, as the plan's template has them, and only poly can pass under the rail over the shared n-well |
| Output pull-up | Every cell draws 6.0 um in six fingers, where the plan starts at 3.0 um and its sizing study sweeps 2.0 to 4.0 um | With three or four fingers a driven maj3 twin input stays low at sf, -40 C (rows `drive_maj3_1`) |
| Corners in CI | CI's sign-off judges the logic check and the rows that name no corners at ff, sf and fs as well as at tt and ss, where the plan leaves the three to `make corners` | The drive rows must hold at every process corner, and a corner applies to every row of its configuration |
| npc | The npc band that the converter writes reaches 1.455 um above VGND, and up to 0.235 um below VPWR in a half with no p diffusion, where the kit's cells stop at 1.345 um | A poly contact just above the kit's band would leave an npc.2 gap to it, and Magic's bridges between close contacts can too. The band keeps licon.4 (0.09 um) below the lowest cut a p contact can have |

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

The Python packages are pinned in `requirements/utd.txt` (numpy, pytest) and
`requirements/hdl21.txt` (hdl21 7.0.0, sky130-hdl21 7.0.0, pytest).

## 6. CI budget

The CI stages below were timed one by one on a fresh clone of commit 8321bcb, on a machine with
8 cores, each make target run under `/usr/bin/time` with an empty HOME. CPU is the user and
system time of the stage and its children.

| Stage | Make target | CPU (s) | Wall (s) | Plan estimate (CPU min) |
|---|---|---|---|---|
| Environments | `make venvs` | 50.6 | 52.0 | 2 |
| Unit tests | `make unit` | 183.1 | 88.3 | 2 |
| cdl, mag, gds, lef | `make cdl mag gds lef` | 36.5 | 21.5 | 2 |
| extract | `make extract` | 10.5 | 2.1 | 2 |
| Sign-off, drive rows only | `make signoff` | 272.7 | 39.3 | 50 |
| Total | | 553.4 | 203.2 | 58 |

The unit tests take three CPU minutes against the plan's two, because they convert every
central stick over its sizing range and read layouts back through Magic. The drive rows take
about 3.4 of sign-off's 4.5 CPU minutes in 105 ngspice runs, the 45 crossings over five
corners and 60 mismatch samples. Liberty, the noise and margin benches and the block, which the plan budgets at 76 of
its 100 CPU minutes, are not built yet. The corners ff, sf and fs of `signoff/utd.toml` will
run every corner-free bench as well, and its cost is to be measured when the benches land. On
a 2-core machine the stages above would take about five minutes of wall time.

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
| `benches/review/` | the pre-layout ngspice decks and scripts behind the figures of the design review, run by hand and not by CI |
| `requirements/` | the pinned Python packages of `.venv` (`utd.txt`) and `.venv-hdl21` (`hdl21.txt`) |
| `.ci/` | `run`, the CI entry point, which installs missing Debian packages, checks the tools and the kit, and runs `make venvs` and `make test` |
