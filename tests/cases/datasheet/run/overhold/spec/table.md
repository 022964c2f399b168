| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling error, fast range | at most 0.5 | 0.3 | mV | tt fast=1 | 0.1 | 0.3 | met on the schematic |
| Phase margin, slow range | at least 60 | 55 | deg | ss_hot fast=0 | 55 | 70 | missed on the schematic |
| Offset after trim, fast range | at least -1, at most 1 | -0.4 | mV | tt fast=1 sample 2 | -0.4 | 0.2 | met on the schematic |
| Offset before trim, fast range | at least -12, at most 12 | -4.5 | mV | tt fast=1 sample 2 | -4.5 | 3.25 | met on the schematic |
| Model settling time, fast range | at least -15, at most 15 |  | % |  |  |  | not measured |
| Peak gate-source voltage | at most 1.8 | 1.7 | V | ss_hot fast=0 | 1.5 | 1.7 | met on the schematic |
