difference amplifier loop margin, gain and output

* bench environment
vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
vclampsrc vclamps 0 {vref}
vtia vtia 0 {vref}

* each amplifier copy has its own bias block, on a supply of their own
vsupb vdd_bias 0 {vdd}

* closed loop, output and gain
rsupply vdd vddc 1
rref vrefs vrefc 100
rclamp vclamps vclampc 1k
xbias vdd_bias 0 ibias_line bias_da
vsense ibiasc ibias_line 0
xdut vddc 0 vtia vclampc vrefc out ibiasc diffamp
cload out 0 20p

* same amplifier and network, loop opened at the op-amp output
rsupplyl vdd vddl 1
rrefl vrefs vrefl 100
rclampl vclamps vclampl 1k
xbiasl vdd_bias 0 ibias_linel bias_da
vsensel ibiasl ibias_linel 0
xamp vddl 0 inp inn oa ibiasl diffamp_opamp
vprobe oa outl dc 0 ac 0
iprobe 0 oa dc 0 ac 0
xnet 0 vtia vclampl vrefl outl inn inp diffamp_network
cloadl outl 0 20p

.include $ROOT/benches/opamp_bias.spice

.control
set num_threads=1

* output and subtraction gain, each bias sink within 5 to 20 uA
op
let sink = i(vsense)*1e6
let sinkl = i(vsensel)*1e6
set sink = "$&sink"
set sinkl = "$&sinkl"
echo "bias sinks: closed loop $sink uA, open loop $sinkl uA"
set alive = 1
if $sink < sink_min_ua or $sink > sink_max_ua or $sinkl < sink_min_ua or $sinkl > sink_max_ua
  set alive = 0
end
let vout_v = v(out)
let vcm_v = v(xdut.inp)
let vtia_lo = vout_v - 0.5
let vtia_hi = vout_v + 0.5
set vout_v = "$&vout_v"
set vcm_v = "$&vcm_v"
set vtia_hi = "$&vtia_hi"
alter vtia dc = $&vtia_lo
op
let vhi = v(out)
set vhi = "$&vhi"
alter vtia dc = $vtia_hi
op
let gain_err_pct = 100*(($vhi - v(out)) - 1)
set gain_err_pct = "$&gain_err_pct"
alter vtia dc = $vout_v

* tian probe, voltage then current injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 10 1g
set vrun = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let vx1 = {$vrun}.oa
let ix1 = {$vrun}.vprobe#branch
let cross = ix1*v(oa) - vx1*i(vprobe)
let tloop = -1/(1 - 1/(2*cross + vx1 + i(vprobe)))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let npts = length(tdb)
let pm_deg = 0
let ugf_mhz = 0
if $alive = 1 and tdb[0] > 20 and abs(tph[0]) < 45 and tdb[npts-1] < 0
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let pm_deg = 180 + phu
  let ugf_mhz = ugf/1e6
end

if $alive = 1
  echo "vout_v = $vout_v"
  echo "vcm_v = $vcm_v"
  echo "gain_err_pct = $gain_err_pct"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "error: a bias sink outside 5 to 20 uA, closed loop $sink uA, open loop $sinkl uA; no figure"
end
.endc
.end
