doupatch clamp error and command feedthrough over vclamp, no cell

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}

.param rng=0 vset={vref}
.csparam vddc = {vdd}
.csparam rngc = {rng}
vcls vcls 0 {vset} ac 0

* ac probe for the live-range check
iin 0 in dc 0 ac 0

* range network started at the command
.param vhold={vset}

.control
set num_threads=1

optran 0 1 1 100n 1m 0

let rfnom = 10e6
if rngc > 0.5
  let rfnom = 1e6
end

* signoff runs ngspice in hspice mode, where every dc sweep point restarts
* from scratch, and separate operating points put out up to 1.5 mV apart
* (the transient fallback leaves Rf carrying 150 pA), far above the 10 uV
* of a 10 mV step; so the step is 10 mV times the slope of an ac analysis
* at 1 mHz, where the slope is flat to 1e-8
let npoint = floor((vddc - 0.6)/0.1 + 0.5) + 1
set npoint = "$&npoint"
set k = 0
repeat $npoint
  let vset = 0.3 + $k*0.1
  alterparam vset = $&vset
  reset
  if rngc > 0.5
    alter vrngs dc = vddc
  end
  save in vcl out vref xdut.tia_out vcls#branch
  op
  let errmv = 1000*(v(in) - v(vcl))
  let offmv = 1000*(v(out) - v(vref))
  let tiav = v(xdut.tia_out)
  let pinua = -1e6*vcls#branch
  set err = "$&errmv"
  set off = "$&offmv"
  set tia = "$&tiav"
  set pin = "$&pinua"

  * command slope
  reset
  if rngc > 0.5
    alter vrngs dc = vddc
  end
  alter vcls acmag = 1
  save out vcls
  ac lin 1 1m 1m
  let ftpa = 1e12*0.01*real(v(out)/v(vcls))/rfnom
  set ft = "$&ftpa"

  * transimpedance of the selected range, and the loop gain as the ratio of
  * out to in for a current into in
  reset
  if rngc > 0.5
    alter vrngs dc = vddc
  end
  alter iin acmag = 1
  save out in
  ac lin 1 1m 1m
  let zv = mag(v(out))
  let loopdb = db(mag(v(out))/mag(v(in)))
  set z = "$&zv"
  set loop = "$&loopdb"

  * 73 dB is the least of a live loop (ff_hot, 0.3 V), 67 dB the most of a
  * tia_opamp starved of its bias; a dead difference amplifier sits at a rail
  if $loop > 70 and abs($z - rfnom) < 0.3*rfnom and abs($off) < 100
    echo "clamp_err_mv = $err"
    echo "feedthrough_pa = $ft"
    echo "pin_ua = $pin"
    echo "vclamp $&vset err_mv $err ft_pa $ft loop_db $loop pin_ua $pin"
  else
    echo "error: loop not holding at vclamp $&vset, in - vclamp $err mV, out - vref $off mV, tia_out $tia V, loop gain $loop dB, z $z ohm"
  end
  let knext = $k + 1
  set k = "$&knext"
end
.endc
.end
