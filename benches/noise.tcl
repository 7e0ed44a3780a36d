set root [pwd]
source $root/benches/run.tcl

proc fail {message} {
    puts "error: noise bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

# command potential: vref, unless a sweep sets vclamp
set vclamp {{vref}}
if {[info exists env(SIGNOFF_VCLAMP)] && $env(SIGNOFF_VCLAMP) ne ""} {
    set vclamp "{$env(SIGNOFF_VCLAMP)}"
}

# board of the channel benches, with the project root written in
set board [inline $root/benches/channel.spice]

set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @BOARD@ $board @VCLAMP@ $vclamp] {doupatch input-referred current noise, 10 Mohm range, 4 pF electrode
.include "@HEADER@"
.include "@NETLIST@"
@BOARD@

* klu breaks .noise
.options sparse

* the noisy res_xhigh_po body stops ngspice's first wide newton iterates
* with a sqrt error, so this deck keeps damped source stepping of its own
.options noopiter gminsteps=0 nodedamping

vsup vsup 0 {vdd}
vcls vcls 0 @VCLAMP@
.csparam vddc = {vdd}

* board threshold
.csparam live_hold_mv = {live_hold*1000}

* range network started at the command
.param vhold=@VCLAMP@

* noise input at the electrode
iin 0 in dc 0 ac 1

* lone check resistor of rf's geometry
xrchk rchk 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=3172.8
ichk 0 rchk dc 1n ac 1

.control
set num_threads=1

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

* live check
op
let holdmv = 1000*abs(v(in) - v(vcl))
let rdc = v(rchk)/1n
let lowest = vddc
let highest = 0
foreach node $chain
  let lowest = min(lowest, v($node))
  let highest = max(highest, v($node))
end
set hold = "$&holdmv"
set rcheck = "$&rdc"
set chainlo = "$&lowest"
set chainhi = "$&highest"
if $hold < live_hold_mv and $chainlo > 0 and $chainhi < vddc
  echo "in - vcl $hold mV, chain nodes from $chainlo V to $chainhi V"
else
  echo "error: loop not holding, in - vcl $hold mV, chain nodes from $chainlo V to $chainhi V"
  quit 1
end

* an operating point found from the last one can fall into a dead state, so
* every analysis starts from a reloaded circuit, as the checked op did
reset

* transimpedance of out - vref at the noise points; ac spreads its points
* evenly up to the stop frequency and noise steps by exactly a twentieth of
* a decade, so the two grids meet only when the stop is a whole decade
ac dec 20 1 10k
let g = mag(v(out) - v(vref))
set pac = $curplot
reset

noise v(out,vref) iin dec 20 1 10k 1
setplot previous
let gain = {$pac}.g
settype notype gain
write chan.raw
wrdata spectrum.txt inoise_spectrum
reset

noise v(rchk) ichk dec 20 1 10k 1
setplot previous
let rcheck = $rcheck
write check.raw
.endc
.end
}]

# stale results must not pass for this run's
foreach name {noise.sp noise.log chan.raw check.raw spectrum.txt} {
    file delete -- [file join $folder $name]
}
spill [file join $folder noise.sp] $deck

set log [ngspice_run $folder noise "-D enable_noisy_r"]
if {[string match "*Transient op*" $log]} {
    fail "an operating point came from ngspice's transient fallback, see $folder/noise.log"
}

if {[catch {exec python3 measure/noise.py >@ stdout 2>@ stderr}]} {
    fail "the measurement failed"
}
