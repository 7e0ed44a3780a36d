doupatch start-up after a fast and a slow supply ramp

.include $ROOT/benches/channel.spice
.param tramp=1u
.csparam vddc = {vdd}
.csparam vrefc = {vref}

vsup vsup 0 dc 0 pwl(0 0 {tramp} {vdd})
vcls vcls 0 {vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set ramp = fast
set pass = 0
repeat 2
  if $pass = 0
    save vdd out @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id]
    * steps over 50 ns let one newton iterate put in at volts above vdd, where
    * the res_xhigh_po bodies run away to kilovolts and stay there; 100 ns was
    * not enough at tt on the extracted core
    tran 0.5u 0.65m 0 50n
  else
    alterparam tramp=1m
    reset
    save vdd out @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id]
    tran 1u 1.65m 0 100n
  end
  wrdata startup_{$ramp}.txt v(vdd) v(out)

  * alive at the end of the run
  let last = length(time) - 1
  let outend = v(out)[last]
  let isu = abs(@m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id][last])
  let itia = @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id][last]
  let ida = @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id][last]
  let alive = abs(outend - vrefc) lt 0.05 and itia gt 5e-6 and itia lt 20e-6 and ida gt 5e-6 and ida lt 20e-6 and isu lt 0.01*itia

  * settling from vdd at 90 percent to out within 1 mV of its end value
  let vth = 0.9*vddc
  meas tran t90 when v(vdd)=vth rise=1
  let err = abs(v(out) - outend)
  meas tran tset when err=1m fall=last
  let settle_us = (tset - t90)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  if alive
    echo "settle_us = $&settle_us"
  else
    echo "error: $ramp ramp ends dead, out $&outend itia $&itia ida $&ida istartup $&isu"
  end
  set ramp = slow
  set pass = 1
end
.endc
.end
