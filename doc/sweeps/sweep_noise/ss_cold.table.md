made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_noise --corner ss_cold -j 3, on 97cf7f7, exit 1 after 51 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise, 10 Mohm range, 1 Hz to 5 kHz, 4 pF input, vclamp at 0.3 V, vref and vdd - 0.3 V | at most 6 |  | pA |  |  |  | not measured |
