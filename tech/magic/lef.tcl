# ----------------------------------------------------------------------------
# lef.tcl: write one cell's LEF abstract from its .mag
# ----------------------------------------------------------------------------

set cell   $::env(CELL)
set target $::env(TARGET)
load $cell
select top cell
lef write $target
quit -noprompt
