doupatch output offset at zero input current, 10 Mohm range

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}

.control
set num_threads=1

* source stepping can fail on the range network, and ngspice's 10 us
* transient fallback then stops mid-slew; 1 ms from power-on reaches the
* channel's real operating point
optran 0 0 1 100n 1m 0
op
let out_mv = (v(out) - v(vref))*1000
if abs(v(in) - v(vcl)) < 5e-3 and abs(out_mv) < 500
  echo "out_mv = $&out_mv"
else
  echo "error: channel not at its operating point"
end
.endc
.end
