made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_noise --corner ss_cold -j 3, on d2b5cc2, exit 0 after 42 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise, 10 Mohm range, 1 Hz to 5 kHz, 4 pF input, vclamp at 0.3 V, vref and vdd - 0.3 V | at most 6 | 3.1418 | pA | ss_cold vclamp=vdd-0.3 | 2.8756 | 3.1418 | met on the schematic |
