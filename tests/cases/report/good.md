| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output peak | at least 2.55 | 2.601 | V | slow | 2.601 | 2.601 | met on the schematic |
| Delay | at most 50 | 61.5 | ns | fast | 12 | 61.5 | missed on the schematic |
| Margin | at least 55 | - | deg | fast | - | - | not measured: 1 of 1 runs gave no value |
