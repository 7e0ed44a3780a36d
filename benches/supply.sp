doupatch idle supply current

.include $ROOT/benches/channel.spice
.csparam vrefc = {vref}

vsup vsup 0 dc 0 pwl(0 0 1u {vdd})
vcls vcls 0 {vref}

.control
set num_threads=1
save i(vsup) out @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id]
* steps over 50 ns let one newton iterate put in at volts above vdd, where
* the res_xhigh_po bodies run away to kilovolts and stay there; 100 ns was
* not enough at tt on the extracted core
tran 0.5u 200u 0 50n

let last = length(time) - 1
let outend = v(out)[last]
let isu = abs(@m.xdut.xbias.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id][last])
let itia = @m.xdut.xbias.xmsink_tia.msky130_fd_pr__nfet_g5v0d10v5[id][last]
let ida = @m.xdut.xbias.xmsink_da.msky130_fd_pr__nfet_g5v0d10v5[id][last]
let alive = abs(outend - vrefc) lt 0.05 and itia gt 5e-6 and itia lt 20e-6 and ida gt 5e-6 and ida lt 20e-6 and isu lt 0.01*itia

let idd = -i(vsup)
meas tran iavg avg idd from=150u to=200u
let idd_ua = iavg*1e6
if alive
  echo "idd_ua = $&idd_ua"
else
  echo "error: channel dead, out $&outend itia $&itia ida $&ida istartup $&isu"
end
.endc
.end
