tia_opamp input-pair devices: gm/Id sweep, slope factor and inversion coefficient

.csparam vddc = {vdd}
.options sparse

* follower, for the pair voltages at each pair's own common mode
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vsupb vdd_bias 0 {vdd}
xbias vdd_bias 0 ibias_line bias_tia
vsense ibias ibias_line 0
vcm cm 0 {vdd/2}
rcm cm inp 1k
cload out 0 5p
xdut vdd 0 inp out out ibias tia_opamp

* one drawn finger of each pair device, body on source as in the block;
* drain held at the block's vds, gate closes the loop on the drain current
vdn dn 0 2
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=3.625 pd=25.29 ps=25.29
irn 0 gn dc 1u ac 1
fn gn 0 vdn -1
rgn gn 0 1e15
vsp sp 0 {vdd}
vdp dp 0 1
xp dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=7.25 as=7.25 pd=50.29 ps=50.29
irp gp 0 dc 1u ac 1
fp gp 0 vdp -1
rgp gp sp 1e15

* thermal voltage at the run temperature
but ut 0 v = 8.617333e-5*(temper + 273.15)

.include $ROOT/benches/opamp_bias.spice

.control
set num_threads=1
set alive = 1
* fingers a device: nmos 8 of 25 um, pmos 16 of 50 um
set fn = 8
set fp = 16
let vd = vddc
set vd = "$&vd"

* pmos pair alone near the low rail, nmos pair alone near the high one
let vc = 0.5
alter vcm dc = vc
op
let utv = v(ut)
set ut = "$&utv"
let x = v(xdut.ptail) - v(inp)
set vsgb = "$&x"
let x = v(xdut.ptail) - v(xdut.c2)
set vsdb = "$&x"
let x = v(inp) - v(xdut.ntail)
set vgs_off = "$&x"
if abs(v(out) - v(inp)) > 0.02
  set alive = 0
  echo "gmid bench: follower does not follow at vcm 0.5 V"
end
let sink = i(vsense)*1e6
if sink < sink_min_ua or sink > sink_max_ua
  set alive = 0
  echo "gmid bench: bias sink $&sink uA outside 5 to 20 uA at vcm 0.5 V"
end
let vc = vddc - 0.5
alter vcm dc = vc
op
let x = v(inp) - v(xdut.ntail)
set vgsb = "$&x"
let x = v(xdut.a2) - v(xdut.ntail)
set vdsb = "$&x"
let x = v(xdut.ptail) - v(inp)
set vsg_off = "$&x"
if abs(v(out) - v(inp)) > 0.02
  set alive = 0
  echo "gmid bench: follower does not follow at vcm vdd - 0.5 V"
end
let sink = i(vsense)*1e6
if sink < sink_min_ua or sink > sink_max_ua
  set alive = 0
  echo "gmid bench: bias sink $&sink uA outside 5 to 20 uA at vcm vdd - 0.5 V"
end
echo "block: vgs_n $vgsb vds_n $vdsb, vsg_p $vsgb vsd_p $vsdb, off pair vgs_n $vgs_off vsg_p $vsg_off"
destroy all

alter vdn dc = $vdsb
let x = vd - $vsdb
alter vdp dc = $&x

* operating current a device: the replica's current at the block's gate
* voltage, by newton steps on ln(id) against vgs
set idn = 50e-6
set idp = 50e-6
repeat 8
  let x = $idn/$fn
  alter irn dc = x
  let x = $idp/$fp
  alter irp dc = x
  op
  let en = $vgsb - v(gn)
  let ep = $vsgb - (v(sp) - v(gp))
  set en = "$&en"
  set ep = "$&ep"
  ac lin 1 1 1
  let x = $idn*exp($en*$fn/(mag(v(gn))*$idn))
  set idn = "$&x"
  let x = $idp*exp($ep*$fp/(mag(v(gp) - v(sp))*$idp))
  set idp = "$&x"
  destroy all
end
echo "newton: last vgs step nmos $en V, pmos $ep V"
if abs($en) > 1e-6 or abs($ep) > 1e-6
  set alive = 0
  echo "gmid bench: replica gate voltage does not reach the block's"
