made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_clamp --corner ss_cold -j 3, on 97cf7f7, exit 0 after 230 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in - vclamp at the vclamp pin, no cell, 10 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.0087922 | mV | ss_cold rng=0 | -0.0096531 | 0.054111 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out - vref against vclamp at 1 mHz over the nominal Rf, 10 Mohm range, at each 100 mV vclamp point | no limit | -0.015587 | pA | ss_cold rng=0 | -0.3335 | -0.01518 | measured on the schematic (stretch) |
| in - vclamp at the vclamp pin, no cell, 1 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.0087923 | mV | ss_cold rng=1 | -0.0096532 | 0.054111 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out - vref against vclamp at 1 mHz over the nominal Rf, 1 Mohm range, at each 100 mV vclamp point | no limit | 0.050791 | pA | ss_cold rng=1 | -3.1284 | 0.054349 | measured on the schematic (stretch) |
