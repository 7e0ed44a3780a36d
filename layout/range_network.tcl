snap internal

proc wire {layer x1 y1 x2 y2 {width 0.26}} {
  set half [expr {$width / 2.0}]
  box values [expr {min($x1, $x2) - $half}]um [expr {min($y1, $y2) - $half}]um \
    [expr {max($x1, $x2) + $half}]um [expr {max($y1, $y2) + $half}]um
  paint $layer
}

proc via {levels x y} {
  foreach level $levels {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::via${level}_draw
  }
  if {3 in $levels} {wire m3 $x $y $x $y 0.5}
}

# device cells
foreach {name generator parameters} {
  range_network_rf sky130_fd_pr__res_xhigh_po_0p69 {l 79.32 nx 46 viagl 100 viagr 100}
  range_network_cf10 sky130_fd_pr__cap_mim_m3_1 {w 15.44 l 15.44}
  range_network_cf1 sky130_fd_pr__cap_mim_m3_1 {w 15.72 l 15.72}
  range_network_n10 sky130_fd_pr__nfet_g5v0d10v5 {w 3 l 1 viagl 100}
  range_network_p10 sky130_fd_pr__pfet_g5v0d10v5 {w 6 l 1 viagl 100}
  range_network_n1 sky130_fd_pr__nfet_g5v0d10v5 {w 8 l 1 viagl 100}
  range_network_p1 sky130_fd_pr__pfet_g5v0d10v5 {w 16 l 1 viagl 100}
  range_network_ninv sky130_fd_pr__nfet_g5v0d10v5 {w 0.42 l 0.5 viagl 100}
  range_network_pinv sky130_fd_pr__pfet_g5v0d10v5 {w 0.42 l 0.5 viagl 100}
} {
  load $name
  box values 0 0 0 0
  sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}
load range_network

# resistor array
set array_x 30.0
set array_y 47.0
getcell range_network_rf child 0 0 parent ${array_x}um ${array_y}um
for {set position 0} {$position < 46} {incr position} {
  set finger($position) [expr {$array_x + ($position - 22.5) * 1.17}]
}
set pad_top [expr {$array_y + 40.66}]
set pad_bottom [expr {$array_y - 40.66}]
set guard_left [expr {$array_x - 27.235}]
set guard_right [expr {$array_x + 27.235}]

# positions 0 and 45 are dummies; the 1 meg units sit at 6, 17, 28 and 39
set units_1m {39 28 17 6}
set units_10m {}
for {set position 44} {$position >= 1} {incr position -1} {
  if {$position ni $units_1m} {lappend units_10m $position}
}

# dummies tied to the guard
foreach pad [list $pad_top $pad_bottom] {
  wire m1 $guard_left $pad $finger(0) $pad 0.6
  wire m1 $finger(45) $pad $guard_right $pad 0.6
}

# 10 meg chain, joined pad to pad
for {set unit 0} {$unit < 39} {incr unit} {
  set from [lindex $units_10m $unit]
  set to [lindex $units_10m [expr {$unit + 1}]]
  set pad [expr {$unit % 2 == 0 ? $pad_bottom : $pad_top}]
  if {abs($from - $to) == 1} {
    wire m1 $finger($from) $pad $finger($to) $pad 0.6
  } else {
    via 1 $finger($from) $pad
    via 1 $finger($to) $pad
    wire m2 $finger($from) $pad $finger($to) $pad 0.36
  }
}

# taps from the pads to the tracks above and below the array
set track_in [expr {$array_y + 43.4}]
set track_fb10 [expr {$array_y + 44.4}]
set track_fb1 [expr {$array_y + 45.4}]
set track_bottom [expr {$array_y - 43.4}]
foreach {position pad track} [list \
    44 $pad_top $track_in 39 $pad_top $track_in 1 $pad_top $track_fb10 \
    28 $pad_top $track_in 17 $pad_top $track_in 6 $pad_top $track_fb1 \
    39 $pad_bottom $track_bottom 28 $pad_bottom $track_bottom \
    17 $pad_bottom $track_bottom 6 $pad_bottom $track_bottom] {
  wire m1 $finger($position) $pad $finger($position) $track 0.3
  via 1 $finger($position) $track
}

