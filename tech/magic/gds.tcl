# ----------------------------------------------------------------------------
# gds.tcl: write one cell's GDS from its .mag
# ----------------------------------------------------------------------------

set cell   $::env(CELL)
set target $::env(TARGET)
load $cell
select top cell
gds write $target
quit -noprompt
