made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_loop --corner ff_hot -j 3, on d2b5cc2, exit 0 after 70 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin, both ranges, 10 pF input, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | at least 55 | 70.577 | deg | ff_hot cin=10p rng=1 | 70.577 | 89.206 | met on the schematic |
