set top tia_opamp
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set terminals {}
set risers {}
set obstacles {}

# geometry in um, magic internal grid is 5 nm
proc grid {value} {
  expr {round($value * 200)}
}

proc rect {layer x1 y1 x2 y2} {
  box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
  paint $layer
}

proc square {layer x y size} {
  set half [expr {$size / 2.0}]
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
  square metal1 $x $y 0.32
  square metal2 $x $y 0.32
  square via1 $x $y 0.26
}

proc via2 {x y} {
  square metal2 $x $y 0.38
  square metal3 $x $y 0.38
  square via2 $x $y 0.28
}

proc via3 {x y} {
  square metal3 $x $y 0.40
  square metal4 $x $y 0.40
  square via3 $x $y 0.32
}

proc tap {x y} {
  square mcon $x $y 0.17
  rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
  via1 $x $y
}

proc terminal {net x1 x2 y layer} {
  lappend ::terminals [list $net $x1 $x2 $y $layer]
}

# device cells from the kit generators

proc mos {name kind w l nf} {
  global device nfet pfet top
  set type [expr {$kind eq "n" ? $nfet : $pfet}]
  set parameters [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf]]
  cellname create ${top}_$name
  pushstack ${top}_$name
  sky130::${type}_draw $parameters
  popstack
  set pitch [expr {$l + 0.29}]
  set halfwidth [expr {$nf * $pitch / 2.0 + ($kind eq "n" ? 0.815 : 1.145)}]
  set halfheight [expr {$w / 2.0 + ($kind eq "n" ? 1.06 : 1.485)}]
  set device($name) [dict create kind $kind w $w l $l nf $nf pitch $pitch \
    halfwidth $halfwidth halfheight $halfheight x 0 y 0]
}

proc place {name x y} {
  global device top
  box values [grid $x] [grid $y] [grid $x] [grid $y]
  getcell ${top}_$name child 0 0
  dict set device($name) x $x
  dict set device($name) y $y
}

# devices left to right, tops aligned at y, or bottoms with side bottom
proc row {names left y gap {side top}} {
  global device
  set sign [expr {$side eq "top" ? -1 : 1}]
  set x $left
  foreach name $names {
    set half [dict get $device($name) halfwidth]
    set x [expr {$x + $half}]
    place $name $x [expr {$y + $sign * [dict get $device($name) halfheight]}]
    set x [expr {$x + $half + $gap}]
  }
  return $x
}

proc param {name key} {
  dict get $::device($name) $key
}

proc stripx {name k} {
  expr {[param $name x] + ($k - [param $name nf] / 2.0) * [param $name pitch]}
}

proc fingerx {name j} {
  expr {[param $name x] + ($j + 0.5 - [param $name nf] / 2.0) * [param $name pitch]}
}

proc ringx {name side} {
  if {$side eq "left"} {
    return [expr {[stripx $name 0] - 0.67}]
  }
  expr {[stripx $name [param $name nf]] + 0.67}
}

# source and drain strap in metal2 across the device
proc strap {name net strips y {ring 0}} {
  set left [ringx $name left]
  set right [ringx $name right]
  rect metal2 [expr {$left - 0.16}] [expr {$y - 0.2}] [expr {$right + 0.16}] [expr {$y + 0.2}]
  foreach k $strips {
    via1 [stripx $name $k] $y
  }
  if {$ring} {
    tap $left $y
    tap $right $y
  }
  terminal $net [expr {$left - 0.16}] [expr {$right + 0.16}] $y metal2
}