end
if $idn < 25e-6 or $idn > 100e-6 or $idp < 25e-6 or $idp > 100e-6
  set alive = 0
  echo "gmid bench: pair current outside 25 to 100 uA, nmos $idn A, pmos $idp A"
end

* sweep from a thousandth to ten times the operating current: the pmos
* gm/id still rises two decades down
set gmax_n = 0
set gmax_p = 0
set imax_n = 0
set imax_p = 0
let k = 0
repeat 41
  let sc = 10^(-3 + k/10)
  let xn = $idn*sc/$fn
  let xp = $idp*sc/$fp
  alter irn dc = xn
  alter irp dc = xp
  op
  if abs(i(vdn) + xn) > 1e-3*xn or abs(i(vdp) - xp) > 1e-3*xp
    set alive = 0
    echo "gmid bench: replica does not carry its set current at point $&k"
  end
  if k = 0
    let x = v(gn)
    set vgs_min = "$&x"
    let x = v(sp) - v(gp)
    set vsg_min = "$&x"
  end
  ac lin 1 1 1
  let gmn = 1/(xn*mag(v(gn)))
  let gmp = 1/(xp*mag(v(gp) - v(sp)))
  if gmn > $gmax_n
    set gmax_n = "$&gmn"
    let x = xn*$fn*1e6
    set imax_n = "$&x"
  end
  if gmp > $gmax_p
    set gmax_p = "$&gmp"
    let x = xp*$fp*1e6
    set imax_p = "$&x"
  end
  let u = $idn*sc*1e6
  echo "sweep id $&u uA: gm/id nmos $&gmn, pmos $&gmp 1/V"
  destroy all
  let k = k + 1
end

* the other pair must be off: below a thousandth of the current
if $vgs_off > $vgs_min or $vsg_off > $vsg_min
  set alive = 0
  echo "gmid bench: the other pair conducts at its own pair's common mode"
end

* at the operating current; n as in benches/tia.sp, the slope factor from
* the peak gm/id, which the nmos reaches near a third of its current
let x = $idn/$fn
alter irn dc = x
let x = $idp/$fp
alter irp dc = x
ac lin 1 1 1
let gmid_n = 1/(($idn/$fn)*mag(v(gn)))
let gmid_p = 1/(($idp/$fp)*mag(v(gp) - v(sp)))
let nop_n = 1/(gmid_n*$ut)
let nop_p = 1/(gmid_p*$ut)
let nslope_n = 1/($gmax_n*$ut)
let nslope_p = 1/($gmax_p*$ut)
let eff_n = gmid_n/$gmax_n
let eff_p = gmid_p/$gmax_p
let ic_n = ((2/eff_n - 1)^2 - 1)/4
let ic_p = ((2/eff_p - 1)^2 - 1)/4
let n_ratio = nop_n/nop_p
let mirror_err_pct = 100*(n_ratio/(15/14) - 1)
let iop_n_ua = $idn*1e6
let iop_p_ua = $idp*1e6
let i_ratio = $idn/$idp
let gm_step_pct = 100*((gmid_n*$idn)/(gmid_p*$idp) - 1)
if $alive = 1
  echo "iop_n_ua = $&iop_n_ua"
  echo "iop_p_ua = $&iop_p_ua"
  echo "gmid_n = $&gmid_n"
  echo "gmid_p = $&gmid_p"
  echo "n_n = $&nop_n"
  echo "n_p = $&nop_p"
  echo "nslope_n = $&nslope_n"
  echo "nslope_p = $&nslope_p"
  echo "gmax_at_n_ua = $imax_n"
  echo "gmax_at_p_ua = $imax_p"
  echo "eff_n = $&eff_n"
  echo "eff_p = $&eff_p"
  echo "ic_n = $&ic_n"
  echo "ic_p = $&ic_p"
  echo "n_ratio = $&n_ratio"
  echo "mirror_err_pct = $&mirror_err_pct"
  echo "i_ratio = $&i_ratio"
  echo "gm_step_pct = $&gm_step_pct"
else
  echo "error: gmid bench: the follower is not alive and biased, or a pair device does not conduct as expected; no figures printed"
end
.endc
.end
