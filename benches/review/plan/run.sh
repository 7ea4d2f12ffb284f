#!/bin/sh
# ------------------------------------------------------------------
# run.sh  regenerates and reruns every issue 4 deck
# ------------------------------------------------------------------
set -e
cd "$(dirname "$0")"
python3 make_case2.py
python3 make_case4.py
python3 make_case5.py
for deck in case1_tt case1_ss case2_tt case2_ss case4_tt case4_ss case5_tt case5_ss \
            case2_probe_all4_tt case2_probe_mix3_tt; do
    ngspice -b "$deck.sp" > "$deck.log" 2>&1
    echo "$deck: $(awk '/Error: meas/ { n++ } END { print n + 0 }' "$deck.log") failed measures"
done