# gate pads joined in metal1 bars, then a metal2 strap above or below
proc gate {name net fingers side} {
  set w [param $name w]
  set l [param $name l]
  set y [param $name y]
  set offset [expr {[param $name kind] eq "n" ? 0.16 : 0.205}]
  set sign [expr {$side eq "top" ? 1 : -1}]
  set bar1 [expr {$y + $sign * ($w / 2.0 + $offset)}]
  set bar2 [expr {$y + $sign * ($w / 2.0 + 0.70)}]
  set yvia [expr {$y + $sign * ($w / 2.0 + 0.54)}]
  set half [expr {($l - 0.04) / 2.0}]
  set runs {}
  set run {}
  foreach j [lsort -integer $fingers] {
    if {[llength $run] && $j != [lindex $run end] + 1} {
      lappend runs $run
      set run {}
    }
    lappend run $j
  }
  lappend runs $run
  foreach run $runs {
    set x1 [expr {[fingerx $name [lindex $run 0]] - $half}]
    set x2 [expr {[fingerx $name [lindex $run end]] + $half}]
    rect metal1 $x1 [expr {min($bar1, $bar2)}] $x2 [expr {max($bar1, $bar2)}]
    via1 [expr {($x1 + $x2) / 2.0}] $yvia
  }
  set left [expr {[ringx $name left] - 0.16}]
  set right [expr {[ringx $name right] + 0.16}]
  rect metal2 $left [expr {$yvia - 0.2}] $right [expr {$yvia + 0.2}]
  terminal $net $left $right $yvia metal2
}

# dummy finger gate tied to the outer strip beside it
proc dummy {name j} {
  set w [param $name w]
  set l [param $name l]
  set y [param $name y]
  set offset [expr {[param $name kind] eq "n" ? 0.39 : 0.435}]
  set top [expr {$y + $w / 2.0 + $offset}]
  if {$j == 0} {
    set x1 [expr {[stripx $name 0] - 0.115}]
    set x2 [fingerx $name 0]
  } else {
    set x1 [fingerx $name $j]
    set x2 [expr {[stripx $name [param $name nf]] + 0.115}]
  }
  rect metal1 $x1 [expr {$y + $w / 2.0 - 0.4}] $x2 $top
}

# heights of n straps spread over the channel
proc levels {name count} {
  set w [param $name w]
  set pitch [expr {min(2.0, max(0.6, ($w - 0.32) / $count))}]
  set result {}
  for {set i 0} {$i < $count} {incr i} {
    lappend result [expr {[param $name y] + ($i - ($count - 1) / 2.0) * $pitch}]
  }
  return $result
}

# plain device: sources on even strips, drains on odd strips
# nmos bodies off vss reach it through the substrate, so only rings on vss are tapped
proc wire {name drain gatenet source body} {
  set nf [param $name nf]
  set sources {}
  set drains {}
  for {set k 0} {$k <= $nf} {incr k} {
    if {$k % 2} { lappend drains $k } else { lappend sources $k }
  }
  set fingers {}
  for {set j 0} {$j < $nf} {incr j} { lappend fingers $j }
  set bodystrap [expr {[param $name kind] eq "p" && $source ne $body}]
  set heights [levels $name [expr {2 + $bodystrap}]]
  strap $name $source $sources [lindex $heights 0] [expr {$source eq $body}]
  strap $name $drain $drains [lindex $heights 1]
  if {$bodystrap} {
    strap $name $body {} [lindex $heights 2] 1
  }
  gate $name $gatenet $fingers top
}

# common-centroid row: dummy, units of per fingers, dummy
proc centroid {name pattern per tail nets} {
  set nf [param $name nf]
  set tails [list 0 $nf]
  set drains [dict create A {} B {}]
  set gates [dict create A {} B {}]
  for {set k 1} {$k < $nf} {incr k} {
    if {($k - 1) % 2 == 0} {
      lappend tails $k
    } else {
      dict lappend drains [string index $pattern [expr {($k - 1) / $per}]] $k
    }
  }
  for {set j 1} {$j < $nf - 1} {incr j} {
    dict lappend gates [string index $pattern [expr {($j - 1) / $per}]] $j
  }
  set heights [levels $name 3]
  strap $name $tail $tails [lindex $heights 1] 1
  strap $name [lindex [dict get $nets A] 0] [dict get $drains A] [lindex $heights 0]
  strap $name [lindex [dict get $nets B] 0] [dict get $drains B] [lindex $heights 2]
  gate $name [lindex [dict get $nets A] 1] [dict get $gates A] top
  gate $name [lindex [dict get $nets B] 1] [dict get $gates B] bottom
  dummy $name 0
  dummy $name [expr {$nf - 1}]
}

