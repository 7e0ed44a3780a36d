made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_clamp --corner ff_hot -j 3, on 97cf7f7, exit 0 after 194 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in - vclamp at the vclamp pin, no cell, 10 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.11385 | mV | ff_hot rng=0 | -0.12569 | 0.15862 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out - vref against vclamp at 1 mHz over the nominal Rf, 10 Mohm range, at each 100 mV vclamp point | no limit | 0.039611 | pA | ff_hot rng=0 | -0.77424 | 0.039611 | measured on the schematic (stretch) |
| in - vclamp at the vclamp pin, no cell, 1 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.11386 | mV | ff_hot rng=1 | -0.12569 | 0.15862 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out - vref against vclamp at 1 mHz over the nominal Rf, 1 Mohm range, at each 100 mV vclamp point | no limit | 0.54879 | pA | ff_hot rng=1 | -7.5897 | 0.54879 | measured on the schematic (stretch) |
