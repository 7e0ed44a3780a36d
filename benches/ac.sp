doupatch transimpedance bandwidth, both ranges

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}
.csparam vddc = {vdd}

* board thresholds
.csparam live_hold_mv = {live_hold*1000}
.csparam live_rf = {live_rf}

* test current into the electrode node
iin 0 in dc 0 ac 1

.control
set num_threads=1

optran 0 1 1 100n 1m 0
set wr_singlescale
set wr_vecnames

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

* each analysis starts from the deck again, because source stepping from the
* last solution can fail and the transient fallback leaves the loop slewing
foreach range 10 1
  if $range = 10
    let rfnom = 10e6
  else
    let rfnom = 1e6
  end

  * operating point
  reset
  if $range = 1
    alter vrngs dc = vddc
  end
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
  if $range = 1
    alter vrngs dc = vddc
  end
  save out vref
  ac dec 40 10 10meg
  let zmag = mag(v(out) - v(vref))
  let zdb = db(zmag)
  wrdata ac_{$range}m.txt zmag
  * names kept apart by range, as a failed meas keeps an older value
  meas ac z$range find zmag at=10
  meas ac lf$range find zdb at=10
  let target = lf$range - 3
  meas ac bw$range when zdb=target fall=1
  let khz = bw$range/1000
  let z = z$range

  * live check
  set live = 0
  if abs(z - rfnom) < live_rf*rfnom and $hold < live_hold_mv and $chainlo > 0 and $chainhi < vddc
    set live = 1
  end
  if $live > 0
    echo "bw_{$range}m_khz = $&khz"
  else
    echo "error: $range Mohm range dead, z = $&z ohm, hold $hold mV, chain nodes from $chainlo V to $chainhi V"
  end
end
.endc
.end
