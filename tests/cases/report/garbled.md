| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output peak | at least 2.55 | abc | V | slow | 2.601 | 2.601 | met on the schematic |
