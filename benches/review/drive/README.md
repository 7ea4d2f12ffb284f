# Review of the drive change

## 1. Decks and models

Every deck is written by a Python script in this folder and run by ngspice in batch,
one thread per run and at most three runs at once (`lib.py`). The head loads the
kit's combined models (`sky130.lib.spice`, corners tt ss ff sf fs, or CORNER_mm with
`.option seed=N` for mismatch, seeds 1 to 30). The cells are the committed CDL
netlists of `views/cdl`, with the output pull-up redrawn as N parallel
pfet_01v8_hvt fingers of 1.0 / 0.15 um (`cells/cells_fN.cdl`). The kit's clkbuf_4 is
copied from the kit's SPICE netlist. Decks and logs are written to `decks/`.

## 2. Scripts

The scripts and the result files they wrote are listed below.

| Script | Run as | Result |
|---|---|---|
| drive.py | `python3 drive.py F:CORNER:VDD:TEMP[:SEED] ...` (change C deck with a header) | results_drive_f6_nominal.txt, results_drive_f4.txt |
| drive_var.py | `python3 drive_var.py VARIANT F CORNER VDD TEMP [SEED ...]`, variants base, and2tw, ao21tw, fan2, late2, late5 | results_mm_*.txt |
| fan2_sweep.sh | `sh fan2_sweep.sh` (two maj3 twin inputs on each driver) | results_fan2.txt |
| dcth.py | `python3 dcth.py 3,6` (slow ramp after a real precharge, every noisy-input case, five corners) | results_dcth.txt |
| delay.py | `python3 delay.py 3,6 tt,ss` | results_delay.txt |
| keeper.py | `python3 keeper.py 3,6` (ff, 1.95 V, 125 C, 1 us) | results_keeper.txt |
| precharge.py | `python3 precharge.py 3,6 tt,ss`, then `python3 precharge.py 6,3 ss maj3_tw,dbuf_cv 450,500,550,600,650,700,800,900` | results_precharge.txt, results_precharge_ss_long.txt |
| budget_dcth.py, budget_load.py | `python3 budget_dcth.py`, `python3 budget_load.py` (CPU of one threshold deck and of a model load) | printed |

Note that the first precharge run stopped its transient at 14 ns, so widths above
500 ps were not measured there. The "None" of maj3_tw at ss in results_precharge.txt
is that artefact, and results_precharge_ss_long.txt holds the rerun.

## 3. Extracted cells

`extracted.py` measures the DC threshold margin of each pair (slow ramp after a real
precharge, every noisy-input case, least over the cases, five corners) and the keeper
hold at ff, 1.95 V, 125 C on the extracted netlists that `make extract` writes. It runs as
`python3 extracted.py NETLIST_FOLDER DECK_FOLDER` from this folder, with the decks in
DECK_FOLDER. results_extracted_f3.txt holds its figures for the three-finger cells of
commit 0855c69 and results_extracted_f6.txt those for the six-finger cells.

## 4. Sign-off copy

The change C runs under sign-off used a scratch copy of the project, not kept, with the
three corners of change B and the change C bench and row added to signoff/utd.toml and
views/cdl copied to build/cdl. It served for `signoff validate signoff/utd.toml`,
`signoff run signoff/utd.toml --only liberty,logic -v` and `signoff sim signoff/utd.toml
drive_maj3_1 --corner sf --schematic --at vdd=1.6 --at temp=-40`, with and without
`may_fail`.
