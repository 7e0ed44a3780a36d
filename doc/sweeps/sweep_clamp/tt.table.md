made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_clamp --corner tt -j 3, on 97cf7f7, exit 0 after 274 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in - vclamp at the vclamp pin, no cell, 10 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.027852 | mV | tt rng=0 | -0.029669 | 0.082267 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out - vref against vclamp at 1 mHz over the nominal Rf, 10 Mohm range, at each 100 mV vclamp point | no limit | -0.0068056 | pA | tt rng=0 | -0.41909 | -0.0068056 | measured on the schematic (stretch) |
| in - vclamp at the vclamp pin, no cell, 1 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | -0.027852 | mV | tt rng=1 | -0.029669 | 0.082267 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out - vref against vclamp at 1 mHz over the nominal Rf, 1 Mohm range, at each 100 mV vclamp point | no limit | 0.11161 | pA | tt rng=1 | -4.0113 | 0.11161 | measured on the schematic (stretch) |
