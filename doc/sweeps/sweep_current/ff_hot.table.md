made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner ff_hot -j 7, on 33714f5-dirty, exit 0 after 39 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 35.745 | nA | ff_hot rng=0 vclamp=0.3 | 35.745 | 387.9 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -388.29 | nA | ff_hot rng=0 vclamp=0.3 | -388.29 | -36.473 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 35.068 | nA | ff_hot rng=0 vclamp=0.3 | 35.068 | 211 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -205.23 | nA | ff_hot rng=0 vclamp=0.3 | -205.23 | -36.247 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 356.15 | nA | ff_hot rng=1 vclamp=0.3 | 356.15 | 3871.3 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -3874.3 | nA | ff_hot rng=1 vclamp=0.3 | -3874.3 | -363.06 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 356.01 | nA | ff_hot rng=1 vclamp=0.3 | 356.01 | 2103.7 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -2065.6 | nA | ff_hot rng=1 vclamp=0.3 | -2065.6 | -362.56 | measured on the schematic (stretch) |
