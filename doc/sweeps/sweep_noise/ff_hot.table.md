made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_noise --corner ff_hot -j 3, on d2b5cc2, exit 0 after 27 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise, 10 Mohm range, 1 Hz to 5 kHz, 4 pF input, vclamp at 0.3 V, vref and vdd - 0.3 V | at most 6 | 4.1551 | pA | ff_hot vclamp=vdd-0.3 | 3.7729 | 4.1551 | met on the schematic |
