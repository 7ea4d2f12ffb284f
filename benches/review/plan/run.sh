#!/bin/sh
# ------------------------------------------------------------------
# run.sh  regenerates and reruns every review deck of the plan
# ------------------------------------------------------------------

# The decks take the kit from PDK_ROOT (/opt/pdk when it is unset).
set -e
cd "$(dirname "$0")"
for generator in make_case1.py make_case2.py make_case4.py make_case5.py; do
    python3 "$generator"
done
for deck in case1_tt case1_ss case2_tt case2_ss case4_tt case4_ss case5_tt case5_ss \
            case2_probe_all4_tt case2_probe_mix3_tt; do
    ngspice -b "$deck.sp" > "$deck.log" 2>&1
    echo "$deck: $(awk '/Error: meas/ { n++ } END { print n + 0 }' "$deck.log") failed measures"
done
