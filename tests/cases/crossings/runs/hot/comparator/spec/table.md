| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator_decision | at most 50 |  |  |  |  |  | not measured |
