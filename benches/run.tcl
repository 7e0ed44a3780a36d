proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spill {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# error lines of an ngspice log; batch ngspice can exit 0 after any of them
proc ngspice_errors {log} {
    return [regexp -all -inline -line -nocase {^\s*(?:error|fatal)\y.*$|^.*(?:simulation\(s\) aborted|interrupted due to error|timestep too small|out of range for|no such command|unable to open|undefined parameter).*$} $log]
}

# a "name = value" figure from a log; the caller's fail ends the run without it
proc figure {log name source} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        fail "$source printed no $name"
    }
    return $value
}

# runs ngspice on FOLDER/NAME.sp and returns its log; the caller's fail ends
# the run on any error
proc ngspice_run {folder name {flags ""}} {
    file delete -- $folder/$name.log
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $flags $name.sp > $name.log 2>&1"}]
    set log [slurp $folder/$name.log]
    set errors [ngspice_errors $log]
    foreach line $errors {
        puts "error: ngspice: [string trim $line]"
    }
    if {$status} {
        fail "ngspice exited with an error on $name.sp, see $folder/$name.log"
    }
    if {[llength $errors]} {
        fail "ngspice reported errors on $name.sp, see $folder/$name.log"
    }
    return $log
}

# a bench file with the project root written in and its includes from
# benches/ inlined, for decks that ngspice reads outside signoff
proc inline {path} {
    global root
    set text [string map [list {$ROOT} $root {${ROOT}} $root] [slurp $path]]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file] && [string match $root/benches/* $file]} {
            lappend lines [string trimright [inline $file] "\n"]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}
