doupatch usable input current at one vclamp, slow ramps of the input current

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}

.param rng=0 vclamp={vref} iend=100n
.csparam vddc = {vdd}
.csparam rngc = {rng}
.csparam vset = {vclamp}
vcls vcls 0 {vclamp}

* test current into the electrode node, held at zero for 100 us, then a ramp
* of 4 ms
iin 0 in dc 0 ac 0 pwl(0 0 100u 0 4100u {iend})

* range network started at the command
.param vhold={vclamp}

* in and out are read to 1 mV, below what reltol 1e-3 resolves (1.65 mV)
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15

.control
set num_threads=1

* at these tolerances direct methods land on false points, so every
* operating point is a power-on transient with the sources ramped over
* 100 us; reset restores gmin and source stepping, so each reset is followed
* by this line again
optran 0 0 0 1u 400u 100u

let rfnom = 10e6
if rngc > 0.5
  let rfnom = 1e6
end

* loop gain as the ratio of out to in for a current into in; 73 dB is the
* least of a live loop, 67 dB the most of a tia_opamp starved of its bias
if rngc > 0.5
  alter vrngs dc = vddc
end
alter iin acmag = 1
save out in
ac lin 1 1m 1m
let loopdb = db(mag(v(out))/mag(v(in)))
set loop = "$&loopdb"
setplot const

* signoff runs ngspice in hspice mode, where every dc sweep point restarts
* from scratch; a slow ramp follows one operating point instead. The ramp
* ends at 1.2 times the room to the rail over the lowest Rf (0.85 of
* nominal), and its rate shifts the clipping point by Rf Cf times the rate,
* under 1 % of the figure; reltol 1e-5 reads the same limits within 0.01 %
set side = 1
repeat 2
  let room = vset
  if $side < 0
    let room = vddc - vset
  end
  let iendv = $side*1.2*room/(0.85*rfnom)
  alterparam iend = $&iendv
  reset
  optran 0 0 0 1u 400u 100u
  if rngc > 0.5
    alter vrngs dc = vddc
  end
  save in vcl out vref xdut.tia_out
  tran 2u 4.1m 0 2u

  let hold = abs(v(in)[0] - v(vcl)[0])
  let tia0 = v(xdut.tia_out)[0]
  let dev = abs(v(in) - v(in)[0])
  let y = v(out) - v(vref)

  * out against a line through 5 % and 10 % of the ramp, which carries the
  * same lag
  meas tran y5 find y at=300u
  meas tran y10 find y at=500u
  let gain = (y10 - y5)/(0.05*iendv)
  let ydev = abs(y - y5 - (time - 300u)*(y10 - y5)/200u)

  * the first 1 mV away from zero current, at in and at out
  let tin = -1
  let tout = -1
  meas tran tin when dev=1m cross=1
  meas tran tout when ydev=1m cross=1 td=500u
  let ina = 1e9*iendv*(tin - 100u)/4m
  let outna = 1e9*iendv*(tout - 100u)/4m

  * a dead or clipped channel does not hold in at zero current, nor pass the
  * current to out
  if $loop < 70 or hold > 5e-3 or tia0 < 0.1 or tia0 > vddc - 0.1 or abs(gain - rfnom) > 0.3*rfnom
    echo "error: channel not live at vclamp $&vset side $side, loop gain $loop dB, in off vclamp by $&hold V, tia_out $&tia0 V, gain $&gain ohm"
  else
    if tin < 0 or tout < 0
      echo "error: in or out within 1 mV up to $&iendv A at vclamp $&vset side $side"
    else
      if $side > 0
        echo "ipos_na = $&ina"
        echo "iout_pos_na = $&outna"
      else
        echo "ineg_na = $&ina"
        echo "iout_neg_na = $&outna"
      end
      echo "vclamp $&vset side $side in_limit_na $&ina out_limit_na $&outna loop_db $loop"
    end
  end
  set side = -1
end
.endc
.end
