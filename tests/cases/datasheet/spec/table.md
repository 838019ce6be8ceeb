| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance | at least 60 | 66.119 | dBohm | ff_hot | 66.119 | 68.084 | met on the schematic |
| offset | at least -10, at most 10 | 4.9 | mV | ff_hot, 3sigma of 30 samples | -4.8 | 4.9 | met on the schematic |
| input-referred offset in test mode with the loop open | at most 2.5 | 4.5 | uA | tt, sigma of 30 samples | 2.41 | 4.5 | missed on the schematic |
| comparator_measures | at most 0 | 1 |  | ff_hot sample 2 | 0 | 1 | missed on the schematic |
| model_bw | at least 0, at most 10 | 6.25 | % | ff_hot | 3.5 | 6.25 | met on the schematic |
| model_record_check | at least 5.4, at most 6.6 | 5.95 |  | ff_hot | 5.95 | 5.97 | met on the schematic |
| tester_gain | at least 1 | 2.1202 | kohm | ff_hot | 2.1202 | 2.5571 | met on the schematic |
| acquisition_powerup | at most 50 | 23.07 | us | tt | 21.188 | 23.07 | met on the schematic |
| acquisition_test_exit | at most 20 | 6.6218 | us | tt | 5.9255 | 6.6218 | met on the schematic |
| power_corners | at most 27 | 33.611 | mW | ff_hot | 21.309 | 33.611 | missed on the schematic (stretch) |
| lim_eye | at least 300 | 413.4 | mV | ff_hot | 413.4 | 470.5 | met on the schematic |
| lim_overload | at least 0.6 | 0.55 | UI | ff_hot | 0.55 | 1 | missed on the schematic |
| model_lim_bw | at least 0, at most 10 | 2.64 | % | ff_hot | 1.71 | 2.64 | met on the schematic |
