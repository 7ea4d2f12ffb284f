# Review benches

These are the pre-layout ngspice decks and scripts behind the figures of
`doc/design_review.rst`. They are not part of CI or of sign-off, and they are run by
hand. Every deck is written by a Python generator, and every generator takes the head of its
decks from `plan/deckhead.py`. The head loads the kit's combined models from
`$PDK_ROOT/sky130A`. When PDK_ROOT is unset, `/opt/pdk` is used if it holds sky130A, and the
generator stops with a message otherwise. ngspice runs in batch with one thread.

The three folders are listed below.

| Folder | Holds | How to run |
|---|---|---|
| `plan/` | the cases of the second review of the plan (section 3 of the design review). `cells.sp` holds the schematic netlists they use, written from the plan. The `make_case*.py` scripts write the decks, which are not committed | `sh plan/run.sh` writes the decks, runs them and counts failed measures. Each deck's `.log` holds its measures, and `results.md` holds the figures as first run |
| `changes/` | the review of the project's changes (section 5). `cells_extra.cdl` holds and2, or2 and ao21 netlists written from the plan, since those cells are not drawn yet. `run.py` writes and runs the decks of every script | `make cdl extract` in the root, `sh changes/prepare.sh`, then `python3 SCRIPT.py` from `changes/`. Decks and logs land in `changes/decks/` |
| `drive/` | the review of the drive change (section 6) and the threshold and keeper runs on the extracted cells before and after it. `lib.py` writes the cell variants and deck heads for the other scripts | `python3 SCRIPT.py` from `drive/`, as `drive/README.md` lists. Decks and logs land in `drive/decks/` |
