# Block benches at the crossings of supply, temperature, process and passives

Written by runs/record.py from `make crossings` on commit 18916f8. The netlists were: configured, schematic.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input stage alone: HD3 of the V-to-I at 0.5 Vpp differential in and 5 MHz, input common mode 0.85 and 0.95 V, steady state | at most -60 | -57.821 | dBc | ff_lv | -64.098 | -57.821 | missed on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PMOS gain cell alone: HD3 of its output current at 5 MHz and a modulation of 0.6, at A = 1, 2 and 4, steady state | at most -60 | -50.699 | dBc | ff_lv | -54.365 | -50.699 | missed |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NMOS gain cell alone: HD3 of its output current at 5 MHz and a modulation of 0.6, at A = 1, 2 and 4, steady state | at most -60 | -50.981 | dBc | ff_hrc | -53.167 | -50.981 | missed |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output stage alone: HD3 at 5 MHz with the string ends at VOCM +/- 0.22 V (tap 0) and at 0.5 Vpp out (tap 5), steady state | at most -60 | -69.329 | dBc | ff_lv | -78.531 | -69.329 | met on the schematic |
| Offset servo's corner while FAST is high | at least 4000 | 4793.1 | kHz | ss_lrc | 4793.1 | 6399.4 | met on the schematic |
| Offset servo's corner in normal running | at most 50 | 29.272 | kHz | ss_hv | 21.345 | 29.272 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the bias generator feedback loop | at least 45 | 72.784 | deg | ss_hv | 72.784 | 78.474 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias generator start-up from all nodes at 0 V: PD release to 50 uA output within 5 percent | at most 400 | 76.343 | ns | ss_hv | 58.419 | 76.343 | met on the schematic |

## Every value

| Row | Where | Value | Unit |
|---|---|---|---|
| hd3_input | ss_hv | -64.0979 | dBc |
| hd3_input | ff_lv | -57.8208 | dBc |
| hd3_input | ss_lrc | -58.6581 | dBc |
| hd3_input | ff_hrc | -60.4637 | dBc |
| hd3_cell_p | ss_hv | -54.3651 | dBc |
| hd3_cell_p | ff_lv | -50.6988 | dBc |
| hd3_cell_p | ss_lrc | -54.0748 | dBc |
| hd3_cell_p | ff_hrc | -51.2492 | dBc |
| hd3_cell_n | ss_hv | -53.1675 | dBc |
| hd3_cell_n | ff_lv | -51.205 | dBc |
| hd3_cell_n | ss_lrc | -52.4134 | dBc |
| hd3_cell_n | ff_hrc | -50.9806 | dBc |
| hd3_output | ss_hv | -78.5311 | dBc |
| hd3_output | ff_lv | -69.3293 | dBc |
| hd3_output | ss_lrc | -73.1075 | dBc |
| hd3_output | ff_hrc | -70.8457 | dBc |
| servo_fast_corner | ss_hv | 6399.384 | kHz |
| servo_fast_corner | ff_lv | 5040.97 | kHz |
| servo_fast_corner | ss_lrc | 4793.099 | kHz |
| servo_fast_corner | ff_hrc | 5426.743 | kHz |
| servo_slow_corner | ss_hv | 29.2717 | kHz |
| servo_slow_corner | ff_lv | 21.3453 | kHz |
| servo_slow_corner | ss_lrc | 26.6273 | kHz |
| servo_slow_corner | ff_hrc | 22.4193 | kHz |
| pm_bias | ss_hv | 72.784 | deg |
| pm_bias | ff_lv | 78.474 | deg |
| pm_bias | ss_lrc | 74.8193 | deg |
| pm_bias | ff_hrc | 76.0684 | deg |
| bias_startup | ss_hv | 76.3426 | ns |
| bias_startup | ff_lv | 76.1818 | ns |
| bias_startup | ss_lrc | 71.0201 | ns |
| bias_startup | ff_hrc | 58.4192 | ns |
