doupatch input bias in closed loop, cross-check of the port-current sum

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}

* 0.2 pA is 2 uV across 10 Mohm: tight tolerances and gmin far below the
* pa level, which every dc method here takes to a false point
.options gmin=1e-15 abstol=1e-16 reltol=1e-7 vntol=1e-10

.control
set num_threads=1

* operating point from 1 ms of power-on transient alone; 2 ms reads the same
optran 0 0 0 100n 1m 0
op
let held = abs(v(in) - v(vcl))
let ib_signed_pa = (v(xdut.xrange.fb10) - v(in)) / 10e6 * 1e12
let ib_loop_pa = abs(ib_signed_pa)
echo "in $&v(in) V, vclamp $&v(vcl) V, tia_out $&v(xdut.tia_out) V, bias drawn from in $&ib_signed_pa pA"
if held < 5e-3
  echo "ib_loop_pa = $&ib_loop_pa"
else
  echo "error: in does not hold at vclamp"
end
.endc
.end
