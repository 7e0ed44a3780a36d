doupatch 10 Mohm to 1 Mohm transimpedance ratio

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}
.csparam vddc = {vdd}

iin 0 in dc 0 ac 1

.control
set num_threads=1

optran 0 1 1 100n 1m 0
* transimpedance at 1 Hz; each range starts from the deck again
ac lin 1 1 1
let z = mag(v(out) - v(vref))
set z10 = "$&z"
reset
alter vrngs dc = vddc
ac lin 1 1 1
let z = mag(v(out) - v(vref))
set z1 = "$&z"
let ratio = $z10/$z1
if abs($z10 - 10e6) < 2e6 and abs($z1 - 1e6) < 0.2e6
  echo "ratio = $&ratio"
else
  echo "error: transimpedance off, z10 $z10 z1 $z1"
end
.endc
.end
