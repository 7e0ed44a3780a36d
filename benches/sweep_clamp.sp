doupatch clamp error, command feedthrough and pin currents over vclamp, no cell

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}

.param rng=0 vset={vref}
.csparam vddc = {vdd}
.csparam rngc = {rng}
vcls vcls 0 {vset} ac 0

* board thresholds
.csparam live_out_mv = {live_out*1000}
.csparam live_rf = {live_rf}
.csparam live_loop_db = {live_loop_db}

* ac probe
iin 0 in dc 0 ac 0

* range network started at the command
.param vhold={vset}

.control
set num_threads=1

optran 0 1 1 100n 1m 0

let rfnom = 10e6
if rngc > 0.5
  let rfnom = 1e6
end

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

* signoff runs ngspice in hspice mode, where every dc sweep point restarts
* from scratch, and separate operating points put out up to 1.5 mV apart
* (the transient fallback leaves Rf carrying 150 pA), far above the 10 uV
* of a 10 mV step; so the step is 10 mV times the slope of an ac analysis
* at 1 mHz, where the slope is flat to 1e-8
let npoint = floor((vddc - 0.6)/0.1 + 0.5) + 1
set npoint = "$&npoint"
set k = 0
repeat $npoint
  let vset = 0.3 + $k*0.1
  alterparam vset = $&vset

  * operating point and pin currents from their sources
  reset
  if rngc > 0.5
    alter vrngs dc = vddc
  end
  save in vcl out vref xdut.tia_out vcls#branch vrefs#branch $chain
  op
  let errmv = 1000*(v(in) - v(vcl))
  let offmv = 1000*(v(out) - v(vref))
  let tiav = v(xdut.tia_out)
  let pinua = -1e6*vcls#branch
  let refua = -1e6*vrefs#branch
  let lowest = vddc
  let highest = 0
  foreach node $chain
    let lowest = min(lowest, v($node))
    let highest = max(highest, v($node))
  end
  set err = "$&errmv"
  set off = "$&offmv"
  set tia = "$&tiav"
  set pin = "$&pinua"
  set ref = "$&refua"
  set chainlo = "$&lowest"
  set chainhi = "$&highest"

  * command slope of out - vref
  reset
  if rngc > 0.5
    alter vrngs dc = vddc
  end
  alter vcls acmag = 1
  save out vref vcls
  ac lin 1 1m 1m
  let ftpa = 1e12*0.01*real((v(out) - v(vref))/v(vcls))/rfnom
  set ft = "$&ftpa"

  * transimpedance of the selected range, and loop gain as out over in
  reset
  if rngc > 0.5
    alter vrngs dc = vddc
  end
  alter iin acmag = 1
  save out vref in
  ac lin 1 1m 1m
  let zv = mag(v(out) - v(vref))
  let loopdb = db(mag(v(out) - v(vref))/mag(v(in)))
  set z = "$&zv"
  set loop = "$&loopdb"

  * live check
  set live = 0
  if $loop > live_loop_db and abs($z - rfnom) < live_rf*rfnom and abs($off) < live_out_mv and $chainlo > 0 and $chainhi < vddc
    set live = 1
  end
  if $live > 0
    echo "clamp_err_mv = $err"
    echo "feedthrough_pa = $ft"
    echo "pin_ua = $pin"
    echo "vref_pin_ua = $ref"
    echo "vclamp $&vset err_mv $err ft_pa $ft loop_db $loop pin_ua $pin vref_pin_ua $ref"
  else
    echo "error: loop not holding at vclamp $&vset, in - vclamp $err mV, out - vref $off mV, tia_out $tia V, loop gain $loop dB, z $z ohm, chain nodes from $chainlo V to $chainhi V"
  end
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
