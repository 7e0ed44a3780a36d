set cell [lindex $argv end]

gds read $cell.gds
load $cell
select top cell
expand

# plot pnm colours layers with the display styles, which magic loads only
# with a display: run under xvfb-run with -d XR, or the picture comes out blank
plot pnm $cell.pnm 800
exec sh -c "pnmquant 32 $cell.pnm | pnmtopng -compression 9 > ../../doc/plots/$cell.png" 2>/dev/null
file delete $cell.pnm
quit -noprompt
