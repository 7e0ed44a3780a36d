tia_opamp follower loop gain, input capacitance, supply current and slope factors

.csparam vddc = {vdd}

* mid_only=1 measures at mid supply alone, for the model bench
.param mid_only=0
.csparam midonly = {mid_only}
.options sparse keepopinfo

* bias blocks, on their own supply so that idd is the follower's alone
vsupb vdd_bias 0 {vdd}

* follower into 5 pF, loop broken at inn for tian's method
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
xbias_follower vdd_bias 0 ibias_follower bias_tia
vsense_follower ibias ibias_follower 0
vcm cm 0 {vdd/2}
rcm cm inp 1k
vinj inn out dc 0 ac 1
iinj 0 inn dc 0 ac 0
cload out 0 5p
xfollower vdd 0 inp inn out ibias tia_opamp
xswitch xfollower.swd switch_replica

* input capacitance at inn, output held by a slow dc loop
vsupc vdd_cin_src 0 {vdd}
rsupc vdd_cin_src vdd_cin 1
xbias_cin vdd_bias 0 ibias_cin bias_tia
vsense_cin ibiasc ibias_cin 0
vmid mid 0 {vdd/2}
rcmc cm inpc 1k
rlp outc lp 1g
clp lp 0 1
bdc innd 0 v = v(inpc) + v(lp) - v(mid)
vcin innc innd dc 0 ac 1
cloadc outc 0 5p
xcin vdd_cin 0 inpc innc outc ibiasc tia_opamp

* output swing, inverting gain of ten into the diffamp input resistor
vsupd vddd_src 0 {vdd}
rsupd vddd_src vddd 1
xbias_swing vdd_bias 0 ibias_swing bias_tia
vsense_swing ibiasd ibias_swing 0
rcmd mid inpd 1k
vdrive drive 0 {vdd/2}
rind drive innd_sw 20k
rfbd outd innd_sw 200k
rloadd outd mid 200k
cloadd outd 0 5p
xswing vddd 0 inpd innd_sw outd ibiasd tia_opamp

* pair replicas at their operating currents, body on source as in the block
vrep vrep 0 {vdd}
ipr prg 0 dc 50u ac 1
xpr prg prg vrep vrep sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58
inr vrep nrg dc 53.6u ac 1
xnr nrg nrg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* thermal voltage
but ut 0 v = 8.617333e-5*(temper + 273.15)

.include $ROOT/benches/opamp_bias.spice
.include $ROOT/benches/switch_replica.spice

.control
set num_threads=1
let vm = vddc/2
let vtop = vddc - 0.3
set alive = 1

* the cin and swing copies sleep during the sweep, so that each operating
* point solves one op-amp instead of three
alter vsupc dc = 0
alter vsupd dc = 0

* handover centre: half the switch current at vdd - 0.3 V
dc vcm 0.3 $&vtop 0.1
let cmv = v(cm)
let isw = i(v.xswitch.vsense)
let npt = length(isw)
let full = isw[npt - 1]
let frac = isw/full
let nbelow = mean(frac lt 0.5)*npt
let first = frac[0]
set full = "$&full"
set first = "$&first"
if first < 0.1 and full > 20e-6 and nbelow > 0 and nbelow < npt
  let vlow = cmv[nbelow - 1]
  let vhigh = vlow + 0.1
  dc vcm $&vlow $&vhigh 0.01
  let cmv = v(cm)
  let frac = i(v.xswitch.vsense)/$full
  let k = mean(frac lt 0.5)*length(frac)
  if k > 0 and k < length(frac)
    let f0 = frac[k - 1]
    let f1 = frac[k]
    let v0 = cmv[k - 1]
    let v1 = cmv[k]
    let centre = v0 + (0.5 - f0)*(v1 - v0)/(f1 - f0)
    set centre = "$&centre"
  else
    set alive = 0
  end
else
  set alive = 0
end
if $alive = 0
  echo "error: no handover found, switch share at 0.3 V $first, switch current at vdd - 0.3 V $full A"
  set centre = "$&vm"
end
echo "handover centre $centre V"
destroy all

* 0.1 V steps, mid supply and the centre
let npt = floor((vtop - 0.3)/0.1 + 0.5) + 1
set points = ( $&vm )
if midonly < 0.5
  set points = ( )
  let previous = 0
  let k = 0
  repeat $&npt
    let x = 0.3 + k*0.1
    foreach extra $&vm $centre
      let e = $extra
      if e > previous + 1e-3 and e < x - 1e-3
        set points = ( $points $extra )
      end
    end
    set points = ( $points $&x )
    let previous = x
    let k = k + 1
  end
end

