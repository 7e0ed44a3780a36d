tia_opamp follower loop gain, input capacitance, supply current and slope factors

.csparam vddc = {vdd}
.options sparse

* supplies and bias of the follower under test
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
ibias ibias 0 10u

* unity-gain follower into 5 pF, loop broken at inn for Tian's method
vcm cm 0 {vdd/2}
rcm cm inp 1k
vinj inn out dc 0 ac 1
iinj 0 inn dc 0 ac 0
cload out 0 5p
xdut vdd 0 inp inn out ibias tia_opamp

* second copy for the input capacitance at inn, output held by a slow dc loop
vsupc vdd_cin_src 0 {vdd}
rsupc vdd_cin_src vdd_cin 1
ibiasc ibiasc 0 10u
vmid mid 0 {vdd/2}
rcmc cm inpc 1k
rlp outc lp 1g
clp lp 0 1
bdc innd 0 v = v(inpc) + v(lp) - v(mid)
vcin innc innd dc 0 ac 1
cloadc outc 0 5p
xcin vdd_cin 0 inpc innc outc ibiasc tia_opamp

* inverting gain of ten into the diffamp input resistor for the output swing
vsupd vddd_src 0 {vdd}
rsupd vddd_src vddd 1
ibiasd ibiasd 0 10u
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

* thermal voltage at the run temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
let vm = vddc/2
let vhigh = vddc - 0.3
set vmid = "$&vm"
set vhigh = "$&vhigh"

* live check at each common mode: the follower output on its input, the
* tail source with headroom and the pair or the switch conducting, the
* bias diode and supply current alive, and the cin copy held at mid supply
* by its slow loop; ntail floats up to about 1.2 V while the nmos pair is off
set alive = 1
foreach vc $vmid 0.3 $vhigh
  let vset = $vc
  alter vcm dc = vset
  op
  let offmv = 1000*(v(out) - vset)
  let ptailv = v(xdut.ptail)
  let ntailv = v(xdut.ntail)
  let vswv = v(xdut.vsw)
  let biasv = vddc - v(ibias)
  let outcmv = 1000*(v(outc) - vm)
  let iddv = -i(vsup)*1e6
  echo "vcm $vc V: out - vcm $&offmv mV, ptail $&ptailv V, ntail $&ntailv V, vsw $&vswv V, vdd - ibias $&biasv V, outc - vmid $&outcmv mV, idd $&iddv uA"
  if abs(offmv) > 5 or abs(outcmv) > 50
    set alive = 0
    echo "error: follower output off its input at vcm $vc V, out - vcm $&offmv mV, outc - vmid $&outcmv mV"
  end
  let pfloor = vset
  if vswv < vset
    let pfloor = vswv
  end
  if ptailv < pfloor + 0.3 or ptailv > vddc - 0.1 or ntailv < -0.05 or ntailv > vddc - 0.1
    set alive = 0
    echo "error: tail off its range at vcm $vc V, ptail $&ptailv V, ntail $&ntailv V"
  end
  if biasv < 0.5 or biasv > vddc - 0.3 or iddv < 150
    set alive = 0
    echo "error: bias dead at vcm $vc V, vdd - ibias $&biasv V, idd $&iddv uA"
  end
  if vset = vm
    set idd = "$&iddv"
    set vsw = "$&vswv"
    let utv = v(ut)
    set ut = "$&utv"
  end
  destroy all
end

* follower loop at each common mode; the margin is folded into -180 to 180
* deg, so an unstable follower reads negative and carries no bandwidth
set stable = 1
if $alive = 1
  set pmmin = 1000
  set gbwmin = 1e12
  foreach vc $vmid 0.3 $vhigh
    let vset = $vc
    alter vcm dc = vset
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 40 1k 1g
    let tv = -v(out)/v(inn)
    let cin = -imag(i(vcin))/(2*pi*frequency)
    let nn = 53.6e-6*mag(v(nrg))/$ut
    let np = 50e-6*mag(v(vrep) - v(prg))/$ut
    set vplot = $curplot
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 40 1k 1g
    let ti = i(vinj)/(1 - i(vinj))
    let tv = {$vplot}.tv
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(tl)
    let tph = 180/pi*cph(tl)
    let t1k = tmag[0]
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph when tmag=1 fall=1
    let pm = 180 + phc
    let pm = pm - 360*floor((pm + 180)/360)
    let fcm = fc/1e6
    echo "vcm $vc V: gbw $&fcm MHz, pm $&pm deg, loop gain at 1 kHz $&t1k"
    if t1k < 100 or pm <= 0
      set stable = 0
      echo "error: follower unstable or without gain at vcm $vc V, pm $&pm deg, loop gain at 1 kHz $&t1k"
    end
    if vset = vm
      let cinv = {$vplot}.cin
      meas ac cin1 find cinv at=1e6
      let cinp = cin1*1e12
      let nnv = {$vplot}.nn
      let npv = {$vplot}.np
      let nn1 = nnv[0]
      let np1 = npv[0]
      let nratio = nn1/np1
      set gbwmid = "$&fcm"
      set pmmid = "$&pm"
      set cinmid = "$&cinp"
      set nn = "$&nn1"
      set np = "$&np1"
      set nratio = "$&nratio"
    end
    if pm < $pmmin
      set pmmin = "$&pm"
    end
    if fcm < $gbwmin
      set gbwmin = "$&fcm"
    end
    destroy all
  end
  echo "pm_deg = $pmmid"
  echo "pm_min_deg = $pmmin"
end

if $alive = 1 and $stable = 1
  echo "vsw_v = $vsw"
  echo "gbw_mhz = $gbwmid"
  echo "gbw_min_mhz = $gbwmin"
  echo "cin_pf = $cinmid"
  echo "n_n = $nn"
  echo "n_p = $np"
  echo "n_ratio = $nratio"
  echo "idd_ua = $idd"

  * output swing, input driven 0.3 V beyond full scale each way
  let vlo = vm - 0.3
  let vhi = vm + 0.3
  alter vcm dc = vm
  dc vdrive $&vlo $&vhi 0.6
  let swlo = vecmin(v(outd))
  let swhi = vddc - vecmax(v(outd))
  echo "swing_lo_v = $&swlo"
  echo "swing_hi_v = $&swhi"
  destroy all

  * input-referred noise of the follower, less the 1 kohm source resistor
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
