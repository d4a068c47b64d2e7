| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cell alone: offset of zero net charge, magnitude | at most 80 | 32.08 | ps | ss | 6.68 | 32.08 | met |
