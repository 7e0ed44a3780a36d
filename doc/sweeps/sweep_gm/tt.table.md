made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_gm --corner tt -j 7, on c48c8d3-dirty, exit 0 after 142 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-pair gm deviation from its mid-supply value, common mode 0.3 V to vdd - 0.3 V in 10 mV steps | at most 20 | 4.803 | % | tt | 4.803 | 4.803 | met |
