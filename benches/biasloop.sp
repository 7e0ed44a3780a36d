doupatch input bias in closed loop, cross-check of the port-current sum

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}

* ac test current for the selected Rf's own value
iac 0 in dc 0 ac 1

* 0.2 pA is 2 uV across 10 Mohm: tight tolerances and gmin far below the
* pa level, which every dc method here takes to a false point
.options gmin=1e-15 abstol=1e-16 reltol=1e-7 vntol=1e-10

.control
set num_threads=1

* operating point from 1 ms of power-on transient alone; 2 ms reads the same
optran 0 0 0 100n 1m 0
op
let heldv = abs(v(in) - v(vcl))
let vrf = v(xdut.xrange.fb10) - v(in)
set held = "$&heldv"
set vrf = "$&vrf"

* the bias is the voltage over Rf divided by Rf's own value, because Rf
* spreads 15 % over the corners; Rf is linear, so an ac test current reads it
ac lin 1 1 1
let rf = real(v(in) - v(xdut.xrange.fb10))
let ib_signed_pa = $vrf / rf * 1e12
let ib_loop_pa = abs(ib_signed_pa)
echo "held $held V, rf $&rf ohm, bias drawn from in $&ib_signed_pa pA"
if $held < 5e-3 and abs(rf - 10e6) < 3e6
  echo "ib_loop_pa = $&ib_loop_pa"
else
  echo "error: in does not hold at vclamp, or rf reads $&rf ohm"
end
.endc
.end
