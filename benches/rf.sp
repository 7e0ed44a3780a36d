range network alone: Rf, Cf, switch resistance and off-branch leakage

.csparam vddc = {vdd}
.csparam vrefc = {vref}

.include $ROOT/benches/live.spice
.csparam live_rf = {live_rf}

vdd vdds 0 dc {vdd}
rvdd vdds vdd 1
vss vss 0 dc 0
vrng rngs 0 dc 0
rrng rngs rng 1k
vin in 0 dc {vref} ac 0
vout out 0 dc {vref} ac 1
xrange vdd vss in out rng range_network

.options gmin=1e-15 reltol=1e-6 vntol=1e-9 abstol=1e-16
.control
set num_threads=1
let vd = vddc
let vr = vrefc
set vd = "$&vd"
set vr = "$&vr"
set dv = 0.025
set alive = 1

* resistance of each branch
foreach rsel 0 1
  let x = $rsel * $vd
  alter vrng dc = $&x
  let x = $vr + $dv
  alter vout dc = $&x
  op
  if abs(v(xrange.sel1) - $rsel * $vd) > 0.1 or abs(v(xrange.sel10) - (1 - $rsel) * $vd) > 0.1
    echo "error: range driver does not follow rng = $rsel, no figures printed"
    set alive = 0
  end
  if $rsel = 0
    let fb = v(xrange.fb10)
  else
    let fb = v(xrange.fb1)
  end
  set fbp = "$&fb"
  let i = vin#branch
  set ip = "$&i"
  let x = $vr - $dv
  alter vout dc = $&x
  op
  if $rsel = 0
    let r = ($fbp - v(xrange.fb10)) / ($ip - vin#branch)
    set rf10 = "$&r"
  else
    let r = ($fbp - v(xrange.fb1)) / ($ip - vin#branch)
    set rf1 = "$&r"
  end
end

* both rf near nominal before any figure, as ron and leakage divide by them
if abs($rf10 - 10e6) < live_rf*10e6 and abs($rf1 - 1e6) < live_rf*1e6
  echo "rf10 $rf10 ohm, rf1 $rf1 ohm"
else
  echo "error: rf10 $rf10 ohm or rf1 $rf1 ohm is off nominal by more than live_rf, no figures printed"
  set alive = 0
end

if $alive = 1
  let x = $rf10 / 1e6
  echo "rf10_mohm = $&x"
  let x = $rf1 / 1e6
  echo "rf1_mohm = $&x"

  * feedback capacitance of each branch at its own corner frequency
  alter vin dc = $vr
  alter vout dc = $vr
  alter vrng dc = 0
  ac lin 1 35k 35k
  let c = imag(vin#branch / v(xrange.fb10)) / (2 * pi * 35e3) * 1e12
  echo "cf10_pf = $&c"
  alter vrng dc = $vd
  ac lin 1 318k 318k
  let c = imag(vin#branch / v(xrange.fb1)) / (2 * pi * 318e3) * 1e12
  echo "cf1_pf = $&c"

  * on resistance over the swing
  set ron10 = 0
  set ron1 = 0
  let x = 0.2
  set lev = "$&x"
  repeat 13
    foreach rsel 0 1
      let x = $rsel * $vd
      alter vrng dc = $&x
      alter vin dc = $lev
      let x = $lev + $dv
      alter vout dc = $&x
      op
      if $rsel = 0
        let ron = (v(out) - v(xrange.fb10)) / (v(xrange.fb10) - v(in)) * $rf10
        if ron > $ron10
          set ron10 = "$&ron"
        end
      else
        let ron = (v(out) - v(xrange.fb1)) / (v(xrange.fb1) - v(in)) * $rf1
        if ron > $ron1
          set ron1 = "$&ron"
        end
      end
    end
    let x = $lev + ($vd - 0.4) / 12
    set lev = "$&x"
  end
  let x = $ron10 / 1e3
  echo "ron10_kohm = $&x"
  let x = $ron1 / 1e3
  echo "ron1_kohm = $&x"

  * leakage through the unselected resistor
  set leak = 0
  foreach rsel 0 1
    let x = $rsel * $vd
    alter vrng dc = $&x
    foreach vi 0.3 $vr -0.3
      if $vi < 0
        let x = $vd + $vi
      else
        let x = $vi
      end
      alter vin dc = $&x
      foreach vo 0.2 -0.2
        if $vo < 0
          let x = $vd + $vo
        else
          let x = $vo
        end
        alter vout dc = $&x
        op
        if $rsel = 0
          let il = (v(xrange.fb1) - v(in)) / $rf1 * 1e12
        else
          let il = (v(xrange.fb10) - v(in)) / $rf10 * 1e12
        end
        echo "off-branch current, rng $rsel, in $&v(in) V, out $&v(out) V: $&il pA"
        if abs(il) > $leak
          let x = abs(il)
          set leak = "$&x"
        end
      end
    end
  end
  echo "leak_pa = $leak"
end
.endc

.end
