set cell [lindex $argv end]

gds read $cell.gds
load $cell
select top cell
expand

# plot pnm colours layers with the display styles, which magic loads only
# with a display: run under xvfb-run with -d XR, or the picture comes out blank
plot pnm $cell.pnm 800
exec pnmtopng -compression 9 $cell.pnm > ../../doc/plots/$cell.png
file delete $cell.pnm
quit -noprompt
