doupatch overload recovery, electrode in the bath, command at a range limit for 1 ms and back

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}

.param command=0.3
.csparam vddc = {vdd}
.csparam vrefc = {vref}
.csparam commandc = {command}
.csparam live_hold_mv = {live_hold*1000}
.csparam live_out_c = {live_out}
.csparam live_rail = {live_tran_rail}

* command from vref to its limit and back, 1 us edges through the 1 kohm source
vcls vcls 0 pwl(0 {vref} 20u {vref} 21u {command} 1021u {command} 1022u {vref})

* bath: 10 mohm from the electrode to the reference
rbath in vref 10meg

* out is read to 100 uV of its final value, below what reltol 1e-3 resolves
* (1.65 mV at out)
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

.control
set num_threads=1

* at these tolerances direct methods land on false points, so the operating
* point is a power-on transient with the sources ramped over 100 us
optran 0 0 0 1u 400u 100u

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

save in vcl out vref xdut.tia_out $chain

* the swing of tia_out across its range throws the chain's inner nodes to a
* false state kilovolts off under ngbehavior=hsa unless the step is held
* short; 50 ns still failed once at ss_cold, so the step is 20 ns, and every
* chain node is checked below
tran 0.5u 1271u 0 20n

* every chain node, in and tia_out within live_tran_rail of the rails for
* the whole run
set live = 1
let lowest = 0
let highest = 0
foreach node $chain in xdut.tia_out
  if vecmin(v($node)) < lowest
    let lowest = vecmin(v($node))
  end
  if vecmax(v($node)) > highest
    let highest = vecmax(v($node))
  end
end
echo "command $&commandc V: chain, in and tia_out from $&lowest V to $&highest V"
if lowest < -live_rail or highest > vddc + live_rail
  set live = 0
  echo "error: false state of the range network, chain nodes from $&lowest V to $&highest V, no recovery read"
end

* held before the step: in on the vclamp pin, out at vref
meas tran in0 find v(in) at=19u
meas tran vcl0 find v(vcl) at=19u
meas tran out0 find v(out) at=19u
meas tran vref0 find v(vref) at=19u
let clamp_err_mv = 1000*(in0 - vcl0)
let offset_mv = 1000*(out0 - vref0)
if abs(clamp_err_mv) > live_hold_mv or abs(offset_mv) > 1000*live_out_c
  set live = 0
  echo "error: channel not holding before the step, in - vcl $&clamp_err_mv mV, out - vref $&offset_mv mV"
end

* in back within 1 mV of its value before the step, out - vref within 100 uV
* of its final value, the mean of the last 30 us; both timed from the release
* edge
let y = v(out) - v(vref)
meas tran outend avg y from=1241u to=1271u
let drift = abs(y - outend)
meas tran outdrift max drift from=1191u to=1271u
meas tran inend find v(in) at=1271u
let errin = abs(v(in) - in0)
let errout = abs(y - outend)
let tin = 0
let tout = 0
meas tran tin when errin=1m fall=last from=1021u to=1271u
meas tran tout when errout=100u fall=last from=1021u to=1271u
let in_recovery_us = (tin - 1021u)*1e6
let out_recovery_us = (tout - 1021u)*1e6
let inendmv = 1000*(inend - in0)
let outdriftuv = 1e6*outdrift
echo "command $&commandc V: in - vcl before $&clamp_err_mv mV, out - vref before $&offset_mv mV, in at the end $&inendmv mV off, out drift in the last 80 us $&outdriftuv uV"
if abs(inendmv) > 1 or outdriftuv > 30 or abs(outend) > live_out_c
  set live = 0
  echo "error: channel not recovered by the end of the run, in $&inendmv mV off, out drifts $&outdriftuv uV"
end
if tin < 1021u or tout < 1021u
  set live = 0
  echo "error: no recovery crossing found after the release"
end

if $live = 1
  echo "clamp_err_mv = $&clamp_err_mv"
  echo "in_recovery_us = $&in_recovery_us"
  echo "out_recovery_us = $&out_recovery_us"
end
.endc
.end
