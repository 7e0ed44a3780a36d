doupatch loop gain at the tia output, voltage injection against two injections

.csparam vddc = {vdd}

.include $ROOT/benches/channel_open.spice
.param rng=1 cin=10p vset={vref} vac=1 iac=0
.param vhold={vset} probe_v={vac} probe_i={iac}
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

set k = 0
foreach name lo mid hi
  let vset = 0.3 + $k*(vddc - 0.6)/2
  alterparam vset = $&vset

  * operating point of the checked loop; each run below repeats it
  alterparam vac = 1
  alterparam iac = 0
  reset
  save in vcl $chain
  op
  let hold = 1000*abs(v(in) - v(vcl))
  set hold = "$&hold"
  let lowest = vddc
  let highest = 0
  foreach node $chain
    let lowest = min(lowest, v($node))
    let highest = max(highest, v($node))
  end
  set live = 1
  if $hold > live_hold_mv or lowest < 0 or highest > vddc
    set live = 0
  end

  reset
  save xdut.tia_drv xdut.tia_out v.xdut.vprb#branch
  ac dec 20 100 1g
  let tv = -v(xdut.tia_drv)/v(xdut.tia_out)
  set vplot = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  save xdut.tia_drv xdut.tia_out v.xdut.vprb#branch
  ac dec 20 100 1g
  let ti = i(v.xdut.vprb)/(1 - i(v.xdut.vprb))
  let tv = {$vplot}.tv
  let tt = (tv*ti - 1)/(tv + ti + 2)

  let tmag = mag(tv)
  let tph = 180/pi*cph(tv)
  let smag = mag(tt)
  let sph = 180/pi*cph(tt)
  if $live = 0 or tmag[0] < 10 or smag[0] < 10
    echo "error: loop dead, in off vclamp or a chain node off the rails at vclamp $&vset, $hold mV, chain nodes from $&lowest V to $&highest V"
  else
    meas ac fcv when tmag=1 fall=1
    meas ac phv find tph when tmag=1 fall=1
    meas ac fct when smag=1 fall=1
    meas ac pht find sph when smag=1 fall=1
    let pmv = 180 + phv
    let pmt = 180 + pht
    let fcv_khz = fcv/1000
    let fct_khz = fct/1000
    let dpm = pmt - pmv
    let t0 = db(smag[0])
    let timag = mag(ti)
    meas ac tic find timag at=fct
    echo "vclamp $&vset V: voltage injection $&pmv deg at $&fcv_khz kHz, two injections $&pmt deg at $&fct_khz kHz, low-frequency gain $&t0 dB, current loop gain $&tic at crossover"
    echo "pm_v_$name = $&pmv"
    echo "fc_v_$name = $&fcv_khz"
    echo "pm_t_$name = $&pmt"
    echo "fc_t_$name = $&fct_khz"
    echo "dpm_$name = $&dpm"
    echo "pm_t_deg = $&pmt"
  end
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
