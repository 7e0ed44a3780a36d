made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_loop --corner ff_hot -j 3, on 97cf7f7, exit 0 after 134 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin, both ranges, 10 pF input, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | at least 55 | 70.467 | deg | ff_hot cin=10p rng=1 | 70.467 | 89.532 | met on the schematic |
