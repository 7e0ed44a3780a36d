made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_clamp --corner tt -j 3, on e1bbdd7-dirty, exit 0 after 152 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| in - vclamp at the vclamp pin, no cell, 10 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | 0.93764 | mV | tt rng=0 | -1.1843 | 0.93764 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 10 Mohm range, at each 100 mV vclamp point | no limit | 2.512 | pA | tt rng=0 | 0.82097 | 6.9102 | measured on the schematic (stretch) |
| in - vclamp at the vclamp pin, no cell, 1 Mohm range, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | no limit | 0.93764 | mV | tt rng=1 | -1.1847 | 0.93764 | measured on the schematic (stretch) |
| apparent current of a 10 mV command step with no cell, 10 mV times the slope of out against vclamp at 1 mHz over the nominal Rf, 1 Mohm range, at each 100 mV vclamp point | no limit | 25.3 | pA | tt rng=1 | 8.389 | 69.281 | measured on the schematic (stretch) |
