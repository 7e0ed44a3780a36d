tia_opamp handover of the tail current from the pmos to the nmos pair

.csparam vddc = {vdd}
.csparam vrefc = {vref}

* follower under test
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
ibias ibias 0 10u
vcm cm 0 {vdd/2}
rcm cm inp 1k
cload out 0 5p
xdut vdd 0 inp out out ibias tia_opamp

* the switch current, read as the current of a replica of the 14 mirror
* diode units held at the same gate and drain voltage
egate repg 0 xdut.swd 0 1
edrain repd 0 xdut.swd 0 1
vrep repd repdm 0
xrep repdm repg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
let vtop = vddc - 0.3
save cm inp out xdut.ptail vrep#branch
dc vcm 0.3 $&vtop 0.02

* live follower at every point
let follow = vecmax(abs(v(out) - v(inp)))
let npt = length(v(cm))
let isw = vrep#branch
let full = isw[npt - 1]
let frac = isw/full
let first = frac[0]
let ptailmin = vecmin(v(xdut.ptail))

meas dc half when frac=0.5 rise=1
meas dc done when frac=0.9 rise=1
if follow < 5e-3 and ptailmin > 0.5 and first < 0.1 and full > 20e-6
  let margin = 1000*(vrefc - 0.2 - done)
  echo "handover_v = $&half"
  echo "handover_done_v = $&done"
  echo "handover_margin_mv = $&margin"
  echo "switch_ua = $&full"
else
  echo "error: no handover, follower error $&follow V, lowest ptail $&ptailmin V, switch share at 0.3 V $&first, switch current $&full A"
end
.endc
.end
