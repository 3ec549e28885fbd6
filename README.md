# dulcet-echo

dulcet-echo is a digitally controlled variable gain amplifier for one receive channel of an
ultrasound imaging chip, delivered as a hard macro on SKY130. It maps the LNA's differential echo
into a 12-bit ADC with 0 to +40 dB of gain in 1 dB steps over 2 to 15 MHz, runs from 1.71 to
1.89 V over -20 to 85 C with a 50 MHz clock, powers down between receive intervals and wakes up
in a defined, counted sequence.

The chain is current mode. An input stage turns the input voltage into a current across R_in,
three current-mirror gain cells multiply it by 1, 2 or 4 each, and an output stage turns it back
into a voltage across a tapped res_high_po string. Each gain cell switches its binary-weighted
cascoded mirror outputs by driving the cascode gates either to their bias or to the rail, so the
gain rests on device ratios and is not trimmed. Each cell returns its own input's DC: a bank beside
its outputs sinks or sources (A - 1) times its diode current, copied from quarter- or half-size
replicas of the switched units through a low-pass filter, so the chain's DC is set feed-forward and
an upstream error is never multiplied by the gain. A synthesised sequencer decodes the gain code
and runs the wake-up.

```
            +-------+   +--------+   +--------+   +--------+   +---------+
 VINP/N --->| input |-->| gain 1 |-->| gain 2 |-->| gain 3 |-->| output  |---> VOUTP/N
            | V->I  |   | 0/6/12 |   | 0/6/12 |   | 0/6/12 |   | string, |
            +-------+   +--------+   +--------+   +--------+   | taps,   |
 VREF --> vga_bias: 50 uA to each block                         | CMFB,   |
 CLK, PD, GAIN[5:0] --> dulcet_ctrl: EN, CLAMP, FAST,           | servo   |
                        cell bits, taps --> READY               +---------+
```

## Results

