# usage: tclsh scripts/plots.tcl SIMDIR PLOTDIR
# draws the datasheet curves from the wrdata files of the tt bench runs

lassign $argv simdir plotdir
if {$simdir eq "" || $plotdir eq ""} {
    puts stderr "usage: tclsh scripts/plots.tcl SIMDIR PLOTDIR"
    exit 1
}

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        puts stderr "missing data file $path"
        exit 1
    }
    return $path
}

set startup [need $simdir.startup/spec/startup/tt/startup_fast.txt]
set slow [need $simdir.startup/spec/startup/tt/startup_slow.txt]
set ac10 [need $simdir.ac/spec/ac/tt/ac_10m.txt]
set ac1 [need $simdir.ac/spec/ac/tt/ac_1m.txt]
set noleak [need $simdir.cell/spec/cell/tt/cell_noleak.txt]
set leak [need $simdir.cell/spec/cell/tt/cell_leak.txt]
set spectrum [need $simdir.noise/spec/noise/tt/spectrum.txt]

# gm against common mode from the committed make sweep logs
file mkdir build/plots
foreach corner {tt ss_cold ff_hot} {
    set file [open [need doc/sweeps/sweep_gm/$corner.log]]
    set points [regexp -all -inline -line {^vcm (\S+) gm_rel (\S+)$} [read $file]]
    close $file
    if {[llength $points] < 30} {
        puts stderr "doc/sweeps/sweep_gm/$corner.log holds too few gm points"
        exit 1
    }
    set file [open build/plots/gm_$corner.txt w]
    foreach {line vcm gm} $points {
        puts $file "$vcm $gm"
    }
    close $file
}

# command feedthrough against vclamp, 10 Mohm range, from the clamp sweep
foreach corner {tt ss_cold ff_hot} {
    set file [open [need doc/sweeps/sweep_clamp/${corner}_rng_0.log]]
    set points [regexp -all -inline -line {^vclamp (\S+) err_mv (\S+) ft_pa (\S+) } [read $file]]
    close $file
    if {[llength $points] < 4*20} {
        puts stderr "doc/sweeps/sweep_clamp/${corner}_rng_0.log holds too few feedthrough points"
        exit 1
    }
    set file [open build/plots/feedthrough_$corner.txt w]
    foreach {line vclamp error feedthrough} $points {
        puts $file "$vclamp $error $feedthrough"
    }
    close $file
}

set script [string map [list @DIR@ $plotdir @STARTUP@ $startup @SLOW@ $slow \
    @AC10@ $ac10 @AC1@ $ac1 @NOLEAK@ $noleak @LEAK@ $leak @SPECTRUM@ $spectrum @GM@ build/plots/gm @FT@ build/plots/feedthrough] {
set terminal pngcairo size 640,400 font ",10" noenhanced
set grid
set key top right

set output "@DIR@/startup.png"
set title "start-up at tt, extracted core"
set xlabel "time (us)"
set ylabel "voltage (V)"
plot "@STARTUP@" every ::1 using ($1*1e6):2 with lines title "vdd, 1 us ramp", \
     "" every ::1 using ($1*1e6):3 with lines title "out, 1 us ramp", \
     "@SLOW@" every ::1 using ($1*1e6):3 with lines title "out, 1 ms ramp"

set output "@DIR@/transimpedance.png"
set title "transimpedance at tt, 4 pF electrode, extracted core"
set logscale x
set xlabel "frequency (Hz)"
set ylabel "|vout/iin| (dB ohm)"
plot "@AC10@" every ::1 using 1:(20*log10($2)) with lines title "10 Mohm range", \
     "@AC1@" every ::1 using 1:(20*log10($2)) with lines title "1 Mohm range"

set output "@DIR@/noise.png"
set title "input current noise at tt, 10 Mohm range, 4 pF electrode, extracted core"
set logscale xy
set xlabel "frequency (Hz)"
set ylabel "input noise (fA/rtHz)"
set xrange [1:5e3]
plot "@SPECTRUM@" using 1:($2*1e15) with lines title "channel", \
     sqrt(4*1.380649e-23*300.15/10e6)*1e15 with lines dashtype 2 title "4kT/Rf of 10 Mohm"
unset logscale xy
set xrange [*:*]

set output "@DIR@/gm.png"
set title "tia_opamp input-pair gm against common mode, extracted, make sweep"
set xlabel "common mode (V)"
set ylabel "gm / gm at mid supply"
plot "@GM@_tt.txt" using 1:2 with lines title "tt, 3.3 V", \
     "@GM@_ss_cold.txt" using 1:2 with lines title "ss_cold, 3.0 V", \
     "@GM@_ff_hot.txt" using 1:2 with lines title "ff_hot, 3.6 V"

set output "@DIR@/feedthrough.png"
set title "command feedthrough per 10 mV step, 10 Mohm range, no cell, extracted, make sweep"
set xlabel "vclamp (V)"
set ylabel "apparent current (pA)"
set key bottom right
plot "@FT@_tt.txt" using 1:3 with linespoints title "tt, 3.3 V", \
     "@FT@_ss_cold.txt" using 1:3 with linespoints title "ss_cold, 3.0 V", \
     "@FT@_ff_hot.txt" using 1:3 with linespoints title "ff_hot, 3.6 V"
set key top right

set output "@DIR@/cell.png"
set title "model cell, 10 mV step on the 10 Mohm range at tt, extracted core"
set xlabel "time after the step (us)"
set ylabel "current into the cell (pA)"
set xrange [-20:1200]
set yrange [-100:1200]
stats "@NOLEAK@" every ::1 using ($1 > 20e-6 && $1 < 45e-6 ? $2-$3 : NaN) name "A" nooutput
stats "@LEAK@" every ::1 using ($1 > 20e-6 && $1 < 45e-6 ? $2-$3 : NaN) name "B" nooutput
plot "@NOLEAK@" every ::1 using (($1-50e-6)*1e6):(-($2-$3-A_mean)/10e6*1e12) with lines title "1 Gohm membrane", \
     "@LEAK@" every ::1 using (($1-50e-6)*1e6):(-($2-$3-B_mean)/10e6*1e12) with lines title "with 100 Mohm leak"
}]

set gp [open "|gnuplot" w]
puts $gp $script
if {[catch {close $gp} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "plots written to $plotdir"
