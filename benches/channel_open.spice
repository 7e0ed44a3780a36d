* the channel of ip/doupatch.spice with its loop opened at tia_opamp's
* output, on the board of the channel benches
* an instance cannot reach a node inside ip/doupatch.spice, so this copy
* follows that file line for line, less the probe (make unit compares them)

.subckt doupatch_open vdd vss in vclamp vref rng out
xbias vdd vss ibias_tia ibias_da bias
xtia vdd vss vclamp in tia_drv ibias_tia tia_opamp
xrange vdd vss in tia_out rng range_network
xdiff vdd vss tia_out vclamp vref out ibias_da diffamp
cw_tia tia_out vss 50f ; wire estimate, tia_out across the channel
cw_in in vss 20f ; wire estimate, electrode pad to inn

* zero-volt probe with voltage and current injection; the tia output
* impedance is a few hundred ohms against about 100 kohm of load near
* crossover, so voltage injection alone reads the loop gain
vprb tia_out tia_drv dc 0 ac {probe_v}
iprb vss tia_out dc 0 ac {probe_i}
.ends doupatch_open

.param probe_v=1 probe_i=0
xdut vdd 0 in vcl vref rng out doupatch_open

.include $ROOT/benches/board.spice
