doupatch transimpedance bandwidth, both ranges

.include $ROOT/benches/channel.spice
vsup vsup 0 {vdd}
vcls vcls 0 {vref}
.csparam vddc = {vdd}

* test current into the electrode node
iin 0 in dc 0 ac 1

.control
set num_threads=1

optran 0 1 1 100n 1m 0
set wr_singlescale
set wr_vecnames
save out in vcl

* 10 Mohm range
* each analysis starts from the deck again, because source stepping from the
* last solution can fail and the transient fallback leaves the loop slewing
op
let holdmv = 1000*abs(v(in) - v(vcl))
set hold = "$&holdmv"
reset
save out in vcl
ac dec 40 10 10meg
let zmag = mag(v(out))
wrdata ac_10m.txt zmag
meas ac z10 find zmag at=10
meas ac lf10 find vdb(out) at=10
let target = lf10 - 3
meas ac bw10 when vdb(out)=target fall=1
let bw_10m_khz = bw10/1000
* a live range reads within 30 %, the span of Rf over the resistor corners
* and its temperature coefficient
if abs(z10 - 10e6) < 3e6 and $hold < 5
  echo "bw_10m_khz = $&bw_10m_khz"
else
  echo "error: 10 Mohm range dead, z = $&z10 hold $hold mV"
end

* 1 Mohm range
reset
alter vrngs dc = vddc
op
let holdmv = 1000*abs(v(in) - v(vcl))
set hold = "$&holdmv"
reset
alter vrngs dc = vddc
save out in vcl
ac dec 40 10 10meg
let zmag = mag(v(out))
wrdata ac_1m.txt zmag
meas ac z1 find zmag at=10
meas ac lf1 find vdb(out) at=10
let target = lf1 - 3
meas ac bw1 when vdb(out)=target fall=1
let bw_1m_khz = bw1/1000
if abs(z1 - 1e6) < 0.3e6 and $hold < 5
  echo "bw_1m_khz = $&bw_1m_khz"
else
  echo "error: 1 Mohm range dead, z = $&z1 hold $hold mV"
end
.endc
.end