# 1 meg chain on the tracks
wire m2 $finger(39) $track_bottom $finger(28) $track_bottom 0.4
wire m2 $finger(28) $track_in $finger(17) $track_in 0.4
wire m2 $finger(17) $track_bottom $finger(6) $track_bottom 0.4

# feedback capacitors
set cap_x 72.0
set cf10_y 83.0
set cf1_y 64.5
getcell range_network_cf10 child 0 0 parent ${cap_x}um ${cf10_y}um
getcell range_network_cf1 child 0 0 parent ${cap_x}um ${cf1_y}um

# in: both chain heads and the top plates, kept left of the capacitors
set in_via_x 61.0
wire m2 $finger(39) $track_in $in_via_x $track_in 0.4
via {2 3} $in_via_x $track_in
wire m4 $in_via_x $track_in [expr {$cap_x - 8.8}] $track_in 0.6
wire m4 [expr {$cap_x - 8.8}] [expr {$cf1_y - 3.2}] [expr {$cap_x - 8.8}] [expr {$track_in - 0.5}] 1.6

# fb10 and fb1 leave the bottom plates on the right
set fb10_x [expr {$cap_x + 10.5}]
set fb1_x [expr {$cap_x + 12.5}]
set bus_fb10 28.5
set bus_fb1 27.5
wire m2 $finger(1) $track_fb10 $fb10_x $track_fb10 0.4
wire m4 [expr {$cap_x + 8.0}] $cf10_y $fb10_x $cf10_y 0.6
via {2 3} $fb10_x $cf10_y
wire m2 $fb10_x $track_fb10 $fb10_x $bus_fb10
via 2 $fb10_x $bus_fb10
wire m2 $finger(6) $track_fb1 $fb1_x $track_fb1 0.4
wire m4 [expr {$cap_x + 8.0}] $cf1_y $fb1_x $cf1_y 0.6
via {2 3} $fb1_x $cf1_y
wire m2 $fb1_x $track_fb1 $fb1_x $bus_fb1
via 2 $fb1_x $bus_fb1

# buses under the switches
set bus_out 51.0
set bus_sel10 26.5
set bus_sel1 25.5
set bus_vss 24.5
set bus_vdd 23.5
set bus_rng 12.0
wire m3 90.0 $bus_out 111.8 $bus_out 0.4
wire m3 $fb10_x $bus_fb10 96.5 $bus_fb10 0.4
wire m3 $fb1_x $bus_fb1 110.5 $bus_fb1 0.4
wire m3 89.9 $bus_sel10 114.5 $bus_sel10 0.4
wire m3 96.9 $bus_sel1 115.2 $bus_sel1 0.4
wire m3 $guard_right $bus_vss 106.5 $bus_vss 0.4
wire m3 95.6 $bus_vdd 113.5 $bus_vdd 0.4
wire m3 93.4 $bus_rng 100.6 $bus_rng 0.4
via {1 2} $guard_right $bus_vss

# transmission gates: guard, fb and gate run down, out runs up
set switch_y 40.0
foreach {name x width fb gate supply} [list \
    range_network_n10 90.0 3 $bus_fb10 $bus_sel10 $bus_vss \
    range_network_p10 97.0 6 $bus_fb10 $bus_sel1 $bus_vdd \
    range_network_n1 104.0 8 $bus_fb1 $bus_sel1 $bus_vss \
    range_network_p1 111.0 16 $bus_fb1 $bus_sel10 $bus_vdd] {
  getcell $name child 0 0 parent ${x}um ${switch_y}um
  set gate_y [expr {$switch_y - $width / 2.0 - 1.6}]
  foreach {column bus} [list [expr {$x - 1.315}] $supply [expr {$x - 0.645}] $fb [expr {$x + 0.645}] $bus_out] {
    via 1 $column $switch_y
    wire m2 $column $switch_y $column $bus
    via 2 $column $bus
  }
  wire m1 $x [expr {$switch_y - $width / 2.0 - 0.275}] $x $gate_y 0.3
  via 1 $x $gate_y
  wire m2 $x $gate_y $x $gate
  via 2 $x $gate
}

