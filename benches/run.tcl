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
