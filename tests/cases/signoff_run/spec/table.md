| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output duty cycle | at least 45, at most 55 | 50.481 | % | tt | 50.481 | 50.481 | met on the schematic |
