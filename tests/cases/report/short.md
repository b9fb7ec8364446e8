| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output peak | at least 2.55 | 2.601 | V | slow | 2.601 |
