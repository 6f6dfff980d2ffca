| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator_decision | at most 50 | 3.4254 | ns | cold | 3.4254 | 3.4254 | met on the schematic |
