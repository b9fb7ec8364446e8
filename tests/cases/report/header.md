| Row | Limit | Worst | Unit |
|---|---|---|---|
| Output peak | at least 2.55 | 2.601 | V |
