made by: make sweep, that is signoff sim sweeps/sweep.toml sweep_overload --corner ff_hot -j 3, on 8645fb1, exit 0 after 433 s

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from the release of a 1 ms command at 0.3 V or vdd - 0.3 V back to vref until in stays within 1 mV of its value before the step, electrode in the bath (10 Mohm to vref, 4 pF), 10 Mohm range | no limit | 18.396 | us | ff_hot command=0.3 | 18.396 | 20.354 | measured on the schematic (stretch) |
| time from the same release until out stays within 100 uV of its final value | no limit | 49.915 | us | ff_hot command=0.3 | 49.915 | 51.878 | measured on the schematic (stretch) |
