set root [pwd]
source $root/benches/run.tcl

proc fail {message} {
    puts "error: model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREF} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)

# a bench deck with the corner and netlist in place of signoff's own
proc deck {bench {extra ""}} {
    global root env
    set text [inline $root/benches/$bench]
    set title [string range $text 0 [string first "\n" $text]]
    set body [string range $text [string length $title] end]
    return "${title}.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n$extra$body"
}

proc simulate {name text} {
    global folder
    spill $folder/$name.sp $text
    return [ngspice_run $folder $name]
}

foreach name {rf.sp rf70.sp rf27.sp tia.sp model_tc0.sp model_tc1.sp model.params doupatch.osdi} {
    file delete -- $folder/$name
}
foreach name [glob -nocomplain -directory $folder ac_*.sp ac_*.log ac_*.txt] {
    file delete -- $name
}

# rf and cf of each range, range_network alone
set log [simulate rf [deck rf.sp]]
set rf10 [expr {[figure $log rf10_mohm "range_network"]*1e6}]
set rf1 [expr {[figure $log rf1_mohm "range_network"]*1e6}]
set cf10 [expr {[figure $log cf10_pf "range_network"]*1e-12}]
set cf1 [expr {[figure $log cf1_pf "range_network"]*1e-12}]

# off-branch leakage at 70 C, and at 27 C for its temperature law
set log [simulate rf70 [deck rf.sp ".temp 70\n"]]
if {![regexp {TEMP = 70\.0} $log]} {
    fail "range_network did not run at 70 C"
}
set leak70 [expr {[figure $log leak_pa "range_network at 70 C"]*1e-12}]
set log [simulate rf27 [deck rf.sp ".temp 27\n"]]
set leak27 [expr {[figure $log leak_pa "range_network at 27 C"]*1e-12}]
if {!($leak70 > 2*$leak27 && $leak27 > 0)} {
    fail "leakage does not rise with temperature: $leak27 A at 27 C, $leak70 A at 70 C"
}
set tdouble [expr {43.0/(log($leak70/$leak27)/log(2))}]

# gbw and input capacitance, tia_opamp alone
set text [deck tia.sp]
if {[regsub {\n\.control\n} $text "\n.param mid_only=1\n.control\n" text] != 1} {
    fail "no control section in the tia deck"
}
set log [simulate tia $text]
set gbw [expr {[figure $log gbw_mhz "tia_opamp"]*1e6}]
set cin [expr {[figure $log cin_pf "tia_opamp"]*1e-12}]

# input noise densities, channel .noise with noisy resistors
set noisedir $folder/noise
file mkdir $noisedir
set saved $env(SIGNOFF_DIR)
set env(SIGNOFF_DIR) $noisedir
if {[catch {exec tclsh $root/benches/noise.tcl 2>@1} log]} {
    puts $log
    fail "the channel's noise run failed, see $noisedir"
}
set env(SIGNOFF_DIR) $saved
spill $folder/noise.out $log
set nwhite [expr {[figure $log in_white_fa2hz "the noise run"]*1e-30}]
set nflicker [expr {[figure $log in_flicker_fa2 "the noise run"]*1e-30}]
set noise_rms [figure $log in_rms_pa "the noise run"]

# rf coefficient of the kit's res_xhigh_po body, tc1 = -1.47e-3 - 5e-7 rs,
# with the sheet resistance rs of the corner's parameter file
set header [slurp $env(SIGNOFF_HEADER)]
if {![regexp {corner_factor=([-0-9.e]+)} $header -> factor]
    || ![regexp -line {^\.include (\S*/parameters_res_\w+\.spice)$} $header -> resfile]
    || ![regexp {sw_sky130_fd_pr__res_xhigh_po_rs = \{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}} [slurp $resfile] -> base step]} {
    fail "cannot read the res_xhigh_po sheet resistance of this corner from $env(SIGNOFF_HEADER)"
}
set tc1 [expr {-1.47e-3 - 5e-7*($base + $factor*$step)}]

# model parameters, coefficient off
set card [format ".model doupatch_channel doupatch rf10=%.6g cf10=%.6g rf1=%.6g cf1=%.6g gbw=%.6g cin=%.6g nwhite=%.6g nflicker=%.6g ileak=%.6g tleak=70 tdouble=%.6g tc1=%.6g tc=0" \
    $rf10 $cf10 $rf1 $cf1 $gbw $cin $nwhite $nflicker $leak70 $tdouble $tc1]
spill $folder/model.params "$card\n"
if {[catch {exec openvaf $root/model/doupatch.va -o $folder/doupatch.osdi 2>@1} result]} {
    puts $result
    fail "openvaf could not compile model/doupatch.va"
}

# model channel on the board of the channel benches, coefficient off and on
set deck {doupatch model, transimpedance bandwidth of both ranges
.control
pre_osdi @OSDI@
.endc
.include "@HEADER@"
@CARD@
.csparam vddc = {vdd}

nchan vdd 0 in vcl vref rng out doupatch_channel
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcls vcls 0 {vref}
rcls vcls vcl 1k
vrefs vrefs 0 {vref}
rref vrefs vref 100
vrngs vrngs 0 0
rrng vrngs rng 1k
cel in 0 4p
cload out 0 20p
iin 0 in dc 0 ac 1

.control
foreach range 10 1
  if $range = 1
    alter vrngs dc = vddc
  end
  ac dec 40 10 10meg
  meas ac z find vm(out) at=10
  meas ac lf find vdb(out) at=10
  let target = lf - 3
  meas ac bw when vdb(out)=target fall=1
  let khz = bw/1000
  echo "bw$range = $&khz"
  echo "z$range = $&z"
end
.endc
.end
}
foreach tc {0 1} {
    set text [string map [list @HEADER@ $env(SIGNOFF_HEADER) @OSDI@ $folder/doupatch.osdi @CARD@ [string map [list tc=0 tc=$tc] $card]] $deck]
    set log [simulate model_tc$tc $text]
    set model($tc,10) [figure $log bw10 "the model"]
    set model($tc,1) [figure $log bw1 "the model"]

    # a model that lost its feedback reads far from rf at 10 Hz
    if {$tc == 0} {
        foreach {range rf} [list 10 $rf10 1 $rf1] {
            set z [figure $log z$range "the model"]
            if {abs($z - $rf)/$rf > 0.02} {
                fail "the model reads [format %.4g $z] ohm at 10 Hz on the $rf ohm range"
            }
        }
    }
}
set model10 $model(0,10)
set model1 $model(0,1)

# transistor channel at three commands, with the range network started at
# the command
set errors {}
set errors1 {}
foreach {label command} [list low 0.3 mid $vref high [expr {$vdd - 0.3}]] {
    set text [deck ac.sp]
    set count [regsub -all -line {^(vcls vcls 0 )\{vref\}$} $text "\\1{$command}\n.param vhold=$command" text]
    if {$count != 1} {
        fail "could not set vclamp to $command V in the ac deck"
    }
    set log [simulate ac_$label $text]
    set chan10 [figure $log bw_10m_khz "the channel at vclamp $command V"]
    set chan1 [figure $log bw_1m_khz "the channel at vclamp $command V"]
    lappend errors [expr {100.0*($model10 - $chan10)/$chan10}]
    lappend errors1 [expr {100.0*($model1 - $chan1)/$chan1}]
    puts [format "vclamp %.3f V: channel %.3f kHz and %.2f kHz, model %.3f kHz and %.2f kHz" $command $chan10 $chan1 $model10 $model1]
}

proc largest {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

puts "bw_10m_khz = $model10"
puts "bw_1m_khz = $model1"
puts "bw_10m_tc_khz = $model(1,10)"
puts "bw_1m_tc_khz = $model(1,1)"
puts [format "bw_err_pct = %.4g" [expr {abs([largest $errors])}]]
puts [format "bw_err_signed_pct = %.4g" [largest $errors]]
puts [format "bw_1m_err_pct = %.4g" [expr {abs([largest $errors1])}]]
puts [format "rf10_mohm = %.6g" [expr {$rf10/1e6}]]
puts [format "cf10_pf = %.6g" [expr {$cf10*1e12}]]
puts [format "rf1_mohm = %.6g" [expr {$rf1/1e6}]]
puts [format "cf1_pf = %.6g" [expr {$cf1*1e12}]]
puts [format "gbw_mhz = %.6g" [expr {$gbw/1e6}]]
puts [format "cin_pf = %.6g" [expr {$cin*1e12}]]
puts [format "in_white_fa2hz = %.6g" [expr {$nwhite*1e30}]]
puts [format "in_flicker_fa2 = %.6g" [expr {$nflicker*1e30}]]
puts "in_rms_pa = $noise_rms"
puts [format "leak70_pa = %.6g" [expr {$leak70*1e12}]]
puts [format "leak27_pa = %.6g" [expr {$leak27*1e12}]]
puts [format "leak_tdouble_k = %.4g" $tdouble]
puts [format "tc1_ppmk = %.1f" [expr {$tc1*1e6}]]
