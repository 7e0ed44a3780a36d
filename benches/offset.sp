doupatch output offset at zero input current, 10 Mohm range

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}

.control
set num_threads=1

* the offset must come from a converged operating point, tried by dynamic
* gmin stepping and then source stepping, because a transient fallback can
* end over 1 mV away from it at out even when it has settled
optran 0 1 1 10n 1u 0
op
let out_mv = (v(out) - v(vref))*1000
let hold_mv = (v(in) - v(vcl))*1000
set out = "$&out_mv"
set hold = "$&hold_mv"

* a converged point repeats exactly from a reset circuit, while fallbacks of
* 1 us and 2 us from power-on end far apart, so a disagreement over 10 uV
* (1 pA on 10 Mohm) marks a fallback
reset
optran 0 1 1 10n 2u 0
op
let drift_uv = 1000*abs((v(out) - v(vref))*1000 - $out)
set drift = "$&drift_uv"

if abs($hold) < 5 and abs($out) < 500 and $drift < 10
  echo "drift_uv = $drift"
  echo "out_mv = $out"
else
  echo "error: no converged operating point, out - vref $out mV, in - vclamp $hold mV, $drift uV apart between two solutions"
end
.endc
.end
