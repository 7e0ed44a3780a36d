made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_loop --corner tt -j 3, on 97cf7f7, exit 0 after 117 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin, both ranges, 10 pF input, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | at least 55 | 71.722 | deg | tt cin=10p rng=1 | 71.722 | 89.57 | met on the schematic |
