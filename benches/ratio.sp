doupatch 10 Mohm to 1 Mohm transimpedance ratio

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}
.csparam vddc = {vdd}

iin 0 in dc 0

.control
set num_threads=1

* source stepping can fail on the range network, and ngspice's 10 us
* transient fallback then stops mid-slew; 1 ms from power-on reaches the
* channel's real operating point
optran 0 0 1 100n 1m 0
tf v(out) iin
let z = transfer_function
set z10 = "$&z"
alter vrngs dc = vddc
tf v(out) iin
let z = transfer_function
set z1 = "$&z"
let ratio = $z10/$z1
if abs($z10 - 10e6) < 2e6 and abs($z1 - 1e6) < 0.2e6
  echo "ratio = $&ratio"
else
  echo "error: transimpedance off, z10 $z10 z1 $z1"
end
.endc
.end
