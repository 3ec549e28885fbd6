# A run

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error at 10 MHz | at most 1 | 1.9 | dB | ss sample 1 | 0.4 | 1.9 | missed on the schematic |
| Phase margin of the loop | at least 45 | 47.1 | deg | ff | 47.1 | 49.0 | fine |
| Gain error, stretch | at most 0.5 | 1.9 | dB | ss sample 1 | 0.4 | 1.9 | missed on the schematic (stretch) |
| Testbench failures | at most 0 |  |  |  |  |  | not measured |
