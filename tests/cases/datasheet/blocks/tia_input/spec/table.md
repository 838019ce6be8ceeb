| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| upper -3 dB frequency of the extracted input stage with the photodiode model at its inputs and tia_post as its load | at least 600 | 1165.2 | MHz | tt | 1165.2 | 1189.7 | met |
