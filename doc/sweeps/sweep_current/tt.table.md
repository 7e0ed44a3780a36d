made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner tt -j 7, on 33714f5-dirty, exit 0 after 41 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 29.976 | nA | tt rng=0 vclamp=0.3 | 29.976 | 300.19 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -300.73 | nA | tt rng=0 vclamp=0.3 | -300.73 | -30.998 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 29.842 | nA | tt rng=0 vclamp=0.3 | 29.842 | 164.58 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -162.7 | nA | tt rng=0 vclamp=0.3 | -162.7 | -30.789 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 302.54 | nA | tt rng=1 vclamp=0.3 | 302.54 | 2994.6 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -2998.3 | nA | tt rng=1 vclamp=0.3 | -2998.3 | -307.8 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 302.3 | nA | tt rng=1 vclamp=0.3 | 302.3 | 1624.6 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -1244.9 | nA | tt rng=1 vclamp=0.3 | -1545.8 | -307.25 | measured on the schematic (stretch) |
