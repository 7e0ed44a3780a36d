made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_loop --corner ss_cold -j 3, on 97cf7f7, exit 0 after 128 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin, both ranges, 10 pF input, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | at least 55 | 72.961 | deg | ss_cold cin=10p rng=1 | 72.961 | 89.985 | met on the schematic |