The table is signoff's `spec/table.md` from `.ci/run` (`signoff run signoff/dulcet_echo.toml`) on
a clean clone of commit 9c96c17, with an empty HOME and PDK_ROOT unset; the whole of `.ci/run`
took 52 wall minutes and 361 processor minutes on 8 cores, over the 30 and 180 that CI aims at.
The two gain cells are simulated as extracted from their drawn layouts (capacitance only); the
other leaves are schematics with estimated wire loads, and the sequencer is its netlist of kit
cells, each extracted from the kit's own layout, with an estimated wire load on each net.
signoff's table words every row "on the schematic".
The model rows compare the real-number model with the same transistors, and the logic and flow
rows come from the sequencer's RTL and its routed layout. Rows that are missed are listed with
their reasons in `signoff/pending`, and the design notes (`doc/design_notes.md`) give the causes.
The drawn cells' own configurations pass DRC and LVS and miss their one row each
(`cell_gain_error`). The datasheet (`doc/datasheet.md`) has the curves, the gain law and the
wake-up sequence. The recorded runs in `doc/runs` name their own commands and commits.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Absolute gain error at 10 MHz, codes 0, 10, 20, 30, 40 dB, with mismatch | at most 1 | 2.5555 | dB | ff sample 8 | 1.8279 | 2.5555 | missed on the schematic |
| Absolute gain error at 10 MHz, stretch | at most 0.5 | 2.5555 | dB | ff sample 8 | 1.8279 | 2.5555 | missed on the schematic (stretch) |
| Gain flatness from 2 to 15 MHz at +40 dB, with mismatch | at most 0.5 | 1.8298 | dB | ss sample 8 | 1.3767 | 1.8298 | missed on the schematic |
| HD3 at 0.5 Vpp differential output and 5 MHz, codes 0 and 40 dB | at most -45 | -39.314 | dBc | ff | -45.778 | -39.314 | missed on the schematic |
| HD3 at 0.5 Vpp differential output and 5 MHz, stretch | at most -55 | -39.314 | dBc | ff | -45.778 | -39.314 | missed on the schematic (stretch) |
| Input-referred noise at +40 dB and 5 MHz (.noise) | at most 25 | 28.704 | nV/rtHz | ss temp=85 | 28.704 | 28.704 | missed on the schematic |
| Supply power at +40 dB | at most 12 | 9.3269 | mW | tt | 9.3269 | 9.3269 | met on the schematic |
| Power-down supply current, clock running | at most 5 | 1.868 | uA | ff | 1.868 | 1.868 | met on the schematic |
| PD release to gain within 0.5 dB of final, with the sequencer | at most 1000 | 820 | ns | tt | 820 | 820 | met on the schematic |
| Whole macro with its sequencer: gain error at code 20 and 5 MHz after wake-up, typical corner | at most 1 | 1.231 | dB | tt | 1.231 | 1.231 | missed on the schematic |
| Whole macro with its sequencer: gain error at code 20 and 5 MHz after wake-up | at most 1 | 1.4582 | dB | ff | 1.1922 | 1.4582 | missed on the schematic |
| Phase margin of the input stage feedback amplifier loop | at least 45 | 48.398 | deg | ss | 48.398 | 51.754 | met on the schematic |
| Phase margin of the output common-mode feedback loop | at least 45 | 67.173 | deg | ff | 67.173 | 68.628 | met on the schematic |
| Phase margin of the bias generator feedback loop | at least 45 | 73.378 | deg | ss | 73.378 | 77.119 | met on the schematic |
| Bias generator start-up from all nodes at 0 V: PD release to 50 uA output within 5 percent | at most 400 | 84.247 | ns | ss | 51.542 | 84.247 | met on the schematic |
| Real-number model against transistors: gain at 10 MHz, every tested code | at most 0.3 | 0.1554 | dB | ff | 0.0289 | 0.1554 | met on the schematic |
| Self-checking sequencer bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow on sky130hd: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5 percent derate | at least 0 | 5.9514 | ns | tt | 5.9514 | 5.9514 | met |
| Worst hold slack, slow corner, 5 percent derate | at least 0 | 0.6537 | ns | tt | 0.6537 | 0.6537 | met |
| Worst setup slack, fast corner, 5 percent derate | at least 0 | 8.4527 | ns | tt | 8.4527 | 8.4527 | met |
| Worst hold slack, fast corner, 5 percent derate | at least 0 | 0.1752 | ns | tt | 0.1752 | 0.1752 | met |
| Icarus testbench of the sequencer over all 64 codes: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer alone in power-down with the clock running: DVDD current | at most 1 | 0.015121 | uA | ff | 0.0016865 | 0.015121 | met |
| Gain at code 40 at the end of the wake-up run against 40 dB | at most 1 | 1.6692 | dB | ff | 1.325 | 1.6692 | missed on the schematic |
| Output common mode against AVDD/2 at codes 0 and 40 | at most 50 | 25.487 | mV | ff | 20.231 | 25.487 | met on the schematic |
| Every inter-cell diode current against 105 uA at codes 0 and 40, with mismatch | at most 25 | 15.72 | % | tt sample 5 | 2.7924 | 15.72 | met on the schematic |
| Gain error at code 40 and 10 MHz, input common mode 0.85 V | at most 1 | 2.1977 | dB | ff | 1.9308 | 2.1977 | missed on the schematic |
| Gain error at code 40 and 10 MHz, input common mode 0.95 V | at most 1 | 2.2123 | dB | ff | 1.927 | 2.2123 | missed on the schematic |
| Share of R_in taken by its triode device, input common mode 0.85 to 0.95 V | at most 1 | 0.66767 | % | ss | 0.54625 | 0.66767 | met on the schematic |
| Output DC within one period of a full-scale echo at 2 and 5 MHz, each at 0 and 90 degrees, from 55 ns after READY, code 40 | at most 50 | 14.728 | mV | ff | 9.9738 | 14.728 | met on the schematic |
| Output DC with a 2 MHz full-scale echo after a coarse step from code 35 to 36 | at most 50 | 18.285 | mV | ff | 12.679 | 18.285 | met on the schematic |
| Gain change across a coarse step from code 35 to 36 with a 2 MHz full-scale echo, read over the period that ends 1.1 us after the step, against +1 dB | at most 0.5 | 0.26334 | dB | ff | 0.12527 | 0.26334 | met on the schematic |
| Least Vds - Vdsat of every saturated device of every leaf at both peaks of a full-scale echo, codes 0 and 40, input common mode 0.85 and 0.95 V | at least 50 | -221.78 | mV | ff | -221.78 | -50.227 | missed on the schematic |
| Forced-node common mode after a 10 mV common-mode input step: settling to 1 percent | at most 100 | 7.1298 | ns | ss | 6.7912 | 7.1298 | met on the schematic |
| Output common-mode disturbance from a 10 mV common-mode input step, code 40 | at most 50 | 18.753 | mV | tt | 16.169 | 18.753 | met on the schematic |
| Input stage alone: HD3 of the V-to-I at 0.5 Vpp differential in and 5 MHz, input common mode 0.85 and 0.95 V, steady state | at most -60 | -60.036 | dBc | ss | -63.086 | -60.036 | met on the schematic |
| PMOS gain cell alone: HD3 of its output current at 5 MHz and a modulation of 0.6, at A = 1, 2 and 4, steady state | at most -60 | -53.646 | dBc | ff | -56.56 | -53.646 | missed |
| NMOS gain cell alone: HD3 of its output current at 5 MHz and a modulation of 0.6, at A = 1, 2 and 4, steady state | at most -60 | -50.823 | dBc | ff | -54.107 | -50.823 | missed |
| Output stage alone: HD3 at 5 MHz with the string ends at VOCM +/- 0.22 V (tap 0) and at 0.5 Vpp out (tap 5), steady state | at most -60 | -70.07 | dBc | ss | -71.033 | -70.07 | met on the schematic |
| Offset servo's corner while FAST is high | at least 4000 | 4784.2 | kHz | ss | 4784.2 | 5955 | met on the schematic |
| Offset servo's corner in normal running | at most 50 | 27.337 | kHz | ss | 21.954 | 27.337 | met on the schematic |
| Model: largest departure of a 1 dB step from 1 dB over codes 0 to 40 | at most 0.5 | 0.3605 | dB | tt | 0.3605 | 0.3605 | met on the schematic |

