# Input stage feedback loop at the crossings, gain cells extracted

Written by runs/record.py from `make loop-crossings` on commit f19bb09. The netlists were: schematic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the input stage feedback amplifier loop | at least 45 | 43.361 | deg | ss_lrc | 43.361 | 53.955 | missed on the schematic |
| Phase margin of the input stage feedback amplifier loop, fast and cold with low passives at 1.89 and 1.71 V, and slow and cold at 1.71 V with low passives | at least 45 | 43.361 | deg | ss_lrc | 43.361 | 53.955 | missed on the schematic |

## Every value

| Row | Where | Value | Unit |
|---|---|---|---|
| pm_vi_amp | ss_hv | 45.9152 | deg |
| pm_vi_amp | ff_lv | 47.4902 | deg |
| pm_vi_amp | ss_lrc | 43.3605 | deg |
| pm_vi_amp | ff_hrc | 53.9547 | deg |
| pm_vi_amp | ff_cold_hv | 44.286 | deg |
| pm_vi_amp | ff_cold_lv | 44.2731 | deg |
| pm_vi_cold | ss_hv | 45.9152 | deg |
| pm_vi_cold | ff_lv | 47.4902 | deg |
| pm_vi_cold | ss_lrc | 43.3605 | deg |
| pm_vi_cold | ff_hrc | 53.9547 | deg |
| pm_vi_cold | ff_cold_hv | 44.286 | deg |
| pm_vi_cold | ff_cold_lv | 44.2731 | deg |
