=============
Design review
=============

1. Scope
========

This document holds the findings of the design review of the plan (sections 2
and 4), the cases of the second review of the plan (section 3), the findings
of the review of the project's changes (section 5) and those of the review of the
drive change (section 6). Each row gives the failing
case, the fix that was adopted or the reason for none, and the check, test or
run that covers it.

The library is built so far through layout, LEF and extraction. The template,
the stick converter and the eight central cells (the dbuf, and2, ao21 and maj3
pairs) exist, with the CDL view exported from Hdl21 and the LEF written by Magic
with FIXED_BBOX. Sign-off's lock, drc, abutment, lvs, pex, lef, original and
rebuilt checks are run on all eight. Every twin is drawn at 0.42 / 0.15 um and
cross-coupled, with its gate on X, its drain on its input and its source on that
input device's source node. Every output pull-up is 6.0 um wide in six fingers
of 1.0 um, every keeper is 0.42 / 1.0 um, and the inputs and feet of the twin
cells are k = 1.25 times the base width of 0.42 um.

Liberty, Verilog, the noise and margin benches, the chain bench, the sizing
study, ``make corners`` and the routed block are not built. A row that names one
of them as its cover is not covered yet. Where the part that covers a finding
is not built yet, the table names that part of the plan, and section 4 also
names its step in the plan's order of work (section 14 of 'utd_sc:
twin-transistor domino cells for sky130A').

Figures are pre-layout ngspice results with the kit's combined models unless
the text says extracted. Those of sections 3, 5 and 6 come from the decks and scripts in
benches/review, and those of sections 2 and 4 are the ones the design review of
the plan reports.

2. Findings of the design review
================================

