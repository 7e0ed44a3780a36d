doupatch idle supply current

.include $ROOT/benches/channel.spice
.csparam vddc = {vdd}
.csparam live_out_c = {live_out}
.csparam live_sink_lo = {live_sink_min}
.csparam live_sink_hi = {live_sink_max}
.csparam live_rail = {live_tran_rail}

vsup vsup 0 dc 0 pwl(0 0 1u {vdd})
vcls vcls 0 {vref}

.control
set num_threads=1

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

save i(vsup) out vref $chain @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id]
* steps over 50 ns let one newton iterate put in at volts above vdd, where
* the res_xhigh_po bodies run away to kilovolts and stay there; 100 ns was
* not enough at tt on the extracted core
tran 0.5u 200u 0 50n

let last = length(time) - 1
let outend = v(out)[last] - v(vref)[last]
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

let idd = -i(vsup)
meas tran iavg avg idd from=150u to=200u
let idd_ua = iavg*1e6
echo "out - vref $&outend V, itia $&itia A, ida $&ida A, istartup $&isu A, chain nodes from $&lowest V to $&highest V"
if alive and chain_ok
  echo "idd_ua = $&idd_ua"
else
  echo "error: channel dead at the end, or a chain node left the rails during the run, out - vref $&outend itia $&itia ida $&ida istartup $&isu, chain nodes from $&lowest V to $&highest V"
end
.endc
.end
