# Review benches

These are the pre-layout ngspice decks and scripts behind the figures of
`doc/design_review.rst`. They are not part of CI or of sign-off, and they were run once by
hand. Every deck loads the kit's combined models from `/opt/pdk` and runs ngspice in batch
with one thread.

| Folder | Holds | How to run |
|---|---|---|
| `plan/` | the cases of the second review of the plan (sections 3 and 4 of the design review); `cells.sp` holds the schematic netlists they use, written from the plan | `sh plan/run.sh`, then read each `.log`; `results.md` holds the figures as first run |
| `changes/` | the review of the project's changes (section 5); `cells_extra.cdl` holds and2, or2 and ao21 netlists written from the plan, since those cells are not drawn yet | `make cdl extract` in the root, `sh changes/prepare.sh`, then `python3 changes/SCRIPT.py` from `changes/`; decks land in `changes/decks/` |
