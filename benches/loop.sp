doupatch tia loop phase margin over vclamp, voltage injection at the tia output

.param rng=0 cin=4p vset={vref}
.csparam vddc = {vdd}
.csparam rngc = {rng}

* channel of ip/doupatch.spice, with the loop opened at tia_opamp out
xbias vdd 0 ibias_tia ibias_da bias
xtia vdd 0 vcl in tia_drv ibias_tia tia_opamp
xrange vdd 0 in tia_out rng range_network
xdiff vdd 0 tia_out vcl vref out ibias_da diffamp
cw_tia tia_out 0 50f
cw_in in 0 20f

* zero-volt probe; the tia output impedance is a few hundred ohms against
* about 100 kohm of load near crossover, so voltage injection alone reads the
* loop gain
vprb tia_out tia_drv dc 0 ac 1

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

* gmin and damped source stepping, see benches/channel.spice; it still lands on
* false points kilovolts away at some vclamp values unless the range network
* starts from vclamp
.options noopiter nodedamping
.nodeset v(in)={vset} v(tia_out)={vset} v(xrange.fb10)={vset} v(xrange.fb1)={vset}
.include $ROOT/benches/chain.spice

.control
set num_threads=1

* gmin and source stepping can fail on the range network, and ngspice's
* 10 us transient fallback then stops mid-slew; 1 ms from power-on reaches
* the channel's real operating point
optran 0 1 1 100n 1m 0

set k = 0
repeat 9
  let vset = 0.3 + $k*(vddc - 0.6)/8
  alterparam vset = $&vset

  * live check: in on the vclamp pin, and fb10, fb1 and a middle node of
  * each chain inside the supply, away from the false points kilovolts off
  reset
  save in vcl xrange.fb10 xrange.fb1 xrange.r10_20 xrange.r1_2
  op
  let holdmv = 1000*(v(in) - v(vcl))
  let outside = 0
  foreach node xrange.fb10 xrange.fb1 xrange.r10_20 xrange.r1_2
    if v($node) < -0.1 or v($node) > vddc + 0.1
      let outside = 1
    end
  end
  set live = 1
  if abs(holdmv) > 5 or outside > 0
    set live = 0
  end
  let fb10v = v(xrange.fb10)
  let fb1v = v(xrange.fb1)
  let r10v = v(xrange.r10_20)
  let r1v = v(xrange.r1_2)
  set held = "in - vcl $&holdmv mV, fb10 $&fb10v V, fb1 $&fb1v V, r10_20 $&r10v V, r1_2 $&r1v V"
  echo "vclamp $&vset $held"

  reset
  save tia_drv tia_out
  ac dec 20 100 1g
  let t = -v(tia_drv)/v(tia_out)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)

  * a clipped or dead loop has no gain at low frequency
  if $live = 0
    echo "error: loop not holding at vclamp $&vset, $held"
  else
    if tmag[0] > 10
      meas ac fc when tmag=1 fall=1
      meas ac phc find tph when tmag=1 fall=1
      let pm_deg = 180 + phc
      let fc_khz = fc/1000
      echo "pm_deg = $&pm_deg"
      echo "vclamp $&vset fc_khz $&fc_khz"
    else
      echo "pm_deg = 0"
      echo "error: loop dead at vclamp $&vset"
    end
  end
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
