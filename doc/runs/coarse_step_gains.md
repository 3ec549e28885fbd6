# Coarse steps from 29 to 30 and from 5 to 6, cells extracted

Written by runs/record.py from `make coarse-step-gains RUN_CORNERS=tt,ss,ff` on commit 3c2b859. The netlists were: schematic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain change across a coarse step from code 29 to 30 (cell 1 from A = 1 to 2) with a 2 MHz full-scale echo, read over the period that ends 1.1 us after the step, against +1 dB | at most 0.5 | 0.072343 | dB | ff step=4 | 0.018765 | 0.072343 | met on the schematic |
| Gain change across a coarse step from code 5 to 6 (cell 3 from A = 1 to 2) with a 2 MHz full-scale echo, read over the period that ends 1.1 us after the step, against +1 dB | at most 0.5 | 0.20505 | dB | ff step=3 | 0.10657 | 0.20505 | met on the schematic |

## Every value

| Row | Where | Value | Unit |
|---|---|---|---|
| step_gain_29_30 | tt step=4 | 0.0187648 | dB |
| step_gain_29_30 | ss step=4 | 0.070159 | dB |
| step_gain_29_30 | ff step=4 | 0.0723428 | dB |
| step_gain_5_6 | tt step=3 | 0.156383 | dB |
| step_gain_5_6 | ss step=3 | 0.106571 | dB |
| step_gain_5_6 | ff step=3 | 0.20505 | dB |
