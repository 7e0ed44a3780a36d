made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner ff_hot -j 3, on 8645fb1, exit 0 after 392 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 35.389 | nA | ff_hot rng=0 vclamp=0.3 | 35.389 | 387.89 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -388.3 | nA | ff_hot rng=0 vclamp=0.3 | -388.3 | -36.476 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 35.096 | nA | ff_hot rng=0 vclamp=0.3 | 35.096 | 211.01 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -205.17 | nA | ff_hot rng=0 vclamp=0.3 | -205.17 | -36.248 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 356.16 | nA | ff_hot rng=1 vclamp=0.3 | 356.16 | 3871.4 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -3874.4 | nA | ff_hot rng=1 vclamp=0.3 | -3874.4 | -363.06 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 356.01 | nA | ff_hot rng=1 vclamp=0.3 | 356.01 | 2103.9 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -2065.4 | nA | ff_hot rng=1 vclamp=0.3 | -2065.4 | -362.56 | measured on the schematic (stretch) |