* follower at each point, live check from the first ac's operating point
set stable = 1
set pmmin = 1000
set gbwmin = 1e12
foreach vc $points
  alter vcm dc = $vc
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1k 1g
  set vplot = $curplot
  let loop_v = -v(out)/v(inn)
  setplot previous
  let offmv = 1000*(v(out) - $vc)
  let ptailv = v(xfollower.ptail)
  let ntailv = v(xfollower.ntail)
  let vswv = v(xfollower.vsw)
  let biasv = vddc - v(ibias)
  let iddv = -i(vsup)*1e6
  let sinkv = i(vsense_follower)*1e6
  echo "vcm $vc V: out - vcm $&offmv mV, ptail $&ptailv V, ntail $&ntailv V, vsw $&vswv V, vdd - ibias $&biasv V, idd $&iddv uA, bias sink $&sinkv uA"
  set live = 1
  if abs(offmv) > 5
    set live = 0
    echo "error: follower output off its input at vcm $vc V, out - vcm $&offmv mV"
  end
  * ntail floats up to about 1.2 V while the nmos pair is off
  let pfloor = $vc
  if vswv < $vc
    let pfloor = vswv
  end
  if ptailv < pfloor + 0.3 or ptailv > vddc - 0.1 or ntailv < -0.05 or ntailv > vddc - 0.1
    set live = 0
    echo "error: tail off its range at vcm $vc V, ptail $&ptailv V, ntail $&ntailv V"
  end
  if biasv < 0.5 or biasv > vddc - 0.3 or iddv < 150
    set live = 0
    echo "error: bias dead at vcm $vc V, vdd - ibias $&biasv V, idd $&iddv uA"
  end
  if sinkv < sink_min_ua or sinkv > sink_max_ua
    set live = 0
    echo "error: bias sink outside 5 to 20 uA at vcm $vc V, $&sinkv uA"
  end
  if abs($vc - vm) < 1e-6
    set idd = "$&iddv"
    set vsw = "$&vswv"
    set ibias = "$&sinkv"
  end
  if $live = 0
    set alive = 0
  else
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 40 1k 1g
    let loop_i = i(vinj)/(1 - i(vinj))
    let loop_v = {$vplot}.loop_v
    let loop_gain = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
    let gain = mag(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    let gain1k = gain[0]
    meas ac fc when gain=1 fall=1
    meas ac phc find phase when gain=1 fall=1
    * folded into -180 to 180 deg, an unstable follower reads negative
    let pm = 180 + phc
    let pm = pm - 360*floor((pm + 180)/360)
    let fcm = fc/1e6
    echo "vcm $vc V: gbw $&fcm MHz, pm $&pm deg, loop gain at 1 kHz $&gain1k"
    if gain1k < 100 or pm <= 0
      set stable = 0
      echo "error: follower unstable or without gain at vcm $vc V, pm $&pm deg, loop gain at 1 kHz $&gain1k"
    end
    if abs($vc - vm) < 1e-6
      set gbwmid = "$&fcm"
      set pmmid = "$&pm"
    end
    if pm < $pmmin
      set pmmin = "$&pm"
      set pmvcm = $vc
    end
    if fcm < $gbwmin
      set gbwmin = "$&fcm"
      set gbwvcm = $vc
    end
  end
  destroy all
end

* input capacitance and slope factors, all copies awake
alter vsupc dc = vddc
alter vsupd dc = vddc
alter vcm dc = vm
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 1k 1g
set vplot = $curplot
setplot previous
let outcmv = 1000*(v(outc) - vm)
let sinkc = i(vsense_cin)*1e6
let sinks = i(vsense_swing)*1e6
let utv = v(ut)
set ut = "$&utv"
echo "mid supply: outc - vmid $&outcmv mV, bias sinks cin $&sinkc uA, swing $&sinks uA"
if abs(outcmv) > 50
  set alive = 0
  echo "error: cin copy off mid supply, outc - vmid $&outcmv mV"
end
if sinkc < sink_min_ua or sinkc > sink_max_ua or sinks < sink_min_ua or sinks > sink_max_ua
  set alive = 0
  echo "error: bias sink outside 5 to 20 uA at mid supply, cin $&sinkc uA, swing $&sinks uA"
end
setplot $vplot
let cin = -imag(i(vcin))/(2*pi*frequency)
meas ac cin1 find cin at=1e6
let cinp = cin1*1e12
let nn = 53.6e-6*mag(v(nrg))/$ut
let np = 50e-6*mag(v(vrep) - v(prg))/$ut
let nn1 = nn[0]
let np1 = np[0]
let nratio = nn1/np1
set cinmid = "$&cinp"
set nn = "$&nn1"
set np = "$&np1"
set nratio = "$&nratio"
destroy all

if $alive = 1 and $stable = 1
  echo "pm_deg = $pmmid"
  echo "pm_min_deg = $pmmin"
  echo "pm_min_vcm_v = $pmvcm"
  echo "vsw_v = $vsw"
  echo "handover_v = $centre"
  echo "gbw_mhz = $gbwmid"
  echo "gbw_min_mhz = $gbwmin"
  echo "gbw_min_vcm_v = $gbwvcm"
  echo "cin_pf = $cinmid"
  echo "n_n = $nn"
  echo "n_p = $np"
  echo "n_ratio = $nratio"
  echo "idd_ua = $idd"
  echo "ibias_ua = $ibias"

  * output swing, input driven 0.3 V beyond full scale each way
  let vlo = vm - 0.3
  let vhi = vm + 0.3
  dc vdrive $&vlo $&vhi 0.6
  let swlo = vecmin(v(outd))
  let swhi = vddc - vecmax(v(outd))
  echo "swing_lo_v = $&swlo"
  echo "swing_hi_v = $&swhi"
  destroy all

  * input-referred noise, less the 1 kohm source resistor
  alter vcm acmag = 1
  noise v(out) vcm dec 10 1 10meg
  setplot previous
  let kt4r = 4*1.380649e-23*($ut/8.617333e-5)*1e3
  let en = sqrt(abs(inoise_spectrum^2 - kt4r))
  let en1hz = en[0]
  let en1mhz = en[60]
  let en_1hz_uv = en1hz*1e6
  let en_white_nv = en1mhz*1e9
  echo "en_1hz_uv = $&en_1hz_uv"
  echo "en_white_nv = $&en_white_nv"
  destroy all
else
  echo "error: tia_opamp not alive or not stable as a follower, no gain, bandwidth, capacitance, swing, noise or supply figure"
end
.endc
.end
