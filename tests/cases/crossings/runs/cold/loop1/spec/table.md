| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first OTA differential loop phase margin | at least 60 | 94.491 | deg | cold | 94.491 | 94.491 | met on the schematic |
| first OTA phase margin at slow | at least 60 | 94.491 | deg | cold | 94.491 | 94.491 | met on the schematic |
| first integrator common-mode loop phase margin | at least 45 | 86.716 | deg | cold | 86.716 | 86.716 | met on the schematic |
