doupatch start-up after a fast and a slow supply ramp

.include $ROOT/benches/channel.spice
.param tramp=1u
.csparam vddc = {vdd}
.csparam live_out_c = {live_out}
.csparam live_sink_lo = {live_sink_min}
.csparam live_sink_hi = {live_sink_max}
.csparam live_rail = {live_tran_rail}

vsup vsup 0 dc 0 pwl(0 0 {tramp} {vdd})
vcls vcls 0 {vref}

* settling is read within 1 mV of the final level, which reltol 1e-3 does
* not resolve (1.65 mV at out)
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

set ramp = fast
set pass = 0
repeat 2
  if $pass = 0
    save vdd out vref $chain @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id]
    * steps over 50 ns let one newton iterate put in at volts above vdd, where
    * the res_xhigh_po bodies run away to kilovolts and stay there; 100 ns was
    * not enough at tt on the extracted core
    tran 0.5u 0.65m 0 50n
  else
    alterparam tramp=1m
    reset
    save vdd out vref $chain @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id]
    tran 1u 1.65m 0 100n
  end
  wrdata startup_{$ramp}.txt v(vdd) v(out) v(vref)

  * alive at the end of the run
  let last = length(time) - 1
  let y = v(out) - v(vref)
  let outend = y[last]
  let isu = abs(@m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id][last])
  let itia = @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id][last]
  let ida = @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id][last]
  let alive = abs(outend) lt live_out_c and itia gt live_sink_lo and itia lt live_sink_hi and ida gt live_sink_lo and ida lt live_sink_hi and isu lt 0.01*itia

  * every chain node within live_tran_rail of the rails over the whole run
  let lowest = 0
  let highest = 0
  foreach node $chain
    let lowest = min(lowest, vecmin(v($node)))
    let highest = max(highest, vecmax(v($node)))
  end
  let chain_ok = lowest gt -live_rail and highest lt vddc + live_rail

  * settling from vdd at 90 percent to out - vref within 1 mV of its end value
  let vth = 0.9*vddc
  meas tran t90 when v(vdd)=vth rise=1
  let err = abs(y - outend)
  meas tran tset when err=1m fall=last
  let settle_us = (tset - t90)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "$ramp ramp: out - vref $&outend V, itia $&itia A, ida $&ida A, istartup $&isu A, chain nodes from $&lowest V to $&highest V"
  if alive and chain_ok
    echo "settle_us = $&settle_us"
  else
    echo "error: $ramp ramp ends dead, or a chain node left the rails during the run, out - vref $&outend itia $&itia ida $&ida istartup $&isu, chain nodes from $&lowest V to $&highest V"
  end
  set ramp = slow
  set pass = 1
end
.endc
.end
