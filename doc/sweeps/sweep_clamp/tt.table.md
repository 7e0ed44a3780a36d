made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_clamp --corner tt -j 7, on 33714f5-dirty, exit 0 after 141 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in - vclamp at the vclamp pin, no cell, 10 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.027852 | mV | tt rng=0 | -0.029669 | 0.082267 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 10 Mohm range, at each 100 mV vclamp point | no limit | 0.15925 | pA | tt rng=0 | -0.25303 | 0.15925 | measured on the schematic (stretch) |
| in - vclamp at the vclamp pin, no cell, 1 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.027852 | mV | tt rng=1 | -0.029669 | 0.082267 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 1 Mohm range, at each 100 mV vclamp point | no limit | 1.7722 | pA | tt rng=1 | -2.3507 | 1.7722 | measured on the schematic (stretch) |
