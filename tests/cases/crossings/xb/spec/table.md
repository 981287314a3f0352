| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up | at most 30 | 12.0 | us | xb | 12.0 | 12.0 | met on the schematic |
| Input resistance | at most 1000 | 640 | Ohm | xb | 640 | 640 | met on the schematic |
