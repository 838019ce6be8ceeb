| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| upper -3 dB frequency of the extracted post-amplifier from o1 to o2 | at least 600 | 2220.54 | MHz | tt | 2220.54 | 2592.1 | met |
