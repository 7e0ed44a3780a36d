doupatch output offset at zero input current, 10 Mohm range

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}
.csparam vrefc = {vref}
.csparam live_hold_mv = {live_hold*1000}
.csparam live_out_mv = {live_out*1000}

* 10 uV at out is 1 pA on 10 Mohm, far below what reltol 1e-3 resolves
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

.control
set num_threads=1

* at these tolerances direct methods land on false points, so the operating
* point is a power-on transient with the sources ramped over 100 us
optran 0 0 0 1u 400u 100u
op
let out_mv = (v(out) - v(vref))*1000
let hold_mv = (v(in) - v(vcl))*1000
set out = "$&out_mv"
set hold = "$&hold_mv"

* path case: a transient from that point to vref + 10 mV, then one back;
* a point that has not settled, or sits anywhere within the tolerance band,
* ends elsewhere
let vhigh = vrefc + 10m
set vhigh = "$&vhigh"
alter vcls dc = $vhigh
optran 0 0 0 1u 300u 0
op
alter vcls dc = $&vrefc
optran 0 0 0 1u 300u 0
op
let path_uv = 1000*abs((v(out) - v(vref))*1000 - $out)
set path = "$&path_uv"

echo "out - vref $out mV, in - vclamp $hold mV, back from vref + 10 mV $path uV apart"
if abs($hold) < live_hold_mv and abs($out) < live_out_mv and $path < 10
  echo "out_mv = $out"
else
  echo "error: no resolved operating point, out - vref $out mV, in - vclamp $hold mV, $path uV apart after vref + 10 mV"
end
.endc
.end
