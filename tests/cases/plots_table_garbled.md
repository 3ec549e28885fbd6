# Curves

## Not a number

| Code | HD3 (dBc) |
|---|---|
| 0 | -41.3 |
| 10 | about -40 |

## Short row

| Code | HD3 (dBc) |
|---|---|
| 0 | -41.3 |
| 10 |

## No separator

| Code | HD3 (dBc) |
| 0 | -41.3 |

## Empty

Nothing was recorded.

## Twice

## Twice
