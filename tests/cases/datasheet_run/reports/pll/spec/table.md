| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error, magnitude, before any trim | at most 80 | 33.95 | ps | ss | 11.15 | 33.95 | met on the schematic |
| Static phase error (stretch) | at most 40 | 33.95 | ps | ss | 11.15 | 33.95 | met on the schematic (stretch) |
| Output duty cycle | at least 45, at most 55 | 50.586 | % | ss | 50.482 | 50.586 | met on the schematic |
| Output duty cycle under mismatch, every sample at every corner | at least 45, at most 55 | 46.2 | % | ff sample 3 | 46.2 | 51.375 | met on the schematic |
| Monitor's lower trip point under mismatch | at least 40.5, at most 43.5 |  | % |  |  |  | not measured |
| Least loop bandwidth over every band | at least 1.2 | 1.3098 | MHz | ff fref=98000000.0 | 1.3098 | 1.5334 | met on the schematic |
| Worst setup slack after routing, slow and fast corners | at least 0 | 0.7348 | ns | tt | 0.7348 | 0.7348 | met |
| Least margin to the control window | at least 0 | -0.0429 | V | ss | -0.0429 | 0.0445 | missed on the schematic |
