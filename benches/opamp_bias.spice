* a bias block for one op-amp; the sink it does not hand out runs into a
* pfet diode, as an op-amp's bias pin would take it
* where a configuration lists bias as a cell, signoff's copy replaces this
* schematic; where it does not (tia_opamp's own), this one is simulated
.include $ROOT/ip/bias.spice

* sink bounds of the live checks, in uA
.include $ROOT/benches/live.spice
.csparam sink_min_ua = {live_sink_min*1e6}
.csparam sink_max_ua = {live_sink_max*1e6}

* ibias_tia sink
.subckt bias_tia vdd vss ibias
xbias vdd vss ibias spare bias
xspare spare spare vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias_tia

* ibias_da sink
.subckt bias_da vdd vss ibias
xbias vdd vss spare ibias bias
xspare spare spare vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias_da