The design review of the plan reported the thirteen findings below. The plan was
changed to match each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0.36 um twin cannot be simulated, because the combined models have no
       nfet_01v8 bin below 0.42 um, and Magic extracts it as
       special_nfet_01v8.
     - Serious
     - Twins are drawn at 0.42 / 0.15 um, the smallest size the models cover.
       The README states the deviation from the 0.36 um rule minimum.
     - Sign-off's lvs on utd_dbuf_tw_1, tests/test_schematic.py and
       tests/test_stick.py (twin size). Sign-off's logic and arcs checks on
       every twin cell are not built (characterisation).
   * - 2
     - A stack widened for delay alone puts every twin's DC threshold below its
       partner's (40 to 130 mV low at tt for k = 1.25 to 1.5 with the keeper
       then planned).
     - Serious
     - The threshold row is binding and the delay target is not. k and the
       keeper are chosen together with 20 mV to spare at tt and ss, starting
       from a 0.42 / 1.0 um keeper and k = 1.25 (+37 mV on the dbuf pair at
       ss). A delay miss is listed.
     - Sizes checked by tests/test_schematic.py and tests/test_stick.py. The
       locked DC threshold rows at tt and ss have no bench yet (noise and
       margin benches). The sizing study is not built.
   * - 3
     - A setup constraint on a rising input can never fail, since a late rise
       still evaluates correctly.
     - Serious
     - Only the fall constraint is characterised (a high input must be low
       before CLK rises). A late rise is timed by its input-to-Z arc.
     - Sign-off's liberty and arcs checks, not built (characterisation).
   * - 4
     - Without FIXED_BBOX, Magic sizes the LEF by the n-well and rails (0.84 by
       3.2 um with a shifted origin for a 0.46 by 2.72 um cell).
     - Serious
     - The converter writes FIXED_BBOX for the cell outline.
     - Sign-off's lef check (size) and tests/test_stick.py. Placement in the
       block is not built (routed block).
   * - 5
     - A sizing point overridden in the stick alone fails the 1 % size match
       against the schematic and overwrites the library's extracted netlist.
     - Serious
     - Every sweep point is a named variant cell whose stick and Hdl21 module
       take the same override, with its own configuration
       (signoff/sizing.toml) and build folder.
     - The shared overrides, by tests/test_schematic.py and
       tests/test_stick.py. ``make sizing`` is not built (sizing study).
   * - 6
     - A ``.dc`` threshold sweep of twin and partner in one deck loses the
       keeper state under gmin stepping (the partner reads 1.095 V instead of
       1.261 V).
     - Serious
     - One cell per deck. Any rise of X during the sweep is an error. A slow
       input ramp after a real precharge serves as the second method.
     - A unit test with a planted rise of X and the second-method comparison on
       the and2 pair at tt, not built (noise and margin benches).
   * - 7
     - The noise immunity bisection fails at both ends of its bracket, and a
       bench that never precharged X would report an ANTE near zero without
       error.
     - Serious
     - Both ends are simulated first. A failure at Vn = 0 is an error, and no
       failure at 2 VDD is a censored point. ANTE is taken over the durations
       where both cells of the pair fail, and the others are listed.
     - Unit tests of the bisection and of ANTE against a hand calculation, not
       built (noise and margin benches).
   * - 8
     - Comparing twin and partner sample by sample under mismatch pairs
       independent draws (differences from -144 to +232 mV), so the result
       depends on the draw.
     - Serious
     - The mismatch rows judge the mean difference over 30 samples. The noise
       study reports each cell's mean less three sigma beside its partner's.
     - The locked mismatch rows of signoff/utd_corners.limits.toml, held by
       sign-off's lock check. Their bench is not built (noise and margin
       benches, run by ``make corners``).
   * - 9
     - The CI budget breaks on a 2-core machine, because every ngspice process
       spends about 5.4 s of CPU loading the models and the planned runs exceed
       105 CPU minutes.
     - Serious
     - One ngspice process per cell and corner, benches run once by sign-off,
       one-dimensional setup tables, noise curves at tt only in CI and a budget
       of 100 CPU minutes.
     - The per-stage CPU and wall times in the README, measured when
       characterisation and the benches land. Not built.
   * - 10
     - Capture flip-flops on an inverted clock can capture the precharged 0,
       when the inverter and tree delay exceed the precharge delay of Z.
     - Serious
     - Kit negative-edge flip-flops (sky130_fd_sc_hd__dfrtn_1) on CLK itself,
       with setup and hold of the routed block checked by OpenSTA.
     - The block's STA report in doc/block.rst, not built (routed block).
   * - 11
     - With the twin's drain on VPWR, as the plan first had it, twin and foot
       draw 100 to 150 uA whenever CLK is high and the bottom input is low.
     - Serious
     - Each input device has a twin from its input to its source node, gated by
       X, as in 'A Noise-Tolerant Dynamic Circuit Design Technique',
       Section II. The VPWR current falls to 5 pA.
     - Sign-off's lvs on utd_dbuf_tw_1 against the Hdl21 schematic,
       tests/test_schematic.py and tests/test_stick.py (twin on A, X and F). The
       twin-gate fault is not built (it comes with utd_and2_tw_1).
   * - 12
     - A twin input draws current through its twin and the foot, so a weak
       driver stalls (a 1.0 um pull-up at k = 1.5 had not crossed VDD/2 after
       3 ns into an identical cell).
     - Serious
     - The output pull-up is sized for the twin inputs a cell drives, starting
       at 3.0 um. A chain bench holds each cell's stated fanout at tt and ss,
       and the datasheet states that NLDM capacitance does not model the path.
     - The pull-up, 6.0 um since section 6, by sign-off's lvs, tests/test_schematic.py and
       tests/test_stick.py. The chain bench and the delay rows are not built
       (noise and margin benches). Cases 2, 3 and 6 of section 3 extend this
       finding.
   * - 13
     - A single-height cell holds about 0.83 um of n diffusion per finger, so
       k = 2, a wide twin or a 3.0 um pull-up must be folded.
     - Minor
     - The converter folds a device drawn at N gates into N fingers of width
       W / N.
     - tests/test_stick.py, and sign-off's lvs, which merges the six pull-up
       fingers of every cell.

3. Cases of the second review
=============================

The second review of the plan raised six cases by reading the plan. Four were run
as pre-layout ngspice simulations of this project's decks, on schematic netlists of
the cells at tt (1.8 V, 25 C) and ss (1.6 V, 100 C). The decks and their
netlists are in benches/review/plan, and ``sh benches/review/plan/run.sh`` runs
them again. In these netlists the bodies are tied to the rails, every Z carries 2 fF, the
twin cells' inputs and foot are 0.525 um (k = 1.25), the partners' are 0.42 um,
the keeper is 0.42 / 1.0 um and the output pull-up 3.0 um. A case holds when the
failure it describes is real for the plan. Every open case is on the pending list
(signoff/pending) until the part that covers it is built.

