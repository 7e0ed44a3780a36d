doupatch model cell, 10 mV command step, with and without leak

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}

* 10 mV command step with 1 us edges
vcls vcls 0 dc {vref} pwl(0 {vref} 50u {vref} 51u {vref+10m})

* model cell on the electrode: access resistance, membrane, leak
rser in m 10meg
cmem m vref 22p
rmem m vref 1g
rleak m vref 1e15

* trapezoidal steps ring where the loop recovers from the command edge
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vref vcl in

tran 0.2u 1.25m
let last = length(time) - 1
if abs(v(in)[last] - v(vcl)[last]) < 5e-3
  write cell_noleak.raw v(out) v(vref) v(vcl)
  wrdata cell_noleak.txt v(out) v(vref)
else
  echo "error: in does not follow vclamp"
end

alter rleak resistance = 100meg
tran 0.2u 1.25m
let last = length(time) - 1
if abs(v(in)[last] - v(vcl)[last]) < 5e-3
  write cell_leak.raw v(out) v(vref) v(vcl)
  wrdata cell_leak.txt v(out) v(vref)
else
  echo "error: in does not follow vclamp"
end
.endc
.end
