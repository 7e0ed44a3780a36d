# usage: tclsh scripts/record.tcl MODELDIR RECORDDIR PLOTDIR RESULT
# MODELDIR is the model bench's tt run folder, with model.params and doupatch.osdi

lassign $argv modeldir recorddir plotdir result
if {$result eq ""} {
    puts stderr "usage: tclsh scripts/record.tcl MODELDIR RECORDDIR PLOTDIR RESULT"
    exit 1
}
set root [pwd]
source $root/benches/run.tcl
set summary [open $result w]
puts $summary "# written by make record (tclsh scripts/record.tcl $argv)"

proc note {message} {
    global summary
    set line "record [clock format [clock seconds] -format %H:%M:%S]: $message"
    puts $line
    puts $summary $line
    flush stdout
    flush $summary
}

proc fail {message} {
    note "failed: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    return [slurp $path]
}

# protocol
set quiet 1.0
set width 20e-3
set period 50e-3
set pulses 20
set stop [format %g [expr {$quiet + $pulses*$period}]]
set step 5e-6

# model card and figures of the model run
set card [string trim [need $modeldir/model.params]]
set log [need $modeldir/command.log]
foreach name {in_white_fa2hz in_flicker_fa2 in_rms_pa bw_10m_khz} {
    set figure($name) [figure $log $name "the model run in $modeldir"]
}
set white [expr {$figure(in_white_fa2hz)*1e-30}]
set flicker [expr {$figure(in_flicker_fa2)*1e-30}]
set card [regsub {\ytc=0\y} $card {tc=1}]
if {![string match "*tc=1*" $card]} {
    fail "the model card has no tc=0 to turn on"
}
note "model card of the tt run, coefficient on: $card"

# noise sections
# a held gaussian of sigma over step has the one-sided density 2 sigma^2 step;
# lorentzians of density 2 Sf ln(r)/(pi fk), spaced by r, sum to Sf/f. Each
# lorentzian is a noise current on 1 Mohm and its capacitor, read by a 1 uS
# transconductance, because a trrandom voltage source ends ngspice's transient
set sections [format "inw 0 in dc 0 trrandom(2 %g 0 %.6g 0)\n" $step [expr {sqrt($white/(2*$step))}]]
set ratio [expr {sqrt(10.0)}]
for {set k 0} {$k < 9} {incr k} {
    set corner [expr {0.3*pow($ratio, $k)}]
    set density [expr {2*$flicker*log($ratio)/(acos(-1)*$corner)}]
    append sections [format "ifn%d 0 fn%d dc 0 trrandom(2 %g 0 %.6g 0)\n" $k $k $step [expr {sqrt($density/(2*$step))}]]
    append sections "rfn$k fn$k 0 1meg\n"
    append sections [format "cfn%d fn%d 0 %.6g\n" $k $k [expr {1/(2*acos(-1)*1e6*$corner)}]]
    append sections "gfn$k 0 in fn$k 0 1u\n"
}

file mkdir $recorddir $plotdir
set header [regexp -all -inline -line {^\.(?:param|temp).*$} [need $modeldir/header.spice]]
foreach {label leak seed} {noleak 1e15 1 leak 100meg 2} {
    set folder $recorddir/$label
    file mkdir $folder
    file delete -- $folder/record.raw
    file copy -force $modeldir/doupatch.osdi $folder/doupatch.osdi
    file copy -force $root/benches/record.sp $folder/record.sp
    spill $folder/noise.spice $sections
    spill $folder/record.params [join [concat $header [list \
        ".options seed=$seed" \
        $card \
        ".param quiet=$quiet width=$width period=$period pulses=$pulses rleak=$leak"]] "\n"]\n
    note "$label: ngspice, $stop s at $step s steps"
    ngspice_run $folder record "-D step=$step -D stop=$stop"
    note "$label: done"
}

note "fit and noise"
set tauf [expr {1/(2*acos(-1)*$figure(bw_10m_khz)*1e3)}]
set status [catch {exec python3 $root/measure/record.py --tauf $tauf --expect $figure(in_rms_pa) \
        --quiet $quiet --width $width --period $period --pulses $pulses \
        --data $recorddir/record.txt \
        noleak=$recorddir/noleak/record.raw leak=$recorddir/leak/record.raw 2>@1} output]
foreach line [split [string trim $output] "\n"] {
    note $line
}
if {$status} {
    fail "the record's measurement failed"
}

note "plot"
set script [string map [list @OUT@ $plotdir/record.png @DATA@ $recorddir/record.txt] {
set terminal pngcairo size 640,400 font ",10"
set output "@OUT@"
set grid
set title "model cell, average of the 10 mV pulses of the record, tt, model"
set xlabel "time after the pulse onset (ms)"
set ylabel "current into the cell (pA)"
set xrange [-0.5:5]
set yrange [-100:1200]
plot "@DATA@" using ($1*1e3):2 with lines title "no leak", "" using ($1*1e3):3 with lines title "100 Mohm leak"
}]
if {[catch {exec gnuplot << $script} result]} {
    fail "gnuplot: $result"
}
note "wrote $plotdir/record.png"
