| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 1 MHz | at least 10 | 11 | dB | tt | 11 | 13.25 | met |
| gain at 1 MHz | at least 10 | 10.5 | dB | tt sample 1 | 10.5 | 14 | met |
| settling time | at most 5 | 4.5 | ns | tt | 2 | 4.5 | met (stretch) |
