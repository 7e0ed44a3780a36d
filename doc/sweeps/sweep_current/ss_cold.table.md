made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_current --corner ss_cold -j 3, on d2b5cc2, exit 0 after 104 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest current into in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | 26.383 | nA | ss_cold rng=0 vclamp=0.3 | 26.383 | 235.12 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 10 Mohm range, slow ramp | no limit | -235.35 | nA | ss_cold rng=0 vclamp=0.3 | -235.35 | -26.738 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | 26.415 | nA | ss_cold rng=0 vclamp=0.3 | 26.415 | 127.55 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 10 Mohm range | no limit | -108.93 | nA | ss_cold rng=0 vclamp=0.3 | -122.33 | -26.582 | measured on the schematic (stretch) |
| largest current into in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | 262.97 | nA | ss_cold rng=1 vclamp=0.3 | 262.97 | 2343.5 | measured on the schematic (stretch) |
| largest current out of in before in moves 1 mV from its zero-current value, 1 Mohm range, slow ramp | no limit | -2346.6 | nA | ss_cold rng=1 vclamp=0.3 | -2346.6 | -267.27 | measured on the schematic (stretch) |
| largest current into in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | 263.05 | nA | ss_cold rng=1 vclamp=0.3 | 263.05 | 1248.3 | measured on the schematic (stretch) |
| largest current out of in before out leaves by 1 mV its straight line through 5 % and 10 % of the ramp, 1 Mohm range | no limit | -897.02 | nA | ss_cold rng=1 vclamp=0.3 | -897.02 | -266.82 | measured on the schematic (stretch) |
