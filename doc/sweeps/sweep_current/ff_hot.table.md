made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner ff_hot -j 3, on d2b5cc2, exit 0 after 103 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 35.379 | nA | ff_hot rng=0 vclamp=0.3 | 35.379 | 387.09 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -386.96 | nA | ff_hot rng=0 vclamp=0.3 | -386.96 | -35.641 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 34.757 | nA | ff_hot rng=0 vclamp=0.3 | 34.757 | 205.34 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -196 | nA | ff_hot rng=0 vclamp=0.3 | -196 | -35.261 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 353.05 | nA | ff_hot rng=1 vclamp=0.3 | 353.05 | 3865 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -3863.4 | nA | ff_hot rng=1 vclamp=0.3 | -3863.4 | -357.43 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 353.37 | nA | ff_hot rng=1 vclamp=0.3 | 353.37 | 2043.4 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -1996.7 | nA | ff_hot rng=1 vclamp=0.3 | -1996.7 | -356.79 | measured on the schematic (stretch) |