The six cases and their dispositions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 20 38 8 30

   * - Case
     - Failing case
     - Run and result
     - Verdict
     - Disposition
   * - 1
     - In precharge, the twins of or2, ao21 and maj3 pull X down through a low
       input while another input stays high.
     - State at the end of a 5 ns precharge. or2_tw with A = 1 and B = 0 draws
       48.8 uA from VPWR at tt (25.6 uA at ss), with X at 1.179 V (1.129 V).
       With B driven by an inverter it draws 45.8 uA with X at 1.247 V at tt.
       ao21_tw with A1 = A2 = 1 and B1 = 0 draws 47.8 uA with X at 1.203 V at
       tt. The partners draw 4 to 8 nA with X at VDD, and Z stayed below 1 mV
       in every run. and2_tw with B held high passes about 81 uA from B's driver
       into A's. maj3 was not run.
     - Holds
     - The inputs of every twin cell with more than one input must return low
       in precharge, since the and2_tw run shows a path between input drivers
       too. The rule is recorded as ``precharge_inputs = "low"`` in
       cells/catalogue.toml. It will be stated in the datasheets and checked in
       the Verilog model and the block netlist when those are built. Pending.
   * - 2
     - The chain bench has only loads that evaluate, whose twins turn off and
       relieve the driver.
     - A twin dbuf drives B of N and2_tw loads. Load 1 has A = 1, and the
       others have A = 0 (idle) or A = 1. At tt, N = 3 stalls with idle loads
       (driver Z at 0.93 V) but evaluates in 1478 ps with all loads active. At
       ss, N = 4 stalls with idle loads and evaluates in 3986 ps with all
       active. At tt, N = 4 stalls in both cases. With idle loads the driver
       draws 133, 331 and 369 uA from VPWR at tt for N = 2, 3 and 4.
     - Holds
     - The chain bench, when built, adds cases in which all loads but one are
       held from evaluating by their other inputs, and the stated fanout is set
       from the worst case. Pending.
   * - 3
     - No locked row holds the chain requirement, so sign-off can pass a cell
       that stalls at its stated fanout.
     - Not simulated. The locked limits hold rows for DC threshold, delay,
       keeper hold, charge sharing and ANTE, and none for the chain.
     - Holds
     - The project cannot change the locked limits. The chain figure becomes a
       row of the project's own sign-off configuration, at tt and ss, when the
       chain bench is built, and is a pending row until then.
   * - 4
     - An input that falls during evaluate leaves Z high, while the Verilog
       model returns Z to 0 and no constraint is broken.
     - A of dbuf_tw falls 0.3 ns after CLK rises. Z rises 107 ps (tt) and
       162 ps (ss) after CLK, stays at VDD for the rest of evaluate and falls
       198 ps (tt) and 312 ps (ss) after CLK falls. X floats near -0.1 V.
       dbuf_cv behaves the same.
     - Holds
     - No input may fall between CLK rise and CLK fall. This is characterised
       as a hold constraint to CLK fall, and the Verilog model drives Z unknown
       on such a fall, when Liberty and Verilog are built. Pending.
   * - 5
     - The energy comparison leaves out the energy that an idle twin input draws
       from its driver.
     - and2_tw with A = 0 and B = 1, static inputs, 5 ns precharge and 5 ns
       evaluate. B's source supplies 1226 fJ over evaluate at tt (558 fJ at
       ss), about 136 uA on average, while VPWR supplies none. and2_cv in the
       same state takes 0.03 fJ from B. When both cells evaluate, VPWR supplies
       41.1 fJ per cycle to the twin and 38.4 fJ to the partner at tt.
     - Holds
     - About 1.2 pJ per evaluate at tt for an idle and2_tw input. An energy
       bench integrates power from VPWR and every input driver over a full
       cycle, for every input state, twin beside partner, when the benches are
       built. Pending.
   * - 6
     - The block's tools treat twin inputs as capacitors, so they can overload
       them or insert a weak buffer in front of them.
     - Not simulated as a block. The case 2 runs show a twin dbuf with a 3.0 um
       pull-up stalling on four and2_tw inputs at tt.
     - Holds, by reasoning for the plan
     - max_fanout and fanout_load in Liberty, dbuf duplication in the slice
       generator and a check of the final netlist, when the block is built.
       Pending.

4. Review of the changed plan
=============================

