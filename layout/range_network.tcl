snap internal

proc rect {layer x1 y1 x2 y2} {
  box values [expr {round(min($x1, $x2) * 200)}] [expr {round(min($y1, $y2) * 200)}] \
    [expr {round(max($x1, $x2) * 200)}] [expr {round(max($y1, $y2) * 200)}]
  paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.26}} {
  set half [expr {$width / 2.0}]
  if {$x1 == $x2} {
    rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
  } else {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
  }
}

proc via {levels x y} {
  foreach level $levels {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [expr {round(($x - $half) * 200)}] [expr {round(($y - $half) * 200)}] \
      [expr {round(($x + $half) * 200)}] [expr {round(($y + $half) * 200)}]
    sky130::via${level}_draw
  }
  if {[lsearch $levels 3] >= 0} {rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
}

proc device {name generator parameters} {
  load $name
  box values 0 0 0 0
  sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
  load range_network
}

proc place {name x y {orientation 0}} {
  getcell $name $orientation child 0 0 parent ${x}um ${y}um
}

proc label_net {name layer x y {index 0}} {
  box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]
  label $name c $layer
  if {$index > 0} {port make $index}
}

load range_network

# device cells
device range_network_rf sky130_fd_pr__res_xhigh_po_0p69 {l 79.32 nx 46 viagl 100 viagr 100}
device range_network_cf10 sky130_fd_pr__cap_mim_m3_1 {w 15.44 l 15.44}
device range_network_cf1 sky130_fd_pr__cap_mim_m3_1 {w 15.72 l 15.72}
device range_network_n10 sky130_fd_pr__nfet_g5v0d10v5 {w 3 l 1 viagl 100}
device range_network_p10 sky130_fd_pr__pfet_g5v0d10v5 {w 6 l 1 viagl 100}
device range_network_n1 sky130_fd_pr__nfet_g5v0d10v5 {w 8 l 1 viagl 100}
device range_network_p1 sky130_fd_pr__pfet_g5v0d10v5 {w 16 l 1 viagl 100}
device range_network_ninv sky130_fd_pr__nfet_g5v0d10v5 {w 0.42 l 0.5 viagl 100}
device range_network_pinv sky130_fd_pr__pfet_g5v0d10v5 {w 0.42 l 0.5 viagl 100}

# resistor array
set array_x 30.0
set array_y 47.0
set pitch 1.17
place range_network_rf $array_x $array_y
proc finger {position} {
  global array_x pitch
  return [expr {$array_x + ($position - 22.5) * $pitch}]
}
set pad_top [expr {$array_y + 40.66}]
set pad_bottom [expr {$array_y - 40.66}]
set guard_left [expr {$array_x - 27.235}]
set guard_right [expr {$array_x + 27.235}]

# positions 0 and 45 are dummies; the 1 meg units sit at 6, 17, 28 and 39
set units_1m {39 28 17 6}
set units_10m {}
for {set position 44} {$position >= 1} {incr position -1} {
  if {[lsearch $units_1m $position] < 0} {lappend units_10m $position}
}

# dummies tied to the guard
foreach pad [list $pad_top $pad_bottom] {
  wire m1 $guard_left $pad [finger 0] $pad 0.6
  wire m1 [finger 45] $pad $guard_right $pad 0.6
}

# 10 meg chain, joined pad to pad
for {set unit 0} {$unit < 39} {incr unit} {
  set from [lindex $units_10m $unit]
  set to [lindex $units_10m [expr {$unit + 1}]]
  set pad [expr {$unit % 2 == 0 ? $pad_bottom : $pad_top}]
  if {abs($from - $to) == 1} {
    wire m1 [finger $from] $pad [finger $to] $pad 0.6
  } else {
    via 1 [finger $from] $pad
    via 1 [finger $to] $pad
    wire m2 [finger $from] $pad [finger $to] $pad 0.36
  }
}

# tracks above and below the array
set track_in [expr {$array_y + 43.4}]
set track_fb10 [expr {$array_y + 44.4}]
set track_fb1 [expr {$array_y + 45.4}]
set track_bottom [expr {$array_y - 43.4}]
proc tap {position pad track} {
  wire m1 [finger $position] $pad [finger $position] $track 0.3
  via 1 [finger $position] $track
}

# 1 meg chain on the tracks
tap 39 $pad_bottom $track_bottom
tap 28 $pad_bottom $track_bottom
wire m2 [finger 39] $track_bottom [finger 28] $track_bottom 0.4
tap 28 $pad_top $track_in
tap 17 $pad_top $track_in
wire m2 [finger 28] $track_in [finger 17] $track_in 0.4
tap 17 $pad_bottom $track_bottom
tap 6 $pad_bottom $track_bottom
wire m2 [finger 17] $track_bottom [finger 6] $track_bottom 0.4

# feedback capacitors
set cap_x 72.0
set cf10_y 83.0
set cf1_y 64.5
place range_network_cf10 $cap_x $cf10_y
place range_network_cf1 $cap_x $cf1_y

# in: both chain heads and the top plates, kept left of the capacitors
set in_via_x 61.0
tap 44 $pad_top $track_in
tap 39 $pad_top $track_in
wire m2 [finger 39] $track_in $in_via_x $track_in 0.4
via {2 3} $in_via_x $track_in
wire m4 $in_via_x $track_in [expr {$cap_x - 8.8}] $track_in 0.6
rect m4 [expr {$cap_x - 9.6}] [expr {$cf1_y - 4.0}] [expr {$cap_x - 8.0}] [expr {$track_in + 0.3}]
label_net in metal4 [expr {$cap_x - 8.8}] [expr {$cf1_y + 10.0}] 3

