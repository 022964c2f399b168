| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply power of a block that no configuration names | at most 3.5 | 1.1155 | mW | tt fast=1 | 1.1155 | 1.1155 | met on the schematic |