The plan was changed after the first cells were measured. W0 became a variable
of the sizing study, the converter was to reach the kit's finger heights, the
sizing study moved ahead of the rest of the core and the block's flow settings
were written out. The design review of the plan ('Design review of the utd_sc
plan', section 'Review of the changed plan') then reported findings 14 to 18,
and the plan was changed to match each fix. The shared-foot figures of finding
15 were also found by the review of the project's changes (R1 in section 5) with
the scripts in benches/review/changes. The other figures of this section were
not run in this project.

Nothing of findings 14, 16, 17 and 18 is built yet. The fix of finding 15 is
drawn: utd_ao21_tw_1 has two feet and utd_maj3_tw_1 one foot per series pair,
and sign-off's lvs matches both against their Hdl21 schematics, feet included.
The rows that measure its margin are not built.

The five findings are listed below. Steps are those of the plan's order of work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The and2 seed quoted its strong input, and ss is not always the worst
       corner. At W0 = 0.65 um and k = 1.25 the and2 twin is +230 mV above its
       partner at tt with A noisy, but +54, +30 and +17 mV at tt, ss and fs
       with B noisy, whose twin ends on the foot node. At W0 = 0.55 um it is
       +39 mV at ss and +21 mV at fs. k of 1.5 or more fails the 5 mV row at
       ss for every W0.
     - Serious
     - The seeds quote the weakest input. The sizing study keeps only points
       that meet the threshold row at all five corners with 20 mV to spare,
       and k runs from 1.0 to 1.5.
     - The sizing study's five-corner runs (step 5) and the locked fs rows of
       ``make corners`` (step 8). Not built. The seed figures of the plan
       (section 9) now quote the weakest input.
   * - 15
     - In parallel branches with one shared foot the twin does almost nothing.
       In or2 at W0 = 0.42 um and k = 1.25, with B noisy and A low, A's twin
       (gate on X, drain on A at 0 V) pins F to ground, so B's twin cannot lift
       it. The twin is +32, -4 and -9 mV above its partner at tt, ss and fs,
       against the locked 5 mV. The B1 branch of ao21 behaves alike. With a
       foot per branch the or2 twin is +97, +40 and +42 mV above.
     - Serious
     - A twin cell gives every parallel branch its own foot (or2 and ao21 two,
       maj3 one per series pair). The partners keep one shared foot.
     - Sign-off's lvs of utd_ao21_tw_1 and utd_maj3_tw_1 against their Hdl21
       schematics, which checks the feet (passes). utd_or2_tw_1 is drawn
       with two feet in step 6. The DC threshold rows of the ao21 and maj3
       pairs at tt and ss, which measure the margin, come with the noise and
       margin benches (step 4), and those at five corners with ``make
       corners`` (step 8). Not built.
   * - 16
     - The DC threshold sweep can land on a false operating point that its
       guard misses. For the and2 twin at W0 = 0.65 um, k = 1.75, ff and B
       noisy, the ``.dc`` solution jumps at 2 mV from X = 1.95 V and Z = 0 to
       X = 0.87 V and Z = 1.30 V and stays there. X never rises, so the guard
       against a rise of X is silent and a threshold of 2 mV would be
       reported.
     - Serious
     - A sweep in which X does not pass from above 0.9 VDD to below 0.1 VDD at
       the crossing is an error. Every threshold is confirmed by two
       transients after a real precharge, 10 mV below (X must hold) and 10 mV
       above (X must discharge).
     - Unit tests of the threshold code with a planted jump, and the
       confirmation transients in every threshold bench, both with the noise
       and margin benches (step 4). Not built.
   * - 17
     - The flow's resizer can swap a twin for its partner, or CLK for A,
       before dont_touch is set. The floorplan step of
       OpenROAD-flow-scripts runs repair_timing (unbuffer, sizeup, swap) right
       after initialize_floorplan, before the power grid. utd_dbuf_cv_1 and
       utd_dbuf_tw_1 have the same function and pins, and CLK and A commute,
       so one failing path can turn a twin into its partner or put the data on
       the clock pin. A check of fanout and inserted buffers alone passes both.
     - Serious
     - Every utd cell is in DONT_USE_CELLS, the floorplan step's repair is kept
       off utd instances, and every utd instance is dont_touch from global
       placement on. A final check compares every utd instance's cell and
       pin-to-net map with the generated netlist.
     - The block's netlist check, tested with planted substitutions and pin
       swaps, in the routed block (step 3). Not built.
   * - 18
     - The fanout limit was to be counted in inputs, but twin inputs draw
       different currents. At 0.5 V and tt a dbuf input draws 88 uA, the
       bottom input of an and2 at W0 = 0.65 um and k = 1.25 draws 108 uA, an
       or2 input 113 uA and any input at k = 2 120 uA.
     - Minor
     - Each twin input's Liberty fanout_load is its current in units of the
       lightest, max_fanout is the driver's limit in the same units, and the
       chain bench loads the driver with the heaviest twin input.
     - fanout_load and max_fanout in Liberty (step 2), the chain bench
       (step 4) and the block's netlist check (step 3). Not built.

5. Review of the project's changes
==================================

The project changed three points of the plan as it built the first pair. The
inputs of every twin cell with more than one input must return low in
precharge, the 3.0 um pull-up is drawn as four fingers of 0.75 um, and the
drawn dbuf stick takes k = 1.25. A reviewer with no part in the work hunted
for faults in these changes with pre-layout ngspice runs on the committed CDL
netlists, on Magic extractions of the two dbuf cells and on and2, or2 and ao21
netlists that the reviewer wrote from the plan, since those cells are not drawn
yet. The scripts are in benches/review/changes. Its
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or disposition
     - Covered by
   * - R1
     - At k = 1.25 the DC threshold margin of or2_tw over or2_cv is -4 mV at
       ss and -9 mV at fs with A noisy and B low (+32 mV at tt), against the
       locked limit of +5 mV. ao21 with one shared foot gives the same figures
       with B1 noisy and A2 low. While X is high, the twin of the low input holds F at 0 V, so the
       noisy input's twin cannot lift F, and the wider stack is stronger than
       the partner's. At k = 1.0 the or2 margin is +53 mV at ss and +49 mV at
       fs. The and2 pair (+55 mV at ss) and the dbuf pair (+40 mV at ss) do
       not show it.
     - Serious
     - k is chosen per function, not once for the library. The sizing study
       runs the or2 and ao21 pairs beside and2, and the or2, ao21 and maj3
       twins start from k = 1.0.
     - The locked rows dcth_or2_1 and dcth_ao21_1 at tt and ss, and at ff, sf
       and fs in ``make corners``. Not built (noise and margin benches, sizing
       study). Pending.
   * - R2
     - When CLK falls while a dbuf's Z is still high, the or2 stages that it
       drives precharge against it. The shortest CLK low phase that leaves Z
       of or2_tw below 10 % of VDD in the next evaluate is 250 ps at tt
       (375 ps at ss) when driven by a dbuf, against 200 ps (325 ps) with an
       ideal input that falls with CLK. No ripple down a chain of four stages
       was seen.
     - Minor
     - The low min_pulse_width is characterised with each input falling one
       driver precharge delay after CLK, not with an ideal input.
     - Sign-off's arcs check of min_pulse_width. Not built
       (characterisation). Pending.
   * - R3
     - The README gave the room for li1 below the VPWR rail as the reason for
       0.75 um fingers, yet the kit's inv_1 draws a 1.0 um p finger in the
       same row. The limit is the converter's li1 enclosure of diffusion
       licons at their ends, where the kit's cells enclose them at the sides.
       Against three 1.0 um fingers the four fingers lose 0.2 % of drive
       current at tt and 2.2 % at ss, and add 0.5 ps of delay at ss.
     - Minor
     - The converter now encloses the li1 of a signal contact at its sides, as
       the kit's cells do, and every cell draws its pull-up in 1.0 um
       fingers.
     - tests/test_reach.py (side enclosure and the tallest fingers) and
       sign-off's lvs of the eight central cells.
   * - R4
     - signoff/pending understated what the drawn dbuf stick converts: k up to
       1.3125 (k = 1.375 is 0.015 um short of the row) and keeper lengths up
       to 1.25 um (1.5 um needs 5.265 um against 11 sites). A later run of the
       converter found that keeper lengths of 0.15 and 0.5 um fail too (the
       row is 0.125 um short), and twin widths above 0.55 um.
     - Minor
     - The redrawn central sticks convert over k 1.0 to 1.5 and twin_w 0.42 to
       0.65 um at W0 = 0.42 um, and W0 = 0.65 um at k = 1.0. Section 12 of
       doc/stick_format.rst lists what each converts over, and the pending row
       of the sizing study names the sweep points that still need variants.
     - tests/test_ranges.py, doc/stick_format.rst and signoff/pending.

The reviewer also found that the rule of the first change holds where it was
tried. A dbuf with A held high through precharge keeps X at VDD with 5 nA or
less from VPWR, and its evaluate delay does not change. Every twin input of the
planned block is a domino output, which falls early in precharge. The dbuf
margin at k = 1.25 is +40 mV at ss pre-layout (+44 mV extracted, slow ramp), and
the delay ratio at tt is 1.086 pre-layout and extracted. The keeper holds X at
VDD at ff, 1.95 V and 125 C. Mismatch, maj3, and3, and4, dbuf_2 and the block
were not run.

6. Review of the drive change
=============================

utd_maj3_tw_1 stayed low when each of its inputs came from a utd_dbuf_cv_1 on the
same clock, at sf, -40 C, and in some mismatch samples at ss, 1.6 V, -40 C. Every
maj3 input feeds two twins, and with a second input high both reach ground through
the feet, so the driving pull-up held the input below the level at which the stack
overcomes the keeper, and X stayed high in a stable state. The project changed the
plan in three points. Every cell draws its output pull-up as six 1.0 um fingers
(6.0 um) in place of three (change A). CI's configuration adds the corners ff, sf
and fs without Liberty (change B). The bench benches/drive_maj3_1.sp and the rows
drive_maj3_1, drive_maj3_1_mismatch and drive_maj3_1_mismatch_sf of
signoff/utd.toml hold the maj3 evaluate with driven inputs (change C).

A reviewer with no part in the change hunted for faults in it with pre-layout
ngspice runs on the committed CDL netlists. Each pull-up was drawn as parallel
1.0 um fingers, because the kit's ff and sf models of pfet_01v8_hvt are binned by
width and a single 5.0 um device carries less current at ff, -40 C than a single
3.0 um one. The scripts and their result files are in benches/review/drive, and
"f3" and "f6" name three and six fingers. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix or disposition
     - Covered by
   * - P1
     - One output cannot hold two maj3 twin inputs when cold. With each
       utd_dbuf_cv_1 driving its maj3 input and the A input of a second
       utd_maj3_tw_1, f6 evaluates at tt, 1.8 V, 25 C and at ss, 1.6 V,
       100 C, but Z stays at 0.03 VDD for AB, AC and BC at sf, -40 C and
       1.6, 1.8 and 1.95 V (fan2_sweep.sh).
     - Serious
     - Every output drives one twin input until the chain bench sets the
       fanout, and that bench runs at the drive rows' cold crossings as well
       as at tt and ss. The slice generator duplicates drivers to match.
     - The chain bench, fanout_load and max_fanout in Liberty and the slice
       generator. Not built. Pending.
   * - P2
     - The drive rows judge Z at the end of a 15 ns evaluate, so a late
       evaluate passes. At f5, sf, 1.6 V, -40 C, mismatch seed 27 reaches
       0.9 VDD after 11.44 ns and reads z = 1.000 (drive_var.py). The nominal
       f6 cell takes 1.94 ns there.
     - Serious
     - The bench prints the time to 0.9 VDD of each vector. A bound on it
       comes with the chain bench and the Liberty min_pulse_width high.
     - Not built. Pending.
   * - P3
     - Change B raises the CPU time of CI's sign-off. The three corners run
       every row that names no corners, so the threshold, keeper and charge
       sharing benches, when built, and the logic check run five times
       instead of twice. The reviewer estimated about 51 CPU minutes more
       over the plan's 84, against its limit of 100 (budget_dcth.py,
       budget_load.py).
     - Serious
     - The drive rows stay in CI at every corner. The cost of the five
       corners is measured when the noise benches land, and the corner-free
       rows move to ``make corners`` if the budget is broken.
     - The README's CI budget, measured at each landing. Pending.
   * - P4
     - The bench as first written voided its run on a broken cell, because
       the time measures that fail are used by later lines.
     - Minor
     - The bench lists them in may_fail, and a vector that never reaches
       0.9 VDD prints no time.
     - signoff/utd.toml, which shows the fault on the three-finger cells
       (drive_maj3_1 misses at sf, -40 C).
   * - P5
     - Precharge is slower, because the output pull-down stays 0.42 um. CLK
       fall to Z at 50 % goes from 184 to 279 ps for utd_dbuf_cv_1 at tt and
       from 290 to 448 ps at ss. The shortest CLK low phase with inputs from
       dbuf drivers goes from 200 to 300 ps (dbuf_cv) and from 300 to 400 ps
       (maj3_tw) at tt (precharge.py).
     - Minor
     - Characterised as the low min_pulse_width. A wider output pull-down
       was not tried.
     - Sign-off's arcs check of min_pulse_width. Not built. Pending.
   * - P6
     - Change A costs speed and energy where the load draws no twin current.
       Partner CLK-to-Z delay at tt, each into the A input of an identical
       cell, goes from 103 to 125 ps (dbuf), 134 to 165 ps (and2) and 153 to
       181 ps (maj3). VPWR energy per cycle at tt goes from 31.1 to 44.6 fJ
       for utd_dbuf_cv_1 and from 37.5 to 50.8 fJ for utd_maj3_cv_1, and
       drops from 164.5 to 137.5 fJ for utd_maj3_tw_1, which stalls less on
       its twin load (delay.py, precharge.py).
     - Minor
     - Recorded here. The twin over partner delay ratios at tt improve
       (dbuf 1.093 to 1.028, and2 1.103 to 1.077, ao21 1.185 to 1.141, maj3
       1.548 to 1.369).
     - The delay and energy benches. Not built.
   * - P7
     - The plan sweeps the pull-up over 2.0, 3.0 and 4.0 um, and no such
       point meets the drive rows. f4 leaves Z at 0.027 VDD at sf, 1.6 V,
       -40 C (drive.py).
     - Minor
     - The sizing study sweeps the pull-up around six fingers and keeps the
       drive rows among its filters.
     - The sizing study. Not built. Pending.

