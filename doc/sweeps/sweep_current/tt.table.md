made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner tt -j 3, on d2b5cc2, exit 0 after 89 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 30.401 | nA | tt rng=0 vclamp=0.3 | 30.401 | 300.06 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -300.4 | nA | tt rng=0 vclamp=0.3 | -300.4 | -30.821 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 30.43 | nA | tt rng=0 vclamp=0.3 | 30.43 | 162.57 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -157.71 | nA | tt rng=0 vclamp=0.3 | -157.71 | -30.678 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 303.28 | nA | tt rng=1 vclamp=0.3 | 303.28 | 2993.2 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -2996.7 | nA | tt rng=1 vclamp=0.3 | -2996.7 | -308.5 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 303.33 | nA | tt rng=1 vclamp=0.3 | 303.33 | 1533.6 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -1251.9 | nA | tt rng=1 vclamp=0.3 | -1487.2 | -308.1 | measured on the schematic (stretch) |
