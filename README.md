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
gain rests on device ratios and is not trimmed. A synthesised sequencer decodes the gain code and
runs the wake-up.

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

The table is signoff's `spec/table.md` from `.ci/run` (`signoff run signoff/dulcet_echo.toml`)
on clean clones of commits ed2f3d4 and 111bea8, which gave the same table. Every figure comes from the schematic (the xschem leaves with
estimated wire loads and the sequencer as kit cells); nothing is extracted yet. Rows that are
missed or not measured are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Absolute gain error at 10 MHz, codes 0, 10, 20, 30, 40 dB, with mismatch | at most 1 | 3.1345 | dB | ff sample 6 | 0.20262 | 3.1345 | missed on the schematic |
| Absolute gain error at 10 MHz, stretch | at most 0.5 | 3.1345 | dB | ff sample 6 | 0.20262 | 3.1345 | missed on the schematic (stretch) |
| Gain flatness from 2 to 15 MHz at +40 dB, with mismatch | at most 0.5 | 0.78162 | dB | ss sample 8 | 0.36035 | 0.78162 | missed on the schematic |
| HD3 at 0.5 Vpp differential output and 5 MHz, codes 0 and 40 dB | at most -45 | -28.835 | dBc | ss | -35.197 | -28.835 | missed on the schematic |
| HD3 at 0.5 Vpp differential output and 5 MHz, stretch | at most -55 | -28.835 | dBc | ss | -35.197 | -28.835 | missed on the schematic (stretch) |
| Input-referred noise at +40 dB and 5 MHz (.noise) | at most 25 | 30.87 | nV/rtHz | ss temp=85 | 30.87 | 30.87 | missed on the schematic |
| Supply power at +40 dB | at most 12 | 8.8989 | mW | tt | 8.8989 | 8.8989 | met on the schematic |
| Power-down supply current, clock running | at most 5 | 4.5066 | uA | ff | 4.5066 | 4.5066 | met on the schematic |
| PD release to gain within 0.5 dB of final, with the sequencer | at most 1000 | 920 | ns | ss | 800 | 920 | met on the schematic |
| Whole macro with its sequencer: gain error at code 20 and 5 MHz after wake-up, typical corner | at most 1 | 0.039028 | dB | tt | 0.039028 | 0.039028 | met on the schematic |
| Whole macro with its sequencer: gain error at code 20 and 5 MHz after wake-up | at most 1 | 1.4781 | dB | ff | 0.039028 | 1.4781 | missed on the schematic |
| Phase margin of the input stage feedback amplifier loop | at least 45 | 49.322 | deg | ss | 49.322 | 55.368 | met on the schematic |
| Phase margin of the output common-mode feedback loop | at least 45 | 50.393 | deg | ff | 50.393 | 55.656 | met on the schematic |
| Phase margin of the bias generator feedback loop | at least 45 | 73.378 | deg | ss | 73.378 | 77.119 | met on the schematic |
| Bias generator start-up from all nodes at 0 V: PD release to 50 uA output within 5 percent | at most 400 | 84.247 | ns | ss | 51.542 | 84.247 | met on the schematic |
| Real-number model against transistors: gain at 10 MHz, every tested code | at most 0.3 |  | dB |  |  |  | not measured |
| Self-checking sequencer bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow on sky130hd: routing violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack, fast corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, fast corner, 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| Icarus testbench of the sequencer over all 64 codes: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output common mode against AVDD/2 at codes 0 and 40 | at most 50 | 25.63 | mV | ss | 8.1329 | 25.63 | met on the schematic |
| Every inter-cell diode current against 105 uA at codes 0 and 40, with mismatch | at most 25 | 15.844 | % | tt sample 6 | 4.3596 | 15.844 | met on the schematic |
| Gain error at code 40 and 10 MHz, input common mode 0.85 V | at most 1 | 2.879 | dB | ff | 0.25624 | 2.879 | missed on the schematic |
| Gain error at code 40 and 10 MHz, input common mode 0.95 V | at most 1 | 2.8922 | dB | ff | 0.26471 | 2.8922 | missed on the schematic |
| Share of R_in taken by its triode device, input common mode 0.85 to 0.95 V | at most 1 | 0.67599 | % | ss | 0.54702 | 0.67599 | met on the schematic |
| Output DC within one period of a 2 MHz full-scale echo, from 55 ns after READY | at most 50 | 228.08 | mV | ss | 15.847 | 228.08 | missed on the schematic |
| Output DC with a 2 MHz full-scale echo after a coarse step from code 35 to 36 | at most 50 | 2.7537 | mV | ff | 0.70376 | 2.7537 | met on the schematic |
| Least Vds - Vdsat of the saturated devices of vga_input and vga_bias, input common mode 0.85 and 0.95 V | at least 50 | 75.366 | mV | ss | 75.366 | 100.3 | met on the schematic |
| Forced-node common mode after a 10 mV common-mode input step: settling to 1 percent | at most 100 | 25.488 | ns | tt | 24.659 | 25.488 | met on the schematic |
| Output common-mode disturbance from a 10 mV common-mode input step, code 40 | at most 50 | 574.94 | mV | tt | 470.66 | 574.94 | missed on the schematic |

## Running it

```
make sim CORNER=tt GAIN=40   # AC, noise and a 5 MHz transient of the whole macro at one code
make test                    # CI: installs what is missing, then make check
make layout extract pex-sim  # draws the two gain cells, checks and extracts them, runs gain and func on them
make wake-mismatch           # recorded runs, too long for CI, written to doc/runs
make coarse-steps
make crossings
```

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
| Icarus Verilog | the sequencer's testbench |
| Python 3 with NumPy | spectrum measurement and its tests |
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
holds CLAMP and FAST for 30 clocks and then raises READY, 32 clocks after the release.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the five analog leaves, drawn by hand; `xschem/calc/` prints the tap string's sizes |
| `layout/` | the script that draws the two gain cells, their floor plans and the picture script |
| `runs/` | the configuration of the recorded runs and the script that writes `doc/runs` |
| `spice/dulcet_echo.spice` | the top level: `dulcet_echo`, its per-leaf-supply form and the analog core |
| `rtl/dulcet_ctrl.sv`, `syn/` | the sequencer and its route to a SPICE netlist of kit cells |
| `benches/` | signoff's benches; `benches/blocks/` holds the leaves' own benches |
| `sim/` | the design runs behind `make sim` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | testbenches, measurement tests, test cases and planted faults |
| `doc/` | design notes, the design review and pictures of the drawn cells |