## Running it

```
make sim CORNER=tt GAIN=40   # AC, noise and a 5 MHz transient of the whole macro at one code
make test                    # CI: installs what is missing, then make check
make layout extract pex-sim  # draws the two gain cells, checks and extracts them, runs gain and func on them
make model-check             # the real-number model against the transistors at one corner
make sweep-all               # all 41 codes on the model at tt, ss and ff, recorded in doc/runs
make flow                    # the sequencer through the stock OpenROAD flow into build/flow
make wake-mismatch           # recorded runs, too long for CI, written to doc/runs
make coarse-steps
make coarse-step-gains       # the steps from 29 to 30 and 5 to 6 at tt, ss and ff, without mismatch
make crossings
make loop-crossings          # the input stage's loop at every crossing and fast and cold with low passives
make curves plots            # the datasheet's recorded curves and its plots
```

The recorded runs take `RUN_CORNERS` (default `tt,ss,ff`), `RUN_STEPS` (coarse steps 1 to 4,
which are 35 to 36, 17 to 18, 5 to 6 and 29 to 30, default `1,2,3`), `RUN_SAMPLES` (mismatch
samples of the coarse steps, 2 or more, default 12) and `RUN_JOBS` (cores, default 4), and each
record names the command and commit that made it. One wake-up or coarse-step run of the whole
macro with its sequencer takes 20 to 30 minutes of one core, so the full sets (78 and 117 runs)
were not run; what was run is in `doc/runs` and the rest stays in `signoff/pending`.

`make check` builds every generated source, runs `signoff run` on each configuration in
`signoff/`, runs the project's own tests and prints `signoff/pending`. `make corners` runs every
row at tt, ss and ff, and `make wake` runs the wake-up bench. A wrong `CORNER` or `GAIN`, or a
missing kit, stops with a message.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | netlists of the analog leaves |
| Yosys with read_slang, OpenROAD | synthesis of the sequencer and its SPICE netlist |
| Icarus Verilog | the sequencer's testbench, the real-number model and the testbench around it |
| OpenROAD-flow-scripts | the sequencer's routed layout and its timing at the slow and fast corners |
| Python 3 with NumPy | spectrum measurement, the model bench and their tests |
| matplotlib | the datasheet's plots (`make plots` only; CI does not draw them) |
| Magic, KLayout (Python module) | the gain cells' devices, their layout and its pictures; signoff runs Magic, KLayout and netgen for DRC, LVS and extraction |

The sky130A kit is expected under `PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under
`FLOW_HOME` (default `/opt/orfs/flow`).

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | in | 0.5 Vpp differential at code 0, common mode 0.90 V +/- 0.05 V, LNA of 100 Ohm per side |
| VOUTP, VOUTN | out | 0.5 Vpp differential, common mode AVDD/2, 0.5 pF per side; pulled to AVSS in PD |
| VREF | in | 1.20 V reference, gate input |
| CLK | in | 50 MHz, keeps running in PD |
| PD | in | 1 = power down, asynchronous |
| GAIN[5:0] | in | gain in dB, sampled on CLK; 41 to 63 act as 40 |
| READY | out | 1 = outputs released and gain valid |
| AVDD, AVSS, DVDD, DVSS | supply | 1.71 to 1.89 V |

The gain in dB is 6(c1 + c2 + c3) + f, with each cell at c = 0, 1 or 2 and the fine tap f from 0
to 5. Coarse steps go to cell 3 first. On PD release the sequencer raises EN after two clocks,
shorts the gain cells' bank filters (SETTLE) until 27 clocks after the release, holds CLAMP and
FAST for 30 clocks after EN and then raises READY, 32 clocks after the release. `doc/datasheet.md` has the whole sequence, the gain law and the
curves.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the five analog leaves, drawn by hand; `xschem/calc/` prints the tap string's sizes |
| `layout/` | the script that draws the two gain cells, their floor plans and the picture script |
| `runs/` | the configuration of the recorded runs and the script that writes `doc/runs` |
| `spice/dulcet_echo.spice` | the top level: `dulcet_echo`, its per-leaf-supply form and the analog core |
| `rtl/dulcet_ctrl.sv`, `syn/` | the sequencer and its route to a SPICE netlist of kit cells with estimated wire loads |
| `model/` | the real-number SystemVerilog model of the macro around the sequencer |
| `flow/` | the stock OpenROAD flow's configuration, constraints and the script behind `make flow` |
| `benches/` | signoff's benches; `benches/blocks/` holds the leaves' own benches, `benches/model/` the model bench, `benches/curves/` the datasheet's curves |
| `sim/` | the design runs behind `make sim` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | testbenches, measurement tests, test cases and planted faults |
| `doc/` | the datasheet, design notes, the design review, recorded runs and pictures |
