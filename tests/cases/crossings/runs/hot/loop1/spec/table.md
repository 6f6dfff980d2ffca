| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA differential loop phase margin | at least 60 | 61.25 | deg | hot | 61.25 | 61.25 | met on the schematic |
| first OTA phase margin at slow | at least 60 | 61.25 | deg | hot | 61.25 | 61.25 | met on the schematic |
| first integrator common-mode loop phase margin | at least 45 | 41.2 | deg | hot | 41.2 | 41.2 | missed on the schematic |
