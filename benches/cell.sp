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

* ac probe for the channel's own lag
iac 0 in dc 0 ac 1

* the membrane starts at vclamp with the range network
.nodeset v(m)={vref}

.control
set num_threads=1

optran 0 1 1 100n 1m 0
set wr_singlescale
set wr_vecnames

* channel lag, 10 Mohm range with the cell parked
alter rser resistance = 1e15
ac dec 40 100 10meg
let z = mag(v(out))
let zcut = z[0]/sqrt(2)
meas ac fcut when z = zcut fall=1
let tlag = 1/(2*pi*fcut)
set tlag = "$&tlag"

* each analysis starts from the deck again, because source stepping from the
* last solution fails and the transient fallback leaves the cell charging
reset
save out vref vcl in
tran 0.2u 1.25m
let last = length(time) - 1
let tauf = $tlag
if abs(v(in)[last] - v(vcl)[last]) < 5e-3
  write cell_noleak.raw v(out) v(vref) v(vcl) tauf
  wrdata cell_noleak.txt v(out) v(vref)
else
  echo "error: in does not follow vclamp"
end

reset
alter rleak resistance = 100meg
save out vref vcl in
tran 0.2u 1.25m
let last = length(time) - 1
let tauf = $tlag
if abs(v(in)[last] - v(vcl)[last]) < 5e-3
  write cell_leak.raw v(out) v(vref) v(vcl) tauf
  wrdata cell_leak.txt v(out) v(vref)
else
  echo "error: in does not follow vclamp"
end
.endc
.end
