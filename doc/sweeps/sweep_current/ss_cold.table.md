made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner ss_cold -j 3, on 8645fb1, exit 0 after 439 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 26.265 | nA | ss_cold rng=0 vclamp=0.3 | 26.265 | 235.19 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -235.56 | nA | ss_cold rng=0 vclamp=0.3 | -235.56 | -26.895 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 25.956 | nA | ss_cold rng=0 vclamp=0.3 | 25.956 | 129.78 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -107.98 | nA | ss_cold rng=0 vclamp=0.3 | -128.47 | -26.691 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 262.76 | nA | ss_cold rng=1 vclamp=0.3 | 262.76 | 2344.7 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -2347.3 | nA | ss_cold rng=1 vclamp=0.3 | -2347.3 | -266.73 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 262.6 | nA | ss_cold rng=1 vclamp=0.3 | 262.6 | 1293.1 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -896.15 | nA | ss_cold rng=1 vclamp=0.3 | -896.15 | -266.15 | measured on the schematic (stretch) |
