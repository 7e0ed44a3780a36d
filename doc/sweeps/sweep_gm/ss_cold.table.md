made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_gm --corner ss_cold -j 7, on 33714f5-dirty, exit 0 after 133 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-pair gm deviation from its mid-supply value, common mode 0.3 V to vdd - 0.3 V in 10 mV steps | at most 20 | 5.149 | % | ss_cold | 5.149 | 5.149 | met |
