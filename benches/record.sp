doupatch model on the model cell, long pulse record with input noise

.control
pre_osdi doupatch.osdi
.endc

* model card with the coefficient on, noise source sizes, leak
.include record.params

nchan vdd 0 in vcl vref rng out doupatch_channel

* board
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefs vrefs 0 {vref}
rref vrefs vref 100
vrngs vrngs 0 0
rrng vrngs rng 1k
cel in 0 4p
cload out 0 20p

* holding at vref for the baseline, then +10 mV pulses with 1 us edges
vcls vcls 0 dc {vref} pulse({vref} {vref+10m} {quiet} 1u 1u {width} {period} {pulses})
rcls vcls vcl 1k

* model cell
rser in m 10meg
cmem m vref 22p
rmem m vref 1g
rleak m vref {rleak}

* input current noise, white, and 1/f as a sum of lorentzian sections
.include noise.spice

.nodeset v(m)={vref}

* the record resolves picoamperes, below ngspice's default abstol of 1 pA
.options abstol=1e-15

.control
set num_threads=1
set wr_singlescale
* step and stop come from the command line, -D step=... -D stop=...
save out vref vcl
tran $step $stop 0 $step
write record.raw v(out) v(vref) v(vcl)
.endc
.end
