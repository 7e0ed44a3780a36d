doupatch supply rejection, 10 Mohm range

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd} ac 0
vcls vcls 0 {vref}

* test current into the electrode node
iin 0 in dc 0 ac 0

.control
set num_threads=1

optran 0 1 1 100n 1m 0

* live range
op
let holdmv = 1000*abs(v(in) - v(vcl))
set hold = "$&holdmv"
reset
alter iin acmag = 1
save out
ac lin 1 10 10
let zv = mag(v(out))
set z = "$&zv"

* ripple on the supply pin read as input current on the nominal 10 Mohm,
* in pA per mV, largest over the band and at 1 kHz
reset
alter vsup acmag = 1
save out vdd
ac dec 20 1 5k
let rej = 100*mag(v(out))/mag(v(vdd))
let worst = vecmax(rej)
set worst = "$&worst"
meas ac rej1k find rej at=1k
set rej1k = "$&rej1k"
if abs($z - 10e6) < 3e6 and $hold < 5
  echo "supply_1k_pa_mv = $rej1k"
  echo "supply_pa_mv = $worst"
else
  echo "error: 10 Mohm range dead, z = $z hold $hold mV"
end
.endc
.end
