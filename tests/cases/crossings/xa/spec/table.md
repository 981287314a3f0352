| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input resistance | at most 1000 | 812.5 | Ohm | xa | 812.5 | 812.5 | met on the schematic |
| Start-up | at most 30 | 31.2 | us | xa | 31.2 | 31.2 | missed on the schematic |
