tia_opamp handover of the tail current from the pmos to the nmos pair

.csparam vddc = {vdd}
.csparam vrefc = {vref}

* follower under test, bias block on its own supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vsupb vdd_bias 0 {vdd}
xbias vdd_bias 0 ibias_line bias_tia
vsense ibias ibias_line 0
vcm cm 0 {vdd/2}
rcm cm inp 1k
cload out 0 5p
xdut vdd 0 inp out out ibias tia_opamp

* switch current
xswitch xdut.swd switch_replica

.include $ROOT/benches/opamp_bias.spice
.include $ROOT/benches/switch_replica.spice

.control
set num_threads=1
let vtop = vddc - 0.3
save cm inp out xdut.ptail vsense#branch v.xswitch.vsense#branch
dc vcm 0.3 $&vtop 0.02

* live follower and bias at every point
let follow = vecmax(abs(v(out) - v(inp)))
let npt = length(v(cm))
let ibiaslo = vecmin(vsense#branch)
let ibiashi = vecmax(vsense#branch)
let isw = v.xswitch.vsense#branch
let full = isw[npt - 1]
let frac = isw/full
let first = frac[0]
let ptailmin = vecmin(v(xdut.ptail))

meas dc half when frac=0.5 rise=1
meas dc done when frac=0.9 rise=1
echo "bias sink $&ibiaslo A to $&ibiashi A"
if ibiaslo > sink_min_ua*1e-6 and ibiashi < sink_max_ua*1e-6 and follow < 5e-3 and ptailmin > 0.5 and first < 0.1 and full > 20e-6
  let margin = 1000*(vrefc - 0.2 - done)
  echo "handover_v = $&half"
  echo "handover_done_v = $&done"
  echo "handover_margin_mv = $&margin"
  echo "switch_ua = $&full"
else
  echo "error: no handover or bias, follower error $&follow V, lowest ptail $&ptailmin V, switch share at 0.3 V $&first, switch current $&full A, bias sink $&ibiaslo A to $&ibiashi A"
end
.endc
.end
