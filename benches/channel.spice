* board around one channel, shared by the channel benches
* each deck adds its own supply source vsup and command source vcls

.include $ROOT/ip/doupatch.spice

xdut vdd 0 in vcl vref rng out doupatch

* plain newton lands the floating range network on false operating points
* kilovolts away, so the operating point comes from dynamic gmin stepping,
* which holds every floating node near ground at first, then from damped
* source stepping
.options noopiter nodedamping

* start the range network at vclamp, away from the false points kilovolts off
.nodeset v(in)={vref} v(xdut.tia_out)={vref} v(xdut.xrange.fb10)={vref} v(xdut.xrange.fb1)={vref}
.param vhold={vref}
.include $ROOT/benches/chain_channel.spice

* source impedances
rsup vsup vdd 1
rcls vcls vcl 1k

* reference
vrefs vrefs 0 {vref}
rref vrefs vref 100

* range pin, low selects 10 Mohm
vrngs vrngs 0 0
rrng vrngs rng 1k

* electrode and output load
cel in 0 4p
cload out 0 20p
