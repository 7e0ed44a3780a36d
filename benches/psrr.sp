doupatch supply rejection, 10 Mohm range

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd} ac 0
vcls vcls 0 {vref}
.csparam vddc = {vdd}

* board thresholds
.csparam live_hold_mv = {live_hold*1000}
.csparam live_rf = {live_rf}

* test current into the electrode node
iin 0 in dc 0 ac 0

.control
set num_threads=1

optran 0 1 1 100n 1m 0

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

* operating point
save in vcl $chain
op
let holdmv = 1000*abs(v(in) - v(vcl))
let lowest = vddc
let highest = 0
foreach node $chain
  let lowest = min(lowest, v($node))
  let highest = max(highest, v($node))
end
set hold = "$&holdmv"
set chainlo = "$&lowest"
set chainhi = "$&highest"

* transimpedance of out - vref
reset
alter iin acmag = 1
save out vref
ac lin 1 10 10
let zv = mag(v(out) - v(vref))
set z = "$&zv"

* ripple on the supply pin read as input current on the nominal 10 Mohm,
* in pA per mV, largest over the band and at 1 kHz
reset
alter vsup acmag = 1
save out vref vdd
ac dec 20 1 5k
let rej = 100*mag(v(out) - v(vref))/mag(v(vdd))
let worst = vecmax(rej)
set worst = "$&worst"
meas ac rej1k find rej at=1k
set rej1k = "$&rej1k"

* live check
set live = 0
if abs($z - 10e6) < live_rf*10e6 and $hold < live_hold_mv and $chainlo > 0 and $chainhi < vddc
  set live = 1
end
if $live > 0
  echo "supply_1k_pa_mv = $rej1k"
  echo "supply_pa_mv = $worst"
else
  echo "error: 10 Mohm range dead, z = $z ohm, hold $hold mV, chain nodes from $chainlo V to $chainhi V"
end
.endc
.end
