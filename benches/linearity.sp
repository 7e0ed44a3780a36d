doupatch nonlinearity over +-100 nA, 10 Mohm range, vclamp at vref

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}

* nine current levels of 100 us each, from -100 nA to 100 nA
iin 0 in dc 0 pwl(0 0 200u 0 210u -100n 300u -100n 310u -75n 400u -75n 410u -50n 500u -50n 510u -25n 600u -25n 610u 0n 700u 0n 710u 25n 800u 25n 810u 50n 900u 50n 910u 75n 1000u 75n 1010u 100n 1100u 100n)

* 0.1 % of full scale is 1 mV at the output, below what reltol 1e-3 resolves;
* separate operating points at tighter tolerances land on false solutions,
* so the levels are one slow transient
.options reltol=1e-5 vntol=1e-8

.control
set num_threads=1

optran 0 1 1 100n 1m 0
save out vref in vcl
tran 1u 1.1m

* output at the end of each level
set ylist = ""
set hlist = ""
set k = 0
repeat 9
  let tend = 299u + $k*100u
  let y = v(out) - v(vref)
  let h = abs(v(in) - v(vcl))
  meas tran yk find y at=tend
  meas tran hk find h at=tend
  set ylist = "$ylist ( $&yk )"
  set hlist = "$hlist ( $&hk )"
  let kn = $k + 1
  set k = "$&kn"
end
setplot new
compose y values $ylist
compose h values $hlist

* best straight line by least squares
let cur = vector(9)*25n - 100n
let mi = mean(cur)
let my = mean(y)
let slope = (mean(cur*y) - mi*my)/(mean(cur*cur) - mi*mi)
let icpt = my - slope*mi
let dev = abs(y - (slope*cur + icpt))
let inl_pct = 100*vecmax(dev)/(slope*100n)
let hold = vecmax(h)
if abs(slope - 10e6) < 2e6 and hold < 5e-3
  echo "inl_pct = $&inl_pct"
else
  echo "error: channel clipped or dead, slope = $&slope, in off vclamp by $&hold V"
end
.endc
.end
