made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner ss_cold -j 7, on 33714f5-dirty, exit 0 after 42 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 26.251 | nA | ss_cold rng=0 vclamp=0.3 | 26.251 | 235.19 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -235.57 | nA | ss_cold rng=0 vclamp=0.3 | -235.57 | -26.893 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 25.943 | nA | ss_cold rng=0 vclamp=0.3 | 25.943 | 129.78 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -108.41 | nA | ss_cold rng=0 vclamp=0.3 | -128.48 | -26.688 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 262.71 | nA | ss_cold rng=1 vclamp=0.3 | 262.71 | 2344.6 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -2347.3 | nA | ss_cold rng=1 vclamp=0.3 | -2347.3 | -266.73 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 262.6 | nA | ss_cold rng=1 vclamp=0.3 | 262.6 | 1293.1 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -896.38 | nA | ss_cold rng=1 vclamp=0.3 | -896.38 | -266.15 | measured on the schematic (stretch) |
