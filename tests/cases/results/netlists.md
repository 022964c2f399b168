| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input switch on-resistance, budget | at most 100 | 76.29 | ohm | ss_hot | 41.2 | 76.29 | met on the schematic |
| Model settling time to 0.5 mV against the transistors, fast range | at least -15, at most 15 | -7.9 | % | ss_hot fast=1 | -7.9 | -0.3 | met on the schematic |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim logic after the stock flow, detailed-routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Drawn core alone, differential loop phase margin in its hold-phase network | at least 60 | 72.774 | deg | ff_cold fast=1 | 72.774 | 74.1 | met |
