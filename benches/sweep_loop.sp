doupatch tia loop phase margin over vclamp in 100 mV steps, voltage injection at the tia output

.csparam vddc = {vdd}
.csparam rngc = {rng}

.include $ROOT/benches/channel_open.spice
.param rng=0 cin=4p vset={vref}
.param vhold={vset}
vsup vsup 0 {vdd}
vcls vcls 0 {vset}
.csparam live_hold_mv = {live_hold*1000}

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

let npoint = floor((vddc - 0.6)/0.1 + 0.5) + 1
set npoint = "$&npoint"
set k = 0
repeat $npoint
  let vset = 0.3 + $k*0.1
  alterparam vset = $&vset

  * live check: in on the vclamp pin, and every node of both chains
  * between the rails, away from the false points kilovolts off
  reset
  save in vcl $chain
  op
  let holdmv = 1000*(v(in) - v(vcl))
  let lowest = vddc
  let highest = 0
  foreach node $chain
    let lowest = min(lowest, v($node))
    let highest = max(highest, v($node))
  end
  set live = 1
  if abs(holdmv) > live_hold_mv or lowest < 0 or highest > vddc
    set live = 0
  end
  let fb10v = v(xdut.xrange.fb10)
  let fb1v = v(xdut.xrange.fb1)
  set held = "in - vcl $&holdmv mV, fb10 $&fb10v V, fb1 $&fb1v V, chain nodes from $&lowest V to $&highest V"
  echo "vclamp $&vset $held"

  reset
  save xdut.tia_drv xdut.tia_out
  ac dec 20 100 1g
  let t = -v(xdut.tia_drv)/v(xdut.tia_out)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  let t100db = db(tmag[0])

  * a clipped or dead loop has no gain at low frequency
  if $live = 0
    echo "pm_deg = 0"
    echo "error: loop not holding at vclamp $&vset, $held"
  end
  if $live = 1 and tmag[0] > 10
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph when tmag=1 fall=1
    let pm_deg = 180 + phc
    let fc_khz = fc/1000
    echo "pm_deg = $&pm_deg"
    echo "vclamp $&vset pm_deg $&pm_deg fc_khz $&fc_khz t100_db $&t100db"
  end
  if $live = 1 and tmag[0] <= 10
    echo "pm_deg = 0"
    echo "error: loop dead at vclamp $&vset"
  end
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
