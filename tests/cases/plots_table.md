# Curves

## Gain against frequency

Some words before the table.

| Frequency (MHz) | Code 0 (dB) | Code 40 (dB) |
|---|---|---|
| 1 | -0.5 | 38.9 |
| 10 | -0.6 | 38.0 |
| 100 | -3.2 | 29.5 |

## Every code

| Code | tt gain | tt step |
|---|---|---|
| 0 | -0.601 |  |
| 1 | 0.422 | 1.022 |
