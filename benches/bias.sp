doupatch input bias current from the port currents of range_network and tia_opamp

.csparam vddc = {vdd}
.csparam vrefc = {vref}

* leakage at the pa level needs gmin well below its default
.options gmin=1e-15 abstol=1e-16 reltol=1e-6 vntol=1e-9

* range network with in held at vclamp and out across the tia swing
vsupb vsupb 0 {vdd}
rsupb vsupb bvdd 1
vinb bin 0 dc {vref}
voutb bout 0 dc {vref}
vrngb brngs 0 dc 0
rrngb brngs brng 1k
xrange bvdd 0 bin bout brng range_network

* tia_opamp as a follower at the same vclamp, inn on its own probe, biased
* from a bias block on its own supply
vsupt vsupt 0 {vdd}
rsupt vsupt vddt 1
vsupbias vdd_bias 0 {vdd}
xbias vdd_bias 0 ibias_line bias_tia
vsense ibias ibias_line 0
vinp inp 0 dc {vref}
vinn tout inn dc 0
ctl tout 0 5p
xtia vddt 0 inp inn tout ibias tia_opamp

.include $ROOT/benches/opamp_bias.spice

.control
set num_threads=1
let vd = vddc
set vd = "$&vd"
set dv = 0.025
set worst = 0
set alive = 1

foreach rsel 0 1
  foreach vi 0.3 0 -0.3
    if $vi < 0
      let x = $vd + $vi
    else
      if $vi > 0
        let x = $vi
      else
        let x = vrefc
      end
    end
    set vcl = "$&x"
    alter vinb dc = $vcl
    alter vinp dc = $vcl

    * unselected branch resistance, selected for a moment
    let x = (1 - $rsel) * $vd
    alter vrngb dc = $&x
    alter voutb dc = $vcl
    op
    let i0 = -vinb#branch
    set i0 = "$&i0"
    let x = $vcl + $dv
    alter voutb dc = $&x
    op
    let runs = $dv / (vinb#branch + $i0)
    set runs = "$&runs"
    let x = $rsel * $vd
    alter vrngb dc = $&x

    * quiet point, out at vclamp: the port current is the bias
    alter voutb dc = $vcl
    op
    let iport = -vinb#branch
    if $rsel = 0
      let iuns = (v(bin) - v(xrange.fb1)) / $runs
    else
      let iuns = (v(bin) - v(xrange.fb10)) / $runs
    end
    let itia = vinn#branch
    set itia = "$&itia"
    let hold = abs(v(tout) - $vcl)
    let sink = i(vsense)*1e6
    if hold > 0.05 or abs($runs / (10e6 - 9e6 * (1 - $rsel)) - 1) > 0.3
      set alive = 0
    end
    if sink < sink_min_ua or sink > sink_max_ua
      set alive = 0
      echo "bias sink $&sink uA outside 5 to 20 uA at vclamp $vcl"
    end
    let ib = iport + $itia
    echo "rng $rsel vclamp $vcl out $vcl: port $&iport A, unselected branch $&iuns A, inn $itia A"
    if abs(ib) > $worst
      let x = abs(ib)
      set worst = "$&x"
    end

    * out at each end of the swing, where only the unselected branch counts
    foreach vo 0.3 -0.3
      if $vo < 0
        let x = $vd + $vo
      else
        let x = $vo
      end
      alter voutb dc = $&x
      op
      if $rsel = 0
        let iuns = (v(bin) - v(xrange.fb1)) / $runs
      else
        let iuns = (v(bin) - v(xrange.fb10)) / $runs
      end
      let ib = iuns + $itia
      echo "rng $rsel vclamp $vcl out $&v(bout): unselected branch $&iuns A"
      if abs(ib) > $worst
        let x = abs(ib)
        set worst = "$&x"
      end
    end
  end
end

if $alive = 1
  let ib_pa = $worst * 1e12
  echo "ib_pa = $&ib_pa"
else
  echo "error: a block is not at its operating point"
end
.endc
.end
