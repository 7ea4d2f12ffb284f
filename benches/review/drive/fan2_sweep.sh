#!/bin/sh
# fan2_sweep.sh: fanout of two maj3 twin inputs, pull-up of 3 and 6 fingers
cd "$(dirname "$0")"
for spec in "6 tt 1.8 25" "6 ss 1.6 100" "6 sf 1.8 -40" "6 sf 1.6 25" "6 sf 1.95 -40" \
            "6 tt 1.6 -40" "6 ss 1.6 -40" "6 fs 1.6 -40" "6 ff 1.6 -40" \
            "3 tt 1.8 25" "3 ss 1.6 100"; do
    REVIEW_WORKERS=1 python3 drive_var.py fan2 $spec
done
