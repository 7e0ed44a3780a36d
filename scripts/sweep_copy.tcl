# usage: tclsh scripts/sweep_copy.tcl SPEC DEST CORNER CONSOLE HEADER
# copies one signoff sim of a sweep bench at one corner: its figures table,
# its console output, and from each run's log the printed figures, the curve
# lines, errors and warnings (repeats counted), never raw files

lassign $argv spec dest corner console header
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh scripts/sweep_copy.tcl SPEC DEST CORNER CONSOLE HEADER"
    exit 2
}
file mkdir $dest

# results of an earlier sweep at this corner must not pass for this one's
foreach old [glob -nocomplain -type f [file join $dest $corner.*] [file join $dest ${corner}_*.log]] {
    file delete -- $old
}

source [file join [pwd] benches run.tcl]

proc headed {path header text} {
    spill $path "$header\n\n$text"
}

headed [file join $dest $corner.signoff.txt] $header [slurp $console]

set table [file join $spec table.md]
if {[file exists $table]} {
    headed [file join $dest $corner.table.md] $header [slurp $table]
} else {
    headed [file join $dest $corner.table.md] $header "no figures table: the simulation wrote none\n"
}

# runs of this corner: CORNER or CORNER_NAME_VALUE...
set runs {}
foreach folder [glob -nocomplain -type d [file join $spec * *]] {
    set name [file tail $folder]
    if {$name eq $corner || [string match ${corner}_* $name]} {
        lappend runs $folder
    }
}

foreach folder [lsort $runs] {
    set name [file tail $folder]
    set kept {}
    set counts [dict create]
    set order {}
    # a command bench prints its own figures; a deck's are in ngspice's log
    if {[file exists [file join $folder command.log]]} {
        set log [file join $folder command.log]
        set kept [split [string trimright [slurp $log] \n] \n]
    } elseif {[file exists [file join $folder run.log]]} {
        set log [file join $folder run.log]
        foreach line [split [slurp $log] \n] {
            set line [string trimright $line]
            if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_.]*\s*=\s*\S} $line]
                    || [regexp {^(vclamp|vcm|command) } $line]} {
                lappend kept $line
            } elseif {[regexp -nocase {error|warning|fatal|abort|fail|transient op} $line]} {
                set line [string trim $line]
                if {![dict exists $counts $line]} {
                    lappend order $line
                    dict set counts $line 0
                }
                dict incr counts $line
            }
        }
        foreach line $order {
            set count [dict get $counts $line]
            if {$count > 1} {
                lappend kept "$line (x$count)"
            } else {
                lappend kept $line
            }
        }
    } else {
        set log none
        set kept [list "no log in $folder"]
    }
    # which netlist each cell came from, as signoff wrote it
    set cells {}
    if {[file exists [file join $folder cells.spice]]} {
        foreach line [split [slurp [file join $folder cells.spice]] \n] {
            if {[regexp {^\* (\w+)(, .*)?$} $line -> cell how] && $cell ne "The"} {
                lappend cells "$cell[expr {$how eq "" ? " (schematic)" : $how}]"
            }
        }
    }
    headed [file join $dest $name.log] "$header\ncells: [join $cells {; }]\nlog: [file tail $log] of run $name, figures, curve lines, errors and warnings" \
        [join $kept \n]\n
}
