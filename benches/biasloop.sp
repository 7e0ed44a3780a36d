doupatch input bias in closed loop, cross-check of the port-current sum

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}
.csparam vddc = {vdd}
.csparam live_hold_v = {live_hold}
.csparam live_rf_c = {live_rf}

* ac test current for the selected Rf's own value
iac 0 in dc 0 ac 1

* 0.2 pA is 2 uV across 10 Mohm: tight tolerances and gmin far below the
* pa level, which every dc method here takes to a false point
.options gmin=1e-15 abstol=1e-16 reltol=1e-7 vntol=1e-10

.control
set num_threads=1

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

* operating point from 1 ms of power-on transient alone, the sources ramped
* over 100 us; 2 ms reads the same. The transient holds time at zero, so a
* pwl ramp on vsup would leave the supply off: the ramp is optran's own
optran 0 0 0 1u 1m 100u
op
let heldv = abs(v(in) - v(vcl))
let vrf = v(xdut.xrange.fb10) - v(in)
set held = "$&heldv"
set vrf = "$&vrf"

* every chain node between the rails
let lowest = vddc
let highest = 0
foreach node $chain
  let lowest = min(lowest, v($node))
  let highest = max(highest, v($node))
end
set lowest = "$&lowest"
set highest = "$&highest"

* the bias is the voltage over Rf divided by Rf's own value, because Rf
* spreads 15 % over the corners; Rf is linear, so an ac test current reads it
ac lin 1 1 1
let rf = real(v(in) - v(xdut.xrange.fb10))
let ib_signed_pa = $vrf / rf * 1e12
let ib_loop_pa = abs(ib_signed_pa)
echo "held $held V, rf $&rf ohm, bias drawn from in $&ib_signed_pa pA, chain nodes from $lowest V to $highest V"
if $held < live_hold_v and abs(rf - 10e6) < live_rf_c*10e6 and $lowest >= 0 and $highest <= vddc
  echo "ib_loop_pa = $&ib_loop_pa"
else
  echo "error: in does not hold at vclamp, rf reads $&rf ohm, or a chain node sits off the rails, from $lowest V to $highest V"
end
.endc
.end
