# run from the project root after make layout:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/layout_plot_tia.tcl

set cell tia_opamp
set size 800
set colors {
  dnwell {205 205 240}
  nwell {225 225 175}
  diff {70 170 70}
  poly {210 50 50}
  metal1 {70 70 215}
  metal2 {185 70 185}
  metal3 {40 155 175}
  metal4 {235 145 35}
  mimcap {120 80 40}
}

# magic's own pnm plot comes out blank without a display, so the flat cell is drawn here
proc family {layer} {
  switch -glob -- $layer {
    dnwell { return dnwell }
    nwell { return nwell }
    *mos* - poly* { return poly }
    *diff* { return diff }
    metal1 - metal2 - metal3 - metal4 { return $layer }
    mimcap* { return mimcap }
  }
  return ""
}

# flat copy in build
gds read build/layout/$cell.gds
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
save build/layout/${cell}_flat

# rectangles by layer family
set rects [dict create]
set layer ""
set file [open build/layout/${cell}_flat.mag]
while {[gets $file line] >= 0} {
  if {[regexp {^<< (\S+) >>} $line -> name]} {
    set layer [family $name]
  } elseif {$layer ne "" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
    dict lappend rects $layer [list $x1 $y1 $x2 $y2]
  }
}
close $file

# bounds and scale
set all {}
dict for {layer list} $rects { lappend all {*}$list }
set xmin [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]]
set ymin [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]]
set xmax [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]]
set ymax [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]
set scale [expr {($size - 1) / double(max($xmax - $xmin, $ymax - $ymin))}]
set width [expr {int(($xmax - $xmin) * $scale) + 1}]
set height [expr {int(($ymax - $ymin) * $scale) + 1}]

# layers blended half over what lies below
set pixels [lrepeat [expr {$width * $height * 3}] 255]
dict for {layer color} $colors {
  if {![dict exists $rects $layer]} continue
  lassign $color red green blue
  set mask [dict create]
  foreach r [dict get $rects $layer] {
    lassign $r x1 y1 x2 y2
    set column1 [expr {int(($x1 - $xmin) * $scale)}]
    set column2 [expr {max($column1, int(($x2 - $xmin) * $scale) - 1)}]
    set row1 [expr {$height - 1 - max(int(($y1 - $ymin) * $scale), int(($y2 - $ymin) * $scale) - 1)}]
    set row2 [expr {$height - 1 - int(($y1 - $ymin) * $scale)}]
    for {set row $row1} {$row <= $row2} {incr row} {
      for {set column $column1} {$column <= $column2} {incr column} {
        dict set mask [expr {($row * $width + $column) * 3}] 1
      }
    }
  }
  foreach index [dict keys $mask] {
    lset pixels $index [expr {([lindex $pixels $index] + $red) / 2}]
    lset pixels [expr {$index + 1}] [expr {([lindex $pixels [expr {$index + 1}]] + $green) / 2}]
    lset pixels [expr {$index + 2}] [expr {([lindex $pixels [expr {$index + 2}]] + $blue) / 2}]
  }
}

# binary ppm, then png
set file [open build/layout/$cell.ppm wb]
puts -nonewline $file "P6\n$width $height\n255\n"
puts -nonewline $file [binary format c* $pixels]
close $file
exec convert build/layout/$cell.ppm -colors 64 -strip doc/plots/$cell.png
quit -noprompt
