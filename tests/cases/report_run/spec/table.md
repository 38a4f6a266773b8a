| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth | at least 10 | 9.5 | MHz | ss_hot | 9.5 | 12.5 | missed on the schematic |
| Model bandwidth | at least 3 |  | MHz |  |  |  | not measured |
| Output common-mode shift over mismatch | at most 3.5 | 4 | mV | tt sample 1 | 1 | 4 | missed on the schematic |
| Margin over mismatch | at least 0, at most 4 | 5 | deg | tt sample 2 | -1 | 5 | missed on the schematic |
| Spread over mismatch | at most 2 | 2.5 | mV | tt, sigma of 3 samples | 2.5 | 2.5 | missed on the schematic |
