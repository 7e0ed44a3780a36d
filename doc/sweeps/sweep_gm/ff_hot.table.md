made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_gm --corner ff_hot -j 3, on 97cf7f7, exit 0 after 171 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-pair gm deviation from its mid-supply value, common mode 0.3 V to vdd - 0.3 V in 10 mV steps | at most 20 | 8.376 | % | ff_hot | 8.376 | 8.376 | met on the schematic |
