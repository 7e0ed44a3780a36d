made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_clamp --corner ss_cold -j 3, on e1bbdd7-dirty, exit 0 after 277 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in - vclamp at the vclamp pin, no cell, 10 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | 0.42369 | mV | ss_cold rng=0 | -1.1125 | 0.42369 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 10 Mohm range, at each 100 mV vclamp point | no limit | 0.96511 | pA | ss_cold rng=0 | -0.25799 | 5.4874 | measured on the schematic (stretch) |
| in - vclamp at the vclamp pin, no cell, 1 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | 0.43331 | mV | ss_cold rng=1 | -1.1232 | 0.43331 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 1 Mohm range, at each 100 mV vclamp point | no limit | 9.9307 | pA | ss_cold rng=1 | -2.3736 | 55.143 | measured on the schematic (stretch) |