# interleaved mirror row: all gates on swd, drains in the given order
proc mirror {name order} {
  set nf [param $name nf]
  set sources {}
  set drains [dict create swd {} ntail {}]
  set fingers {}
  for {set k 0} {$k <= $nf} {incr k} {
    if {$k % 2} {
      dict lappend drains [lindex $order [expr {$k / 2}]] $k
    } else {
      lappend sources $k
    }
  }
  for {set j 0} {$j < $nf} {incr j} { lappend fingers $j }
  set heights [levels $name 3]
  strap $name vss $sources [lindex $heights 1] 1
  strap $name swd [dict get $drains swd] [lindex $heights 0]
  strap $name ntail [dict get $drains ntail] [lindex $heights 2]
  gate $name swd $fingers top
}

# 40 um plates exceed the generator dialog's 30 um, which only its check enforces
proc mim {name} {
  global top
  set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 40 l 40}]
  cellname create ${top}_$name
  pushstack ${top}_$name
  sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
  popstack
}

# one metal4 trunk a net, at a free height near its terminals
proc trunks {fixed} {
  global terminals trunk
  array set trunk $fixed
  set used {}
  foreach {net y} $fixed { lappend used [expr {round($y - 0.5)}] }
  set heights [dict create]
  set reach [dict create]
  foreach item $terminals {
    lassign $item net x1 x2 y
    dict lappend heights $net $y
    if {![dict exists $reach $net] || $x2 > [dict get $reach $net]} {
      dict set reach $net $x2
    }
  }
  foreach net [dict keys $heights] {
    if {[info exists trunk($net)]} continue
    set list [dict get $heights $net]
    set mean [expr "([join $list +]) / [llength $list].0"]
    # a net with terminals beside the capacitors keeps its trunk below them
    set limit [expr {[dict get $reach $net] > 152 ? 108 : 198}]
    set base [expr {min(round($mean - 0.5), $limit)}]
    for {set step 0} {$step < 400} {incr step} {
      set slot [expr {$base + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
      if {$slot >= 1 && $slot <= $limit && [lsearch $used $slot] < 0} break
    }
    lappend used $slot
    set trunk($net) [expr {$slot + 0.5}]
  }
}

# vertical metal3 from a terminal to its trunk, at the first free place
proc riser {net x1 x2 y layer} {
  global trunk risers obstacles
  set target $trunk($net)
  set bottom [expr {min($y, $target, ($y + $target) / 2.0 - 0.2)}]
  set top [expr {max($y, $target, ($y + $target) / 2.0 + 0.2)}]
  set low [expr {$bottom - 0.3}]
  set high [expr {$top + 0.3}]
  set start [expr {ceil(($x1 + 0.2) / 0.05) * 0.05}]
  for {set x $start} {$x <= $x2 - 0.2} {set x [expr {$x + 0.05}]} {
    set free 1
    foreach other $risers {
      lassign $other ox olow ohigh
      if {abs($ox - $x) < 0.75 && $ohigh > $low && $olow < $high} { set free 0; break }
    }
    foreach block $obstacles {
      lassign $block bx1 by1 bx2 by2 bnet
      if {$bnet ne $net && $x + 0.2 > $bx1 && $x - 0.2 < $bx2 && $high > $by1 && $low < $by2} { set free 0; break }
    }
    if {$free} {
      lappend risers [list $x $low $high $net]
      rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
      if {$layer eq "metal2"} { via2 $x $y }
      via3 $x $target
      return
    }
  }
  error "no room for a riser of $net at $x1 $x2 $y"
}

load $top
tech unlock *
snap internal

# devices
# the tail is split in three cells so that no p-diffusion lies 15 um or more
# from an n-tap (LU.3); ten fingers in one cell fail it
mos xmta p 69 6 4
mos xmtb p 69 6 4
mos xmtc p 69 6 2
mos pair1 p 50 1 18
mos pair2 p 50 1 18
mos xmsw p 50 1 4
mos xmop p 50 0.5 4
mos xmon n 22.5 0.5 4
mos npair1 n 25 1 10
mos npair2 n 25 1 10
mos mirror1 n 8 2 14
mos mirror2 n 8 2 15
mos xm5 p 24 2 2
mos xm6 p 24 2 2
mos xm7 p 20 1 4
mos xm8 p 20 1 4
mos xmf1 p 27 1 1
mos xmab1 p 27 1 1
mos xm9 n 24 2 1
mos xm10 n 24 2 1
mos xm11 n 20 1 2
mos xm12 n 20 1 2
mos xmf2 n 11 1 1
mos xmab2 n 11 1 1
foreach name {mb0 mb1 mb3 mb7 mb10 mb16} { mos $name p 20 2 1 }
mos mb6 p 2 2 1
mos mb14 p 10 1 1
mos mb15 p 16.5 0.5 2
mos mb20 p 10 1 1
mos mb21 p 8 2 1
foreach name {mb2 mb5 mb13 mb19} { mos $name n 8 2 1 }
mos mb4 n 1 2 1
mos mb8 n 10 1 1
mos mb9 n 10 1 1
mos mb11 n 4 1 1
mos mb12 n 15 0.5 1
mos mb17 n 4 1 1
mos mb18 n 4 2 1
mim cc1
mim cc2
load $top

# tail and pmos pair, top row
row {xmta xmtb xmtc} 2 199 2.5
place pair1 92.53 172.5
place pair2 92.53 116.5
row {xmsw} 108.28 199 0
row {xmop} 138.83 199 0
place xmon 141.5 130.69

# nmos pair and switch mirror, bottom left
place npair1 13.27 47.68
place npair2 13.27 19.06
row {mirror1} 30 60 0
row {mirror2} 30 48.38 0

# summing stage
row {xm5 xm6 xm7 xm8 xmf1 xmab1} 2 123 2.5
row {xm9 xm10 xm11 xm12 xmf2 xmab2} 30 2 1.5 bottom

# references, right
row {mb2 mb5 mb13 mb19 mb4 mb8 mb9 mb11 mb12 mb17 mb18} 115 2 1.5 bottom
row {mb0 mb1 mb3 mb7 mb10 mb16 mb6 mb14 mb15 mb20 mb21} 115 105 2.5

# miller capacitors beside the output stage
box values [grid 176] [grid 175.5] [grid 176] [grid 175.5]
getcell ${top}_cc1 child 0 0
box values [grid 176] [grid 131.5] [grid 176] [grid 131.5]
getcell ${top}_cc2 child 0 0

# unrelated metal3 keeps 1.34 um off the plates (capm.11)
lappend obstacles {153.6 109.9 198.4 197.1 none}

# isolated p-well of the nmos pair
box values [grid 3] [grid 2.5] [grid 23.54] [grid 64.24]
sky130::mvdeep_nwell_draw
set ringy [expr {64.24 + 0.03}]
rect metal2 4 [expr {$ringy - 0.2}] 22.5 [expr {$ringy + 0.2}]
foreach x {5 9 13 17 21} { tap $x $ringy }
terminal vdd 4 22.5 $ringy metal2

# device nets
foreach name {xmta xmtb xmtc} { wire $name ptail ibias vdd vdd }
centroid pair1 ABBA 4 ptail {A {c2 inp} B {c1 inn}}
centroid pair2 BAAB 4 ptail {A {c2 inp} B {c1 inn}}
wire xmsw swd vsw ptail ptail
wire xmop out gp vdd vdd
wire xmon out gn vss vss
centroid npair1 ABBA 2 ntail {A {a2 inp} B {a1 inn}}
centroid npair2 BAAB 2 ntail {A {a2 inp} B {a1 inn}}
mirror mirror1 {ntail swd ntail swd ntail swd ntail}
mirror mirror2 {swd ntail swd ntail swd ntail swd ntail}
wire xm5 a1 b1 vdd vdd
wire xm6 a2 b1 vdd vdd
wire xm7 b1 vcp a1 vdd
wire xm8 gp vcp a2 vdd
wire xmf1 d1 vfp b1 vdd
wire xmab1 gn vabp gp vdd
wire xm9 c1 d1 vss vss
wire xm10 c2 d1 vss vss
wire xm11 d1 vcn c1 vss
wire xm12 gn vcn c2 vss
wire xmf2 b1 vfn d1 vss
wire xmab2 gp vabn gn vss
wire mb0 ibias ibias vdd vdd
wire mb1 vbn ibias vdd vdd
wire mb2 vbn vbn vss vss
wire mb3 vcn ibias vdd vdd
wire mb4 vcn vcn vss vss
wire mb5 vcp vbn vss vss
wire mb6 vcp vcp vdd vdd
wire mb7 vsw ibias vdd vdd
wire mb8 vsw vsw sw1 vss
wire mb9 sw1 vsw vss vss
wire mb10 vabn ibias vdd vdd
wire mb11 vabn vabn abn1 vss
wire mb12 abn1 abn1 vss vss
wire mb13 vabp vbn vss vss
wire mb14 vabp vabp abp1 vdd
wire mb15 abp1 abp1 vdd vdd
wire mb16 vfn ibias vdd vdd
wire mb17 vfn vfn fn1 vss
wire mb18 fn1 fn1 vss vss
wire mb19 vfp vbn vss vss
wire mb20 vfp vfp fp1 vdd
wire mb21 fp1 fp1 vdd vdd

# bottom plates reach out to the left in metal3
rect metal3 147 156.8 155.6 157.2
lappend obstacles {146.7 156.5 155.9 157.5 a2}
terminal a2 147 149.2 157 metal3
rect metal3 149.9 112.3 155.6 112.7
lappend obstacles {149.6 112 155.9 113 c2}
terminal c2 149.9 152.9 112.5 metal3

# top plates joined in metal4, out trunk between the capacitors
rect metal4 165 151 175 156

# trunks and risers, narrow straps first
trunks {out 153.5}
foreach item [lsort -command {apply {{a b} {
  expr {([lindex $a 2] - [lindex $a 1]) < ([lindex $b 2] - [lindex $b 1]) ? -1 : 1}
}}} $terminals] {
  riser {*}$item
}
set spans [dict create]
foreach item $risers {
  lassign $item x low high net
  dict lappend spans $net $x
}
foreach net [dict keys $spans] {
  set xs [lsort -real [dict get $spans $net]]
  set x1 [lindex $xs 0]
  set x2 [lindex $xs end]
  if {$net eq "out"} { set x2 170 }
  rect metal4 [expr {$x1 - 0.2}] [expr {$trunk($net) - 0.2}] [expr {$x2 + 0.2}] [expr {$trunk($net) + 0.2}]
  dict set spans $net [list $x1 $x2]
}

# labels
set index 0
foreach net {vdd vss inp inn out ibias ptail ntail vsw swd} {
  lassign [dict get $spans $net] x1 x2
  set x [expr {round(($x1 + $x2) / 0.1) * 0.05}]
  box values [grid $x] [grid $trunk($net)] [grid $x] [grid $trunk($net)]
  label $net c metal4
  if {$index < 6} {
    port make [incr index]
  }
}

select top cell
gds write $top.gds
quit -noprompt