# range driver: rng to sel10, sel10 to sel1
set driver_y 17.0
set gate_top [expr {$driver_y + 1.81}]
set gate_bottom [expr {$driver_y - 1.81}]
foreach {name x input output supply} [list \
    range_network_ninv 93.5 $bus_rng $bus_sel10 $bus_vss \
    range_network_pinv 100.5 $bus_rng $bus_sel10 $bus_vdd \
    range_network_ninv 107.5 $bus_sel10 $bus_sel1 $bus_vss \
    range_network_pinv 114.5 $bus_sel10 $bus_sel1 $bus_vdd] {
  getcell $name child 0 0 parent ${x}um ${driver_y}um
  wire m1 [expr {$x - 1.065}] $driver_y [expr {$x - 0.395}] $driver_y 0.2
  foreach {column bus} [list [expr {$x - 1.065}] $supply [expr {$x + 0.395}] $output] {
    via 1 $column $driver_y
    wire m2 $column $driver_y $column $bus
    via 2 $column $bus
  }
  if {$input == $bus_rng} {
    wire m1 $x [expr {$driver_y - 0.485}] $x $gate_bottom 0.3
    set column $x
    set gate_y $gate_bottom
  } else {
    wire m1 $x [expr {$driver_y + 0.485}] $x $gate_top 0.3
    wire m1 [expr {$x - 0.5}] $gate_top $x $gate_top 0.36
    set column [expr {$x - 0.5}]
    set gate_y $gate_top
  }
  via 1 $column $gate_y
  wire m2 $column $gate_y $column $input
  via 2 $column $input
}

# ports and probed nets
foreach {name layer x y index} [list \
    vdd metal3 104.0 $bus_vdd 1 \
    vss metal3 70.0 $bus_vss 2 \
    in metal4 [expr {$cap_x - 8.8}] [expr {$cf1_y + 10.0}] 3 \
    out metal3 100.0 $bus_out 4 \
    rng metal3 97.0 $bus_rng 5 \
    fb10 metal2 $fb10_x [expr {$cf1_y - 12.0}] 0 \
    fb1 metal2 $fb1_x [expr {$cf1_y - 12.0}] 0 \
    sel10 metal3 102.0 $bus_sel10 0 \
    sel1 metal3 102.0 $bus_sel1 0] {
  box values ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
  if {$index > 0} {port make $index}
}

# chain nodes under their schematic names, for benches that check them
for {set unit 0} {$unit < 39} {incr unit} {
  set from [lindex $units_10m $unit]
  set to [lindex $units_10m [expr {$unit + 1}]]
  set y [expr {$unit % 2 == 0 ? $pad_bottom : $pad_top}]
  if {abs($from - $to) == 1} {
    set x [expr {($finger($from) + $finger($to)) / 2.0}]
    set layer metal1
  } else {
    set x $finger($from)
    set layer metal2
  }
  box values ${x}um ${y}um ${x}um ${y}um
  label r10_[expr {$unit + 1}] c $layer
}
foreach {name from to y} [list r1_1 39 28 $track_bottom r1_2 28 17 $track_in r1_3 17 6 $track_bottom] {
  set x [expr {($finger($from) + $finger($to)) / 2.0}]
  box values ${x}um ${y}um ${x}um ${y}um
  label $name c metal2
}

select top cell
gds write range_network.gds
quit -noprompt
