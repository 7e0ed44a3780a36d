made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_clamp --corner ss_cold -j 7, on 33714f5-dirty, exit 0 after 147 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in - vclamp at the vclamp pin, no cell, 10 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.0087922 | mV | ss_cold rng=0 | -0.0096531 | 0.054111 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 10 Mohm range, at each 100 mV vclamp point | no limit | 0.13338 | pA | ss_cold rng=0 | -0.18454 | 0.13378 | measured on the schematic (stretch) |
| in - vclamp at the vclamp pin, no cell, 1 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.0087923 | mV | ss_cold rng=1 | -0.0096532 | 0.054111 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 1 Mohm range, at each 100 mV vclamp point | no limit | 1.5404 | pA | ss_cold rng=1 | -1.6388 | 1.544 | measured on the schematic (stretch) |
