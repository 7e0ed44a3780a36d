# benches/channel_open.spice must hold ip/doupatch.spice line for line, with
# tia_opamp's output on tia_drv; exits 1 where the two differ
source [file join [file dirname [info script]] .. benches run.tcl]

proc body {path name} {
    set kept {}
    set inside 0
    foreach line [split [slurp $path] "\n"] {
        set line [string trim $line]
        if {[string match ".subckt $name *" $line]} {
            set inside 1
        } elseif {$inside && [string match ".ends*" $line]} {
            return $kept
        } elseif {$inside && $line ne ""} {
            lappend kept $line
        }
    }
    puts "open_copy: no subcircuit $name in $path"
    exit 1
}

set channel [body ip/doupatch.spice doupatch]
set open [body benches/channel_open.spice doupatch_open]
set expected {}
foreach line $channel {
    if {[string match "xtia *" $line]} {
        if {[regsub { in tia_out ibias_tia } $line { in tia_drv ibias_tia } line] != 1} {
            puts "open_copy: the tia_opamp line of ip/doupatch.spice has changed: $line"
            exit 1
        }
    }
    lappend expected $line
}
set copy [lrange $open 0 [expr {[llength $expected] - 1}]]
if {$copy ne $expected} {
    foreach want $expected have $copy {
        if {$want ne $have} {
            puts "open_copy: benches/channel_open.spice has \"$have\" where ip/doupatch.spice gives \"$want\""
        }
    }
    exit 1
}
puts "open_copy: benches/channel_open.spice follows ip/doupatch.spice"
