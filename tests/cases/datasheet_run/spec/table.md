| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code error of one conversion | at most 4 | 2.5 | LSB | tt code=21 | 0.25 | 2.5 | met on the schematic |
| Power of one conversion | at most 0.4 | 0.375 | mW | tt | 0.375 | 0.375 | met on the schematic |
