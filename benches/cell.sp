doupatch model cell, 10 mV command step, with and without leak

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
.csparam live_hold_v = {live_hold}
.csparam live_rf_c = {live_rf}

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

* the 1 Gohm membrane carries 10 pA, 100 uV at out, far below what reltol
* 1e-3 resolves
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

.control
set num_threads=1

* at these tolerances direct methods land on false points, so every
* operating point is a power-on transient with the sources ramped over
* 100 us
optran 0 0 0 1u 400u 100u
set wr_singlescale
set wr_vecnames

* channel lag, 10 Mohm range with the cell parked, gated on the range's
* transimpedance and on in holding vclamp
alter rser resistance = 1e15
op
let holdv = v(in) - v(vcl)
set hold = "$&holdv"
ac dec 40 100 10meg
let z = mag(v(out) - v(vref))
let zlow = z[0]
set zlow = "$&zlow"
let zcut = z[0]/sqrt(2)
meas ac fcut when z = zcut fall=1
let tlag = 1/(2*pi*fcut)
set tlag = "$&tlag"
set live = 1
if abs($hold) > live_hold_v or abs($zlow - 10e6) > live_rf_c*10e6
  set live = 0
  echo "error: 10 Mohm range not live for the lag, transimpedance $zlow ohm at 100 Hz, in - vclamp $hold V"
end

* power-on leaves the membrane (about 220 us) some 30 mV off, so the
* transients start from 3 ms of it, and out must be flat before the step.
* Each record runs 3 ms past the step: with 1.2 ms the fitted steady current
* read 0.2 pA above an operating point at the stepped command, 0.04 pA now
optran 0 0 0 1u 3m 100u
alter rser resistance = 10meg
set record = noleak
repeat 2
  if $live = 1
    save out vref vcl in
    tran 1u 3.05m
    let last = length(time) - 1
    let tauf = $tlag
    let y = v(out) - v(vref)
    meas tran y0 find y at=5u
    meas tran y1 find y at=45u
    let drift_uv = 1e6*abs(y1 - y0)
    let holdend = v(in)[last] - v(vcl)[last]
    if abs(holdend) < live_hold_v and drift_uv < 1
      write cell_{$record}.raw v(out) v(vref) v(vcl) tauf
      wrdata cell_{$record}.txt v(out) v(vref)
    else
      echo "error: $record record, in - vclamp $&holdend V at the end, out - vref drifts $&drift_uv uV before the step"
    end
  end
  set record = leak
  alter rleak resistance = 100meg
end
.endc
.end
