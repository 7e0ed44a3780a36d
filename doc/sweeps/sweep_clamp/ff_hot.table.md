made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_clamp --corner ff_hot -j 3, on e1bbdd7-dirty, exit 0 after 135 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in - vclamp at the vclamp pin, no cell, 10 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | 1.2849 | mV | ff_hot rng=0 | -1.4259 | 1.2849 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 10 Mohm range, at each 100 mV vclamp point | no limit | 14.319 | pA | ff_hot rng=0 | 1.341 | 14.319 | measured on the schematic (stretch) |
| in - vclamp at the vclamp pin, no cell, 1 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | 1.2811 | mV | ff_hot rng=1 | -1.4266 | 1.2811 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 1 Mohm range, at each 100 mV vclamp point | no limit | 143.37 | pA | ff_hot rng=1 | 13.561 | 143.37 | measured on the schematic (stretch) |
