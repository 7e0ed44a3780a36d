made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner tt -j 3, on 8645fb1, exit 0 after 394 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 30.351 | nA | tt rng=0 vclamp=0.3 | 30.351 | 300.17 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -300.73 | nA | tt rng=0 vclamp=0.3 | -300.73 | -31.001 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 29.813 | nA | tt rng=0 vclamp=0.3 | 29.813 | 164.59 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -162.55 | nA | tt rng=0 vclamp=0.3 | -162.55 | -30.792 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 302.56 | nA | tt rng=1 vclamp=0.3 | 302.56 | 2994.7 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -2998.4 | nA | tt rng=1 vclamp=0.3 | -2998.4 | -307.81 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 302.35 | nA | tt rng=1 vclamp=0.3 | 302.35 | 1624.6 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -1249.2 | nA | tt rng=1 vclamp=0.3 | -1545.8 | -307.26 | measured on the schematic (stretch) |
