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

* live checks, the same in every channel bench
* in holds the vclamp pin within 5 mV: mismatch samples reach 3.7 mV at tt,
* a starved tia_opamp leaves tens of millivolts
.param live_hold=5m
* with no input current out - vref stays within 50 mV: the offset's sigma is
* 2.8 mV, a dead difference amplifier sits near a rail
.param live_out=50m
* a range's transimpedance within 30 % of nominal, the span of rf over the
* resistor corners and its temperature coefficient
.param live_rf=0.3
* loop gain above 70 dB at 1 mHz: 73 dB is the least of a live loop
* (ff_hot, 0.3 V), 67 dB the most of a tia_opamp starved of its bias
.param live_loop_db=70
* every chain node between the rails at an operating point, where false
* states sit kilovolts off, and within 0.5 V of them in a transient, where
* an edge through cf can carry the chain briefly past a rail
.param live_tran_rail=0.5
* each bias sink between 5 uA and 20 uA, twice the span the bias block gives
* over the corners
.param live_sink_min=5u live_sink_max=20u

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
