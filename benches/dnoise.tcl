set root [pwd]
source $root/benches/run.tcl

proc fail {message} {
    puts "error: dnoise bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @BIAS@ [inline $root/benches/opamp_bias.spice]] {difference amplifier output noise against sqrt(6 4kTR + 9 en^2)
.include "@HEADER@"
.include "@NETLIST@"
@BIAS@

* klu breaks .noise
.options sparse

* inputs at ac ground, as the channel drives them at vclamp = vref
vsup vdd 0 {vdd}
vrefs vref 0 {vref}
vcls vcl 0 {vref}
vtia vtia 0 {vref} ac 1
vsupb vdd_bias 0 {vdd}
xbias vdd_bias 0 ibias_line bias_da
vsense ibias ibias_line 0
xdiff vdd 0 vtia vcl vref out ibias diffamp
cload out 0 20p

* op-amp alone as a follower at the diffamp's input common mode
vcmf cmf 0 {2*vref/3} ac 1
xbiasf vdd_bias 0 ibias_linef bias_da
vsensef ibiasf ibias_linef 0
xfol vdd 0 cmf outf outf ibiasf diffamp_opamp
cloadf outf 0 20p

* lone check resistor of the network's geometry
xrchk rchk 0 0 sky130_fd_pr__res_high_po w=1.41 l=867.2
ichk 0 rchk dc 1u ac 1

* thermal voltage at the run temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
set alive = 1

op
let x = v(ut)*1.602176634e-19
set kt = "$&x"
let vr = v(vref)
set vr = "$&vr"

* network resistors from their own port currents
let r1 = (v(vtia) - v(xdiff.inn))/(-i(vtia))
let r3 = (v(vcl) - v(xdiff.inp))/(-i(vcls))
let r4 = (v(vref) - v(xdiff.inp))/(-i(vrefs))
let rm = (r1 + r3 + r4)/3
set r = "$&rm"
let x = v(rchk)/1u
set rchk = "$&x"
echo "resistors: r1 $&r1 r3 $&r3 r4 $&r4 lone $rchk ohm"
if abs(r1/rm - 1) > 0.005 or abs(r3/rm - 1) > 0.005 or abs(r4/rm - 1) > 0.005 or $r < 100e3 or $r > 400e3
  set alive = 0
  echo "dnoise: network resistors off 200 kohm or apart"
end
let x = abs(v(out) - $vr)
if x > 0.05
  set alive = 0
  echo "dnoise: diffamp output $&x V off vref"
end
let x = abs(v(outf) - v(cmf))
if x > 0.02
  set alive = 0
  echo "dnoise: follower output $&x V off its input"
end
let x = abs(v(xdiff.inp) - v(cmf))
if x > 0.01
  set alive = 0
  echo "dnoise: follower $&x V away from the diffamp's common mode"
end
let sink = i(vsense)*1e6
let sinkf = i(vsensef)*1e6
echo "dnoise: bias sinks diffamp $&sink uA, follower $&sinkf uA"
if sink < sink_min_ua or sink > sink_max_ua or sinkf < sink_min_ua or sinkf > sink_max_ua
  set alive = 0
  echo "dnoise: a bias sink outside 5 to 20 uA"
end

* each analysis from a reloaded circuit, as the checked op
reset
noise v(out) vtia dec 20 10k 1meg 1
setplot previous
let s = onoise_spectrum
set pd = $curplot
reset
noise v(outf) vcmf dec 20 10k 1meg 1
setplot previous
let s = inoise_spectrum
set pf = $curplot
reset
noise v(rchk) ichk dec 20 10k 1meg 1
setplot previous

* band 20 kHz to 100 kHz, 50 kHz for the printed densities
let sd = {$pd}.s
let en = {$pf}.s
let sr = 6*4*$kt*$r
let sexp = sqrt(sr + 9*en^2)
let ratio = sd/sexp
let band = (frequency ge 19.9e3) and (frequency le 100.1e3)
let err = 100*vecmax(band*abs(ratio - 1))
let chk = 100*vecmax(band*abs(inoise_spectrum^2*$rchk/(4*$kt) - 1))
let fw = frequency[14]/1e3
let out_nv = sd[14]*1e9
let exp_nv = sexp[14]*1e9
let rat = ratio[14]
let en_nv = en[14]*1e9
let res_nv = sqrt(sr)*1e9
let r_kohm = $r/1e3
echo "band: $&fw kHz for the densities"
if vecmin(sd) le 0 or vecmin(en) le 0
  set alive = 0
  echo "dnoise: no output noise"
end
if $alive = 1
  echo "fig out_nv = $&out_nv"
  echo "fig exp_nv = $&exp_nv"
  echo "fig ratio = $&rat"
  echo "fig ratio_err_pct = $&err"
  echo "fig en_nv = $&en_nv"
  echo "fig res_nv = $&res_nv"
  echo "fig r_kohm = $&r_kohm"
  echo "fig check_err_pct = $&chk"
end
.endc
.end
}]

# stale results must not pass for this run's
foreach name {dnoise.sp dnoise.log} {
    file delete -- [file join $folder $name]
}
spill [file join $folder dnoise.sp] $deck

set log [ngspice_run $folder dnoise "-D enable_noisy_r"]
if {[string match "*Transient op*" $log]} {
    fail "an operating point came from ngspice's transient fallback, see $folder/dnoise.log"
}
foreach line [regexp -all -inline -line {^(?:resistors|band|dnoise):.*$} $log] {
    puts $line
}

set names {out_nv exp_nv ratio ratio_err_pct en_nv res_nv r_kohm check_err_pct}
foreach name $names {
    if {![regexp -line "^fig $name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        fail "no $name, see $folder/dnoise.log"
    }
    set figure($name) $value
}
if {$figure(check_err_pct) > 1} {
    fail "the lone res_high_po is $figure(check_err_pct) % off 4kT/R: its body is not noisy"
}
foreach name $names {
    puts "$name = $figure($name)"
}
