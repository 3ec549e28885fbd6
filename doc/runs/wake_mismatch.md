# Wake-up with 12 mismatch samples, codes 20 and 40

Written by runs/record.py from `make wake-mismatch RUN_CORNERS=tt` on commit 18916f8. The netlists were: schematic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PD release to gain within 0.5 dB of final, with the sequencer | at most 1000 | 1300 | ns | tt code=40.0 | 820 | 1300 | missed on the schematic |
| PD release to gain within 0.5 dB of final, with the sequencer, 12 mismatch samples | at most 1000 | 1300 | ns | tt code=40.0 sample 1 | 820 | 1300 | missed on the schematic |

## Every value

| Row | Where | Value | Unit |
|---|---|---|---|
| wake | tt code=20.0 | 820.0 | ns |
| wake | tt code=40.0 | 1300.0 | ns |
| wake_mismatch | tt code=20.0 sample 1 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 2 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 3 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 4 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 5 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 6 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 7 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 8 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 9 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 10 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 11 | 820.0 | ns |
| wake_mismatch | tt code=20.0 sample 12 | 820.0 | ns |
| wake_mismatch | tt code=40.0 sample 1 | 1300.0 | ns |
| wake_mismatch | tt code=40.0 sample 2 | 1180.0 | ns |
| wake_mismatch | tt code=40.0 sample 3 | 820.0 | ns |
| wake_mismatch | tt code=40.0 sample 4 | 1300.0 | ns |
| wake_mismatch | tt code=40.0 sample 5 | 820.0 | ns |
| wake_mismatch | tt code=40.0 sample 6 | 1020.0 | ns |
| wake_mismatch | tt code=40.0 sample 7 | 1100.0 | ns |
| wake_mismatch | tt code=40.0 sample 8 | 1280.0 | ns |
| wake_mismatch | tt code=40.0 sample 9 | 1220.0 | ns |
| wake_mismatch | tt code=40.0 sample 10 | 820.0 | ns |
| wake_mismatch | tt code=40.0 sample 11 | 820.0 | ns |
| wake_mismatch | tt code=40.0 sample 12 | 820.0 | ns |
