made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_gm --corner ff_hot -j 7, on 33714f5-dirty, exit 0 after 153 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-pair gm deviation from its mid-supply value, common mode 0.3 V to vdd - 0.3 V in 10 mV steps | at most 20 | 4.181 | % | ff_hot | 4.181 | 4.181 | met |
