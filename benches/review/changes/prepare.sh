#!/bin/sh
# ----------------------------------------------------------------------------
# prepare.sh: netlists of the dbuf pair beside the review scripts
# ----------------------------------------------------------------------------

# Needs `make cdl extract` in the project's root first.
set -e
cd "$(dirname "$0")"
root=../../..
cp "$root/views/cdl/utd_dbuf_tw_1.cdl" "$root/views/cdl/utd_dbuf_cv_1.cdl" .
for form in tw cv; do
    sed "s/^\.subckt utd_dbuf_${form}_1 /.subckt ext_dbuf_${form}_1 /" \
        "$root/build/extracted/utd_dbuf_${form}_1.spice" > "ext_dbuf_${form}_1.spice"
done
