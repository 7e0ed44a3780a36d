doupatch command feedthrough, no cell, 10 Mohm range

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}

* only_vref=1 runs the vref point alone, for the mismatch samples
.param vset={vref} only_vref=0
.csparam vddc = {vdd}
.csparam vrefc = {vref}
.csparam onlyc = {only_vref}
vcls vcls 0 {vset} ac 0

* board thresholds
.csparam live_hold_mv = {live_hold*1000}
.csparam live_out_mv = {live_out*1000}
.csparam live_rf = {live_rf}
.csparam live_loop_db = {live_loop_db}

* ac probe
iin 0 in dc 0 ac 0

* range network started at the command
.param vhold={vset}

.control
set num_threads=1

optran 0 1 1 100n 1m 0

let rfnom = 10e6

* fb10, fb1 and the inner nodes of both chains
set chain = ( xdut.xrange.fb10 xdut.xrange.fb1 xdut.xrange.r1_1 xdut.xrange.r1_2 xdut.xrange.r1_3 )
let n = 1
repeat 39
  set chain = ( $chain xdut.xrange.r10_$&n )
  let n = n + 1
end

* the handover centre is the peak of the tia's own offset slope,
* d(in - vcl)/d(vcl): no labelled node of the extracted tia_opamp tells how
* much tail is steered, and the peak is where the harm is. The scan covers
* 0.9 V (the nmos pair's edge at ss_cold) to vref + 0.1 V on a 25 mV grid:
* every fourth point, then 50 mV and 25 mV either side of the best (the peak
* is over 150 mV wide), and a parabola through the best and its neighbours
set handover = 0
set found = 1
let nfine = floor((vrefc + 0.1 - 0.9)/0.025 + 1e-6) + 1
let slopes = vector(nfine)*0 - 1
set nfine = "$&nfine"
if onlyc < 0.5
  set coarse = ( )
  set i = 0
  while $i < $nfine
    set coarse = ( $coarse $i )
    set clast = $i
    let inext = $i + 4
    set i = "$&inext"
  end
  set best = 0
  set ybest = -1
  foreach stride 4 2 1
    if $stride > 3
      set todo = ( $coarse )
    end
    if $stride < 3 and $found < 1
      set todo = ( )
    end
    if $stride < 3 and $found > 0
      let low = $best - $stride
      let high = $best + $stride
      set low = "$&low"
      set high = "$&high"
      set todo = ( $low $high )
    end
    foreach i $todo
      if slopes[$i] < 0 and $found > 0
        * each point reloads the deck: a command altered in place starts
        * source stepping from the last solution, which fails at ss_cold
        * and falls back to a slow transient
        let vset = 0.9 + $i*0.025
        alterparam vset = $&vset
        reset
        alter vcls acmag = 1
        alter iin acmag = 0
        save in vcl
        ac lin 1 1m 1m
        let follow = real(v(in)/v(vcl))
        let slope = abs(real((v(in) - v(vcl))/v(vcl)))
        set follow = "$&follow"
        set y = "$&slope"
        let slopes[$i] = $y
        echo "scan vclamp $&vset tia_slope $y"
        if abs($follow - 1) > 0.05
          set found = 0
          echo "error: in does not follow the command at vclamp $&vset in the handover scan, slope $follow"
        end
        if $y > $ybest
          set ybest = $y
          set best = $i
        end
      end
    end
    if $stride > 3 and $found > 0 and ($best < 1 or $best > $clast - 1)
      set found = 0
      let vedge = 0.9 + $best*0.025
      echo "error: the tia offset slope peaks at the scan window's edge, vclamp $&vedge, so the handover is not inside 0.9 V to vref + 0.1 V"
    end
  end
  if $found > 0
    let yleft = slopes[$best - 1]
    let yright = slopes[$best + 1]
    let curve = yleft - 2*$ybest + yright
    let shift = 0
    if abs(curve) > 0
      let shift = 0.5*(yleft - yright)/curve
    end
    let vcentre = 0.9 + ($best + shift)*0.025
    set handover = "$&vcentre"
  end
end

* window points, then range points
let below = vrefc - 0.2
let above = vrefc + 0.2
let top = vddc - 0.3
if onlyc > 0.5
  set tags = ( vref )
  set points = ( $&vrefc )
else
  set tags = ( below vref above bottom handover top )
  set points = ( $&below $&vrefc $&above 0.3 $handover $&top )
end
set fail = 0
set window = 0
set range = 0
set index = 0
foreach tag $tags
  let inext = $index + 1
  set inext = "$&inext"
  set point = $points[$inext]

  * index 4 is the handover point
  if $index ne 4 or $found > 0
    * operating point
    alterparam vset = $point
    reset
    save in vcl out vref xdut.tia_out $chain
    op
    let holdmv = 1000*(v(in) - v(vcl))
    let offmv = 1000*(v(out) - v(vref))
    let tiav = v(xdut.tia_out)
    let lowest = vddc
    let highest = 0
    foreach node $chain
      let lowest = min(lowest, v($node))
      let highest = max(highest, v($node))
    end
    let fb10v = v(xdut.xrange.fb10)
    let fb1v = v(xdut.xrange.fb1)
    set hold = "$&holdmv"
    set off = "$&offmv"
    set tia = "$&tiav"
    set chainlo = "$&lowest"
    set chainhi = "$&highest"
    set fb10 = "$&fb10v"
    set fb1 = "$&fb1v"

    * command slope of out - vref, and the tia's own offset slope; each
    * analysis starts from the deck again, as in the scan
    reset
    alter vcls acmag = 1
    alter iin acmag = 0
    save out vref in vcl vcls
    ac lin 1 1m 1m
    let ftpa = 1e12*0.01*real((v(out) - v(vref))/v(vcls))/rfnom
    let slope = real((v(in) - v(vcl))/v(vcl))
    set ft = "$&ftpa"
    set slope = "$&slope"

    * transimpedance, and loop gain as out over in
    reset
    alter vcls acmag = 0
    alter iin acmag = 1
    save out vref in
    ac lin 1 1m 1m
    let zv = mag(v(out) - v(vref))
    let loopdb = db(mag(v(out) - v(vref))/mag(v(in)))
    set z = "$&zv"
    set loop = "$&loopdb"

    * live check
    set live = 0
    if $loop > live_loop_db and abs($z - rfnom) < live_rf*rfnom and abs($hold) < live_hold_mv and abs($off) < live_out_mv and $chainlo > 0 and $chainhi < vddc
      set live = 1
    end
    if $live > 0
      echo "ft_{$tag}_pa = $ft"
      echo "$tag vclamp $point ft_pa $ft tia_slope $slope hold_mv $hold out_mv $off loop_db $loop z $z fb10 $fb10 fb1 $fb1 chain $chainlo to $chainhi"
      let size = abs($ft)
      if $index < 3
        if size > $window
          set window = "$&size"
        end
      else
        if size > $range
          set range = "$&size"
        end
      end
    else
      set fail = 1
      echo "error: loop not holding at vclamp $point ($tag), in - vclamp $hold mV, out - vref $off mV, tia_out $tia V, loop gain $loop dB, z $z ohm, fb10 $fb10 V, fb1 $fb1 V, chain nodes from $chainlo V to $chainhi V"
    end
  end
  set index = $inext
end

if $fail < 1 and onlyc < 0.5
  echo "window_pa = $window"
  if $found > 0
    echo "handover_v = $handover"
    echo "range_pa = $range"
  end
end
.endc
.end
