# Input stage feedback loop at the crossings, gain cells extracted

Written by runs/record.py from `make loop-crossings` on commit 97e7606. The netlists were: schematic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the input stage feedback amplifier loop | at least 45 | 45.618 | deg | ss_hv | 45.618 | 56.43 | met on the schematic |
| Phase margin of the input stage feedback amplifier loop, fast and cold with low passives at 1.89 and 1.71 V, and slow and cold at 1.71 V with low passives | at least 45 | 45.618 | deg | ss_hv | 45.618 | 56.43 | met on the schematic |

## Every value

| Row | Where | Value | Unit |
|---|---|---|---|
| pm_vi_amp | ss_hv | 45.6182 | deg |
| pm_vi_amp | ff_lv | 49.4012 | deg |
| pm_vi_amp | ss_lrc | 45.8167 | deg |
| pm_vi_amp | ff_hrc | 56.4298 | deg |
| pm_vi_amp | ff_cold_hv | 46.9792 | deg |
| pm_vi_amp | ff_cold_lv | 46.8606 | deg |
| pm_vi_cold | ss_hv | 45.6182 | deg |
| pm_vi_cold | ff_lv | 49.4012 | deg |
| pm_vi_cold | ss_lrc | 45.8167 | deg |
| pm_vi_cold | ff_hrc | 56.4298 | deg |
| pm_vi_cold | ff_cold_hv | 46.9792 | deg |
| pm_vi_cold | ff_cold_lv | 46.8606 | deg |
