doupatch loop gain at the tia output, voltage injection against two injections

.param rng=1 cin=10p vset={vref} vac=1 iac=0
.csparam vddc = {vdd}

* channel of ip/doupatch.spice, with the loop opened at tia_opamp out
xbias vdd 0 ibias_tia ibias_da bias
xtia vdd 0 vcl in tia_drv ibias_tia tia_opamp
xrange vdd 0 in tia_out rng range_network
xdiff vdd 0 tia_out vcl vref out ibias_da diffamp
cw_tia tia_out 0 50f
cw_in in 0 20f

* same break point as benches/loop.sp, voltage and current injection
vprb tia_out tia_drv dc 0 ac {vac}
iprb 0 tia_out dc 0 ac {iac}

* board
vsup vsup 0 {vdd}
rsup vsup vdd 1
vcls vcls 0 {vset}
rcls vcls vcl 1k
vrefs vrefs 0 {vref}
rref vrefs vref 100
vrngs vrngs 0 {rng*vdd}
rrng vrngs rng 1k
cel in 0 {cin}
cload out 0 20p

* as benches/loop.sp
.options noopiter nodedamping
.nodeset v(in)={vset} v(tia_out)={vset} v(xrange.fb10)={vset} v(xrange.fb1)={vset}
.include $ROOT/benches/chain.spice

.control
set num_threads=1
optran 0 1 1 100n 1m 0

set k = 0
foreach name lo mid hi
  let vset = 0.3 + $k*(vddc - 0.6)/2
  alterparam vset = $&vset

  * operating point of the checked loop; each run below repeats it
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let hold = 1000*abs(v(in) - v(vcl))
  set hold = "$&hold"

  reset
  save tia_drv tia_out vprb#branch
  ac dec 20 100 1g
  let tv = -v(tia_drv)/v(tia_out)
  set vplot = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  save tia_drv tia_out vprb#branch
  ac dec 20 100 1g
  let ti = i(vprb)/(1 - i(vprb))
  let tv = {$vplot}.tv
  let tt = (tv*ti - 1)/(tv + ti + 2)

  let tmag = mag(tv)
  let tph = 180/pi*cph(tv)
  let smag = mag(tt)
  let sph = 180/pi*cph(tt)
  if $hold > 5 or tmag[0] < 10 or smag[0] < 10
    echo "error: loop dead or in off vclamp at vclamp $&vset, $hold mV"
  else
    meas ac fcv when tmag=1 fall=1
    meas ac phv find tph when tmag=1 fall=1
    meas ac fct when smag=1 fall=1
    meas ac pht find sph when smag=1 fall=1
    let pmv = 180 + phv
    let pmt = 180 + pht
    let fcv_khz = fcv/1000
    let fct_khz = fct/1000
    let dpm = pmt - pmv
    let t0 = db(smag[0])
    let timag = mag(ti)
    meas ac tic find timag at=fct
    echo "vclamp $&vset V: voltage injection $&pmv deg at $&fcv_khz kHz, two injections $&pmt deg at $&fct_khz kHz, low-frequency gain $&t0 dB, current loop gain $&tic at crossover"
    echo "pm_v_$name = $&pmv"
    echo "fc_v_$name = $&fcv_khz"
    echo "pm_t_$name = $&pmt"
    echo "fc_t_$name = $&fct_khz"
    echo "dpm_$name = $&dpm"
    echo "pm_t_deg = $&pmt"
  end
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
