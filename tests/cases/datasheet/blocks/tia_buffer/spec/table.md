| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| upper -3 dB frequency of the extracted buffer from o2 to the line | at least 600 | 1480.3 | MHz | tt | 1480.3 | 1623.9 | met |
