* board around one channel, shared by the channel benches
* each deck adds its own supply source vsup and command source vcls, and
* sets vhold, rng or cin after this include where it needs other values

.param vhold={vref} rng=0 cin=4p

* plain newton lands the floating range network on false operating points
* kilovolts away, so the operating point comes from dynamic gmin stepping,
* which holds every floating node near ground at first, then from damped
* source stepping. gmin and source stepping can still fail on the range
* network, and ngspice's 10 us transient fallback then stops mid-slew, so
* every deck on this board sets a 1 ms fallback from power-on in its control
* section (optran 0 1 1 100n 1m 0), which reaches the channel's real
* operating point
.options noopiter nodedamping

* the range network starts at the hold potential, away from the false
* points kilovolts off
.nodeset v(in)={vhold} v(xdut.tia_out)={vhold} v(xdut.xrange.fb10)={vhold} v(xdut.xrange.fb1)={vhold}
.include $ROOT/benches/chain.spice

.include $ROOT/benches/live.spice

* source impedances
rsup vsup vdd 1
rcls vcls vcl 1k

* reference
vrefs vrefs 0 {vref}
rref vrefs vref 100

* range pin, low selects 10 Mohm
vrngs vrngs 0 {rng*vdd}
rrng vrngs rng 1k

* electrode and output load
cel in 0 {cin}
cload out 0 20p
