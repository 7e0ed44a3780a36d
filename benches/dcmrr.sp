difference amplifier op-amp common-mode rejection over vclamp

* bench environment
vsupply vdd 0 {vdd}
vrefsrc vrefs 0 {vref}
vclampsrc vclamps 0 {vref} ac 0
vsupb vdd_bias 0 {vdd}
xbias vdd_bias 0 ibias_line bias_da
vsense ibiasc ibias_line 0
rsupply vdd vddc 1
rref vrefs vrefc 100
rclamp vclamps vclampc 1k
.csparam vddc = {vdd}
.csparam vrefv = {vref}

* no current: vtia follows the vclamp pin, plus a differential probe
vdiff vtia vclampc dc 0 ac 0
xdut vddc 0 vtia vclampc vrefc out ibiasc diffamp
cload out 0 20p

.include $ROOT/benches/opamp_bias.spice

.control
set num_threads=1

* own output offset with no current, vclamp at vref
alter vclampsrc dc = vrefv
op
let offmv = 1000*(v(out) - v(vrefc))
let sink = i(vsense)*1e6
set offset = "$&offmv"
set sink = "$&sink"
set alive = 1
if abs($offset) > 20
  set alive = 0
  echo "dcmrr: output $offset mV off vref at vclamp = vref"
end
if $sink < sink_min_ua or $sink > sink_max_ua
  set alive = 0
  echo "dcmrr: bias sink $sink uA outside 5 to 20 uA at vclamp = vref"
end

* with vtia at the vclamp pin and matched resistors out stays at vref, and
* d(out - vref)/d(vclamp) is the op-amp's common-mode gain over its
* differential gain; each slope is an ac analysis at 1 mHz, because separate
* operating points differ by far more than the microvolts involved
let npoint = floor((vddc - 0.6)/0.1 + 0.5) + 1
set npoint = "$&npoint"
set k = 0
set worst = 1000
set worstv = 0
repeat $npoint
  let vset = 0.3 + $k*0.1
  set vset = "$&vset"
  alter vclampsrc dc = $vset

  * operating point
  alter vclampsrc acmag = 0
  alter vdiff acmag = 0
  op
  let offmv = 1000*(v(out) - v(vrefc))
  let cmv = v(xdut.inp)
  let sink = i(vsense)*1e6
  set off = "$&offmv"
  set cm = "$&cmv"
  set sink = "$&sink"

  * common-mode slope
  alter vclampsrc acmag = 1
  ac lin 1 1m 1m
  let slope = mag((v(out) - v(vrefc))/v(vclampc))
  let cmrrdb = -db(slope)
  set cmrr = "$&cmrrdb"

  * subtraction gain, which falls off -1 as the loop gain drops
  alter vclampsrc acmag = 0
  alter vdiff acmag = 1
  ac lin 1 1m 1m
  let gerr = mag(v(out)/(v(vtia) - v(vclampc)) + 1)
  let gerrppm = 1e6*gerr
  set gerr = "$&gerrppm"

  * 1000 ppm is a loop gain of 60 dB, far below a live amplifier's
  echo "point: vclamp $vset V, cm $cm V, out-vref $off mV, gain error $gerr ppm, cmrr $cmrr dB, bias sink $sink uA"
  if abs($off) > 20 or $gerr > 1000
    set alive = 0
    echo "dcmrr: amplifier dead or clipped at vclamp $vset V"
  end
  if $sink < sink_min_ua or $sink > sink_max_ua
    set alive = 0
    echo "dcmrr: bias sink $sink uA outside 5 to 20 uA at vclamp $vset V"
  end
  if $cmrr < $worst
    set worst = $cmrr
    set worstv = $vset
  end
  let knext = $k + 1
  set k = "$&knext"
end

if $alive = 1
  echo "offset_mv = $offset"
  echo "cmrr_worst_vclamp = $worstv"
  echo "cmrr_db = $worst"
else
  echo "error: difference amplifier dead, clipped or unbiased, no cmrr figure"
end
.endc
.end
