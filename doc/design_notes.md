# Design notes

Failures met while designing dulcet-echo, each with its cause and the fix taken. Figures are from
the schematic unless a note says otherwise.

## Sequencer and its netlist

- **Icarus reported unknown outputs that were known.** `$isunknown` on a concatenation of the
  outputs returned 1 in Icarus 13 after reset although every bit was 0 or 1. The testbench now
  tests the reduction XOR of the outputs against `1'bx` with `===`, which is exact in every
  simulator.
- **Yosys stopped on the clock-gate cell.** `read_slang` rejects a module that it cannot see, and
  the clock gate instantiates the kit's `sky130_fd_sc_hd__dlclkp_1`. A blackbox stub
  (`syn/kit_cells.sv`) declares its ports; the Liberty file supplies its function.
- **abc chose low-power cells.** Cells of the `lpflow` family need supplies of their own, which the
  macro does not route, so abc is run with `-dont_use *lpflow*`.
- **The sequencer's state could not be set for small-signal runs.** An operating point leaves the
  flip-flops' latches undecided. Nodesets on the flip-flop outputs did not hold the slave latches
  (the run came up with EN low and cell bits that no code gives), and a nodeset cannot take a
  parameter such as `{vdd}`. AC and noise benches therefore drive the analog core
  (`dulcet_echo_core`) from static control levels equal to the sequencer's decode, and the
  sequencer's netlist acts in every transient.

## Gain

- **Systematic gain error grew with the code.** The first chain at tt read -0.82 dB at code 0 and
  -1.64 dB at code 40 (sweep of all 41 codes at 10 MHz). About 0.13 dB is lost per coarse step in
  the cells' mirrors and a further 0.8 dB is common to every code (input stage, cells at unity,
  string loading). We scaled the tap string by one ratio, +1.30 dB, which leaves -0.48 to +0.45 dB
  at tt. The per-step loss is left for the cells' next revision.
- **Gain collapses under mismatch at code 40.** With 12 fixed-seed mismatch samples at tt, the
  gain at code 40 reads as low as 22.6 dB. A common-mode DC error at a cell's output is multiplied
  by the cells after it, so an inter-cell diode or the output loads leave their range. This is the
  second review's case on PMOS unit matching, and it is open.

## Input stage and bias generator

- **The bias generator failed at ss, -20 C, 1.71 V.** MREF at W/L 10/2 needed a Vsg of 1.14 V,
  so its gate fell to 0.56 V and the OTA's output device entered triode (loop gain 1.6, VX 20 mV
  low). MREF and its copies were widened to W=40 (nf=8), which keeps the gate near 0.8 V and the
  loop gain at 64 dB at ss.
- **The block bench read 54 uA in power-down.** A `{vdd}` expression in an `alter` inside
  `.control` does not evaluate, so EN fell while ENB stayed low, a state that the sequencer never
  drives, and the start-up pull-up fought the gate pull-up. The bench now alters the controls to
  the measured supply level; the two blocks draw 0.19 uA at ff, 85 C.

## Benches

- **Control-language values vanished between analyses.** A vector made by `let` belongs to the
  current plot, so a worst value kept across several `ac` runs was lost. Such values are kept in
  shell variables (`set`), which live across plots.
- **The noise plot is not always `noise1`.** Under signoff's HSPICE-compatible settings the
  spectral plot took another number. The noise benches read the current plot after `noise`, and
  pass a summary count so that each device's parts are stored.
