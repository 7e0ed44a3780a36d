made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_loop --corner ss_cold -j 3, on d2b5cc2, exit 0 after 123 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin, both ranges, 10 pF input, vclamp 0.3 V to vdd - 0.3 V in 100 mV steps | at least 55 | 73.321 | deg | ss_cold cin=10p rng=1 | 73.321 | 89.773 | met on the schematic |
