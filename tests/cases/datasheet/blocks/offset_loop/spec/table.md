| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the offset loop around the chain with the extracted loop | at least 60 | 81.8 | deg | ff_hot | 81.8 | 84.6 | met |