# fb10 and fb1 leave the bottom plates on the right
set fb10_x [expr {$cap_x + 10.5}]
set fb1_x [expr {$cap_x + 12.5}]
set bus_fb10 28.5
set bus_fb1 27.5
tap 1 $pad_top $track_fb10
wire m2 [finger 1] $track_fb10 $fb10_x $track_fb10 0.4
wire m4 [expr {$cap_x + 8.0}] $cf10_y $fb10_x $cf10_y 0.6
via {2 3} $fb10_x $cf10_y
wire m2 $fb10_x $track_fb10 $fb10_x $bus_fb10
via 2 $fb10_x $bus_fb10
label_net fb10 metal2 $fb10_x [expr {$cf1_y - 12.0}]
tap 6 $pad_top $track_fb1
wire m2 [finger 6] $track_fb1 $fb1_x $track_fb1 0.4
wire m4 [expr {$cap_x + 8.0}] $cf1_y $fb1_x $cf1_y 0.6
via {2 3} $fb1_x $cf1_y
wire m2 $fb1_x $track_fb1 $fb1_x $bus_fb1
via 2 $fb1_x $bus_fb1
label_net fb1 metal2 $fb1_x [expr {$cf1_y - 12.0}]

# buses under the switches
set bus_out 51.0
set bus_sel10 26.5
set bus_sel1 25.5
set bus_vss 24.5
set bus_vdd 23.5
set bus_rng 12.0

# switch and inverter terminals; the guard ring is tapped on its left side
proc terminals {x y width length} {
  return [dict create \
    guard [expr {$x - $length / 2.0 - 0.815}] \
    left [expr {$x - $length / 2.0 - 0.145}] \
    right [expr {$x + $length / 2.0 + 0.145}] \
    gate_top [expr {$y + $width / 2.0 + 0.275}] \
    gate_bottom [expr {$y - $width / 2.0 - 0.275}] \
    beyond_top [expr {$y + $width / 2.0 + 1.6}] \
    beyond_bottom [expr {$y - $width / 2.0 - 1.6}]]
}

proc riser {x y1 y2} {
  via 1 $x $y1
  wire m2 $x $y1 $x $y2
  via 2 $x $y2
}

# transmission gates: fb on the left, out on the right, gate down
set switch_y 40.0
foreach {name x width fb gate supply} [list \
    range_network_n10 90.0 3 $bus_fb10 $bus_sel10 $bus_vss \
    range_network_p10 97.0 6 $bus_fb10 $bus_sel1 $bus_vdd \
    range_network_n1 104.0 8 $bus_fb1 $bus_sel1 $bus_vss \
    range_network_p1 111.0 16 $bus_fb1 $bus_sel10 $bus_vdd] {
  place $name $x $switch_y
  set pin [terminals $x $switch_y $width 1.0]
  riser [dict get $pin guard] $switch_y $supply
  riser [dict get $pin left] $switch_y $fb
  riser [dict get $pin right] $switch_y $bus_out
  wire m1 $x [dict get $pin gate_bottom] $x [dict get $pin beyond_bottom] 0.3
  riser $x [dict get $pin beyond_bottom] $gate
}

# range driver: rng to sel10, sel10 to sel1
set driver_y 17.0
foreach {name x input output supply} [list \
    range_network_ninv 93.5 rng $bus_sel10 $bus_vss \
    range_network_pinv 100.5 rng $bus_sel10 $bus_vdd \
    range_network_ninv 107.5 $bus_sel10 $bus_sel1 $bus_vss \
    range_network_pinv 114.5 $bus_sel10 $bus_sel1 $bus_vdd] {
  place $name $x $driver_y
  set pin [terminals $x $driver_y 0.42 0.5]
  wire m1 [dict get $pin guard] $driver_y [dict get $pin left] $driver_y 0.2
  riser [dict get $pin guard] $driver_y $supply
  riser [dict get $pin right] $driver_y $output
  if {$input eq "rng"} {
    wire m1 $x [dict get $pin gate_bottom] $x [dict get $pin beyond_bottom] 0.3
    riser $x [dict get $pin beyond_bottom] $bus_rng
  } else {
    wire m1 $x [dict get $pin gate_top] $x [dict get $pin beyond_top] 0.3
    wire m1 [expr {$x - 0.5}] [dict get $pin beyond_top] $x [dict get $pin beyond_top] 0.36
    riser [expr {$x - 0.5}] [dict get $pin beyond_top] $input
  }
}

# bus metal
wire m3 90.0 $bus_out 111.8 $bus_out 0.4
wire m3 $fb10_x $bus_fb10 96.5 $bus_fb10 0.4
wire m3 $fb1_x $bus_fb1 110.5 $bus_fb1 0.4
wire m3 89.9 $bus_sel10 114.5 $bus_sel10 0.4
wire m3 96.9 $bus_sel1 115.2 $bus_sel1 0.4
wire m3 $guard_right $bus_vss 106.5 $bus_vss 0.4
wire m3 95.6 $bus_vdd 113.5 $bus_vdd 0.4
wire m3 93.4 $bus_rng 100.6 $bus_rng 0.4

# vss reaches the array guard
via {1 2} $guard_right $bus_vss

# ports and probed nets
label_net vdd metal3 104.0 $bus_vdd 1
label_net vss metal3 70.0 $bus_vss 2
label_net out metal3 100.0 $bus_out 4
label_net rng metal3 97.0 $bus_rng 5
label_net sel10 metal3 102.0 $bus_sel10
label_net sel1 metal3 102.0 $bus_sel1

select top cell
gds write range_network.gds
quit -noprompt
