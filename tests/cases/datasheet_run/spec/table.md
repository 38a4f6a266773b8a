| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth | at least 3 | 8.8 | MHz | tt | 8.8 | 12.5 | met on the schematic |
| Output common-mode shift | at most 10 | 12 | mV | tt | 4 | 12 | missed on the schematic |
| Differential-loop phase margin | at least 45 | 50 | deg | ss_hot | 50 | 60 | met on the schematic |
| HD3 at 1 Vpp | at most -50 | -65.8 | dBc | ss_hot | -74 | -65.8 | met on the schematic |
| Model bandwidth error | at most 10 |  | % |  |  |  | not measured |
| Tone gain over 10 Rin/(Rin + Rs), case #1 | at least 0.97, at most 1.03 | 1.02 |  | ss_hot | 0.995 | 1.02 | met on the schematic |
| Offset after trim over mismatch | at most 1 | 0.9 | mV | tt sample 2 | 0.2 | 0.9 | met on the schematic |
| Offset before trim, sigma (reported, no limit) | no limit | 0.35 | mV | tt, sigma of 3 samples | 0.35 | 0.35 | measured on the schematic (stretch) |
| Input noise at 1 MHz | at most 15 | 13.6 | nV/rtHz | ss_hot | 11.5 | 13.6 | met on the schematic (stretch) |
| Comparator offset | at least -3, at most 3 | -2.5 | mV | tt sample 1 | -2.5 | 1.5 | met on the schematic |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack | at least 0 |  | ns |  |  |  | not measured |
| Closed-loop bandwidth at gains of 5 and 20 | at least 3 | 4.2 | MHz | ss_hot gain=20 | 4.2 | 12.4 | met on the schematic |