The reviewer found no fault in the points below. The least DC threshold margin of
each pair at f6 is +46.3 mV (dbuf), +56.8 mV (and2), +47.4 mV (ao21) and +59.3 mV
(maj3), all at ss and 0.4 to 5 mV above f3 (dcth.py). The keeper holds X at
0.9999 VDD or above at ff, 1.95 V, 125 C in all eight cells (keeper.py). The 45
nominal crossings of the drive bench pass at f6, the slowest at sf, 1.6 V, -40 C
(1.94 ns). utd_and2_tw_1 and utd_ao21_tw_1 drivers in place of utd_dbuf_cv_1 pass
there too. Thirty mismatch samples pass at tt and at sf, 1.6 V, -40 C, and twelve
each with and2 twin drivers and with a second input 2 ns late (drive_var.py). In
every passing run the load cell also evaluated.

The project's own runs on the extracted cells agree. ``python3 extracted.py`` on
the netlists of ``make extract`` gives the least DC threshold margins at tt, ss,
ff, sf and fs below, three fingers beside six. X stays above 0.997 VDD over the
keeper hold window in all eight cells in both (results_extracted_f3.txt,
results_extracted_f6.txt).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Pair, f3 / f6 (mV)
     - tt
     - ss
     - ff
     - sf
     - fs
   * - dbuf
     - +99.2 / +103.2
     - +43.6 / +46.6
     - +137.4 / +140.4
     - +148.8 / +151.0
     - +47.7 / +52.9
   * - and2
     - +122.5 / +124.1
     - +56.9 / +58.2
     - +163.7 / +164.8
     - +175.7 / +177.5
     - +65.5 / +68.2
   * - ao21
     - +102.3 / +104.5
     - +46.3 / +48.8
     - +139.5 / +142.5
     - +151.1 / +152.8
     - +51.1 / +54.8
   * - maj3
     - +126.9 / +127.4
     - +60.7 / +61.9
     - +167.5 / +168.5
     - +180.5 / +180.8
     - +68.6 / +71.7

Sign-off's drive rows on the extracted six-finger cells pass at all 45 crossings and
in the 30 samples at ss. Sample 22 of 30 at sf, 1.6 V, -40 C misses (z_min = 0.80).
There the maj3 under test evaluates, but the loading utd_maj3_tw_1 holds its A input,
which is the Z under test, at 0.80 VDD and stays high. In a run of 100 samples at
each of the two corners it was the only miss. drive_maj3_1_mismatch_sf is a listed
miss on signoff/pending.
