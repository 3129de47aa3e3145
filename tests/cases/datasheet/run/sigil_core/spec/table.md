
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the differential loop | at least 50 | 86.1 | deg | fast_hot | 86.1 | 86.3 | met |
