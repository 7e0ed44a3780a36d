tia_opamp input-pair gm over common mode in 10 mV steps

.csparam vddc = {vdd}

* supplies, and the bias block on its own supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vsupb vdd_bias 0 {vdd}
xbias vdd_bias 0 ibias_line bias_tia
vsense ibias ibias_line 0
vmid mid 0 {vdd/2}

* common mode through the command source impedance
vcm cm 0 {vdd/2}
rcm cm inp 1k

* open loop at ac, output held at mid supply by a slow dc loop
rlp out lp 1g
clp lp 0 1
bdc innd 0 v = v(inp) + v(lp) - v(mid)
vac inn innd dc 0 ac 1
cload out 0 5p

xdut vdd 0 inp inn out ibias tia_opamp

.include $ROOT/benches/opamp_bias.spice

.control
set num_threads=1
let fmeas = 200e3
let nstep = floor((vddc - 0.6)/0.01 + 0.5) + 1
set nstep = "$&nstep"
set alive = 1

* mid-supply reference with a live-amplifier check
let vmidc = vddc/2
alter vcm dc = vmidc
op
let outv = v(out)
let ptailv = v(xdut.ptail)
let sink = i(vsense)*1e6
set outv = "$&outv"
set ptailv = "$&ptailv"
set sink = "$&sink"
echo "mid supply: out $outv V, ptail $ptailv V, bias sink $sink uA"
if abs(outv - vddc/2) > 0.05
  set alive = 0
end
if ptailv < vddc/2
  set alive = 0
end
set biased = 1
if sink < sink_min_ua or sink > sink_max_ua
  set biased = 0
end
ac lin 1 200k 200k
let gtmp = mag(v(out))
set gref = "$&gtmp"
* a dead amplifier has no -20 dB/decade region at 200 kHz
if gtmp < 5
  set alive = 0
end
destroy all

set rmin = 1e9
set rmax = -1e9
let k = 0
repeat $nstep
  let vc = 0.3 + k*0.01
  alter vcm dc = vc
  ac lin 1 200k 200k
  let r = mag(v(out))/$gref
  if $alive = 1
    echo "vcm $&vc gm_rel $&r"
  end
  if r < $rmin
    set rmin = "$&r"
  end
  if r > $rmax
    set rmax = "$&r"
  end
  destroy all
  let k = k + 1
end

let devmax = 100*abs($rmin - 1)
if abs($rmax - 1) > abs($rmin - 1)
  let devmax = 100*abs($rmax - 1)
end
let gbw_est = $gref*200e3/1e6
* a bench whose bias block is off gives no figure; an amplifier that is
* biased but fails at mid supply, as with its tail steered away, fails the row
if $biased = 0
  echo "error: bias sink outside 5 to 20 uA, $sink uA; no figure"
end
if $biased = 1 and $alive = 0
  echo "dev_pct = 100"
  echo "gm bench: amplifier not alive at mid supply, out $outv V, ptail $ptailv V"
end
if $biased = 1 and $alive = 1
  echo "dev_pct = $&devmax"
  echo "gm_min_rel = $rmin"
  echo "gm_max_rel = $rmax"
  echo "gbw_est_mhz = $&gbw_est"
end
.endc
.end
