# Design notes

Failures met while designing dulcet-echo, each with its cause and the fix taken. Every figure is
from the schematic, at tt unless a corner is named, and from the run that its note names: the
leaves' own benches in `benches/blocks/`, signoff's benches through `signoff sim`, or a chain
probe with current meters between the leaves for the gain and HD3 notes.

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
- **Power-down current at ff was 7.79 uA once the kit cells carried their junctions.** The
  sequencer's netlist was the kit's schematic cell netlists, whose transistors have no drain or
  source areas, and its nets had no wire; `pd` read 4.92 uA (clean-clone CI run of c7c61f9). Each
  net now carries the Liberty's wire-load length for its fanout at the platform's signal-layer
  capacitance; these average 7.1 fF against 2.4 fF for the nets of the routed flow's extraction
  (`make flow`, 6_final.spef, on the fix below), so the estimate errs high. With
  every kit cell extracted from the kit's own layout by signoff and a wire load on each net, `pd`
  read 7.79 uA at ff (AVDD 1.85, DVDD 5.95) and the sequencer alone (`ctrl_pd`) 4.69 to 5.93 uA
  (signoff sim at 3adbcb4). With the clock held the sequencer drew 0.014 uA at ff, so the DVDD
  share was the free clock switching the two synchroniser registers, the ENB register and the
  clock gate. Fix: a kit OR gate at the clock input, which PD holds high; its inner node stays
  charged, and release leaves the clock high until CLK falls, so the first edge after release is
  unchanged. `pd` now reads 1.86 uA at ff (DVDD 0.015) and `ctrl_pd` 0.0017 to 0.015 uA (signoff
  sim on the tree of 7b23668, first attempt).
- **With the clock stopped the registers never reset in Icarus.** A register's `posedge PD` saw no
  edge when PD was high from time zero, and no clock edge came to run the reset branch, so every
  output stayed unknown. The registers reset on a copy of PD made by `always_comb`, which runs once
  at time zero after they wait on it.
- **The flow hung in its final images.** `set_max_delay -from PD` timed PD through the clock-stop
  gate into the clock tree, ending at a dummy load of CTS with no output net, and OpenROAD's
  worst-path picture stopped there with GUI-0111. That path needs no time (PD's rise comes while
  every register is in reset, and its release makes no edge), so the constraints leave it untimed.

## Gain

- **Systematic gain error grew with the code.** The first chain at tt read -0.82 dB at code 0 and
  -1.64 dB at code 40 (sweep of all 41 codes at 10 MHz). About 0.13 dB is lost per coarse step in
  the cells' mirrors and a further 0.8 dB is common to every code (input stage, cells at unity,
  string loading). We scaled the tap string by one ratio, +1.30 dB, which leaves -0.48 to +0.45 dB
  at tt. The per-step loss is left for the cells' next revision.
- **Gain collapsed under mismatch at code 40.** With 12 fixed-seed mismatch samples at tt, the
  gain at code 40 read as low as 22.6 dB and the inter-cell diodes were off by up to 52 %. A
  common-mode DC error at a cell's output was multiplied by the cells after it. The suggested fix,
  a slow trim loop at each inter-cell node, would fight the CMFB at cell 3's output and add noise
  at cell 1's input. Instead each cell now returns exactly the DC that its own PMOS outputs
  deliver: a replica unit copies the diode current into an NMOS diode whose filtered gate (a
  res_high_po into a gate capacitor, corner near 30 kHz) drives four of the five bank units. With
  12 samples at tt every diode is within 105 uA -12.7/+12.1 % and the gain error at code 40 is
  0.46 to 0.67 dB (before re-centring). A switch shorts the filter during wake-up so the cells
  settle in turn; it opens near 753 ns at tt and must be checked at ss.
- **Replica drain too low.** It sat near 0.65 V against about 1.05 V at the outputs, so the
  replica ran 1 % high and each diode 10 % off at code 40. A 1 kOhm res_high_po lifts its drain.
- **Filter bypass too weak and too early.** An nfet_01v8 of 0.42/0.15 sat near threshold and
  starved cell 2's diode; it became an nfet_01v8_lvt of W=2. Opening at 577 ns froze cell 3
  before it settled; the delay was lengthened to 753 ns.
- **HD3 at code 0 was -36.8 dBc.** Each unity cell added about -45 dBc at 0.6 modulation. At the
  current peaks the output cascode had only 56 mV of margin, so its Vsg rose and pushed the units
  into triode with unequal Vds; the static transfer had a cubic term of 1.75 % of the linear one.
  Shorter units made it worse. Widening the PMOS cascodes from 24 to 64 um improves the chain
  probe (static controls, 5 MHz, tap 0) to -42 dBc; 96 um gives -43 dBc but costs 0.04 dB of
  flatness. The whole-macro `tran` bench with the sequencer still reads -35.2 dBc at code 0 at
  tt, so a further cause acts there that the probe does not show; it is not found yet. The row is
  missed.

- **Gain falls at ff.** At ff, 1.89 V, 85 C the lvt diodes need only about 0.57 V, so the
  inter-cell nodes sit 1.32 V above AVSS and the PMOS output stack of each cell (unit and
  cascode) runs out of headroom: a unity cell loses 0.7 dB and a cell at 12 dB loses 1.2 dB (tt
  0.1 dB). At ss the same stack has room (0.83 V nodes) and the chain is within 0.22 dB. Open, to
  be taken with the corners.

## Input stage and bias generator

- **The bias generator failed at ss, -20 C, 1.71 V.** MREF at W/L 10/2 needed a Vsg of 1.14 V,
  so its gate fell to 0.56 V and the OTA's output device entered triode (loop gain 1.6, VX 20 mV
  low). MREF and its copies were widened to W=40 (nf=8), which keeps the gate near 0.8 V and the
  loop gain at 64 dB at ss.
- **The block bench read 54 uA in power-down.** A `{vdd}` expression in an `alter` inside
  `.control` does not evaluate, so EN fell while ENB stayed low, a state that the sequencer never
  drives, and the start-up pull-up fought the gate pull-up. The bench now alters the controls to
  the measured supply level; the two blocks draw 0.19 uA at ff, 85 C.

## Output stage

- **Servo mirror starved in FAST.** MM1 and MM2 (W=1, L=4) could not carry the fast tail, so the
  trim pair fell from 5 uA to 0.35 uA and the FAST corner was 0.27 MHz. They are now W=16, L=1.
- **Output stepped at every FAST edge.** The trim pair's reference moved with the servo's tail
  current while the integrator held its charge, and the output stepped by up to 121 mV after
  wake-up. The pair now takes a fixed reference (5 uA into a diode, pulled to AVDD in PD).
- **FAST corner too low.** It was 1.24 MHz after the two fixes above. An 80 uA fast tail drawn
  only while FAST is high and a smaller integrator capacitor (25 x 25 um) give 4.5 MHz at tt and
  3.6 MHz at ss, still short of 4 MHz there.
- **CMFB out of range at ss and ff before the cells returned their own DC.** Cell 3's net sink
  was 243 uA at ss and 2.7 uA at ff against 105 uA, outside the CMFB's 40 to 200 uA.

## Output stage, second revision

The second revision has NMOS cascoded loads, a CMFB on the string centre against a switched VOCM
divider, and an offset servo with a slow and a FAST pair on one integrator. Figures are from its
block bench (`benches/blocks/output_stage.sp` through `signoff sim`, schematic).

- **Loads in triode on the first run.** The cascode gate came out at 0.87 V from a 1/2 bias
  diode, which left the load drains at 0.07 V. The load and cascode widths were doubled and the
  bias diode became 0.5/2, which puts the cascode gate at 1.0 V and the load drains at 0.22 V.
- **Servo offset of 17 mV at the string ends in slow mode.** One OTA ran its mirror at about
  35 nA while its reference copied the FAST current, so the pair and mirror in weak inversion saw
  unequal drain voltages. The servo now has a slow and a FAST pair on one integrator, each at the
  reference's current density; the offset is under 2 mV.
- **FAST corner too low.** It was 2.4 MHz, then 4.06 MHz at ss, and 4.7 mV stayed at ff with a
  20 uA error because a FAST pair of L=0.5 gave an OTA gain of only 17. A 16 uA tail, a 16/1
  pair, 48/1 mirrors and a 2 pF integrator give 4.8 MHz at ss and 0.5 to 2.3 mV left in FAST.
- **HD3 of -39 dBc at ss from the tap switches.** A regular-Vt nfet 2/0.15 with an lvt pfet
  4/0.35 had almost no overdrive at VOCM at -20 C and 1.71 V, so the switch resistance swung with
  the signal into 0.5 pF; the string ends alone read -94 dBc. Low-Vt switches (nfet 6/0.15, pfet
  16/0.35, each PMOS well on its tap) give -70 dBc.
- **Output drifted 50 mV within 500 ns after FAST fell.** The FAST mirror gate and tail decayed
  slowly and the dying pair kept discharging the integrator; pulling them down hard still left
  20 mV of channel charge. A switch now disconnects the FAST pair from the integrator first, which
  leaves 0.2 to 0.4 mV.
- **Static headroom of -9 mV at ss on the trim tail.** The trim node sat at 1.39 V with the
  integrator at 0.64 V. A 16/1 trim pair, a lower-density reference and an 8/1 CMFB pair give
  65 mV at the worst corner.
- **The tap-to-load pole is about half the plan's ideal figure.** At tap 5 it is 49 MHz at tt,
  41 MHz at ss and 58 MHz at ff. Removing items one at a time at ss: the off tap switches on the
  port take about 15 %, cell 3's output stacks at A = 4 about 10 to 17 %, the string's own
  capacitance about 5 % and the servo's sense gates about 4 %. Smaller switches barely move the
  pole and cost 4 to 10 dB of HD3, so the zero across R_in is sized to this pole instead, about
  0.8 pF rather than the plan's 0.4 pF.

## Input stage, second revision

The M2 copies run as a pair with its own tail, M1 and M2 have 1 kOhm of source degeneration,
the common-mode capacitors return to the input pins, and the triode gates are bootstrapped.
Figures are from `benches/blocks/input_stage.sp` through `signoff sim` (schematic).

- **Common-mode step current reached cell 1.** The common-mode capacitors and about 5 uA of
  triode gate charge flowed through M1, and the M2 pair passed whatever charged the capacitance at
  its common source. With the capacitors returned to the input pins and the triode gates
  bootstrapped, the peak for a 10 mV, 1 ns step fell from 1.2 to 1.6 uA to 0.10 to 0.20 uA,
  against 0.25 uA that maps to 50 mV at the output at code 40.
- **The loop-gain probe no longer held.** With the common-mode capacitors on the pins, a drive at
  the pins reaches the forced nodes outside the loop, and the old ratio read 121 degrees for the
  common-mode loop. `loop_vi` now opens the loop at the forced nodes.
- **Headroom at ss and ff.** The OTA tail had 47 mV at ss and M1 43 mV at ff, 1.89 V. A wider
  pair and wider M1 and M2 give 62 mV or more at every corner.
- **HD3 of -52 to -55 dBc against -60.** The loop gain at 15 MHz is only 4 to 5, because poles
  near 100 MHz (the 3.3 pF of M1 and M2 gates, the flatness network, the mirror pole) hold the
  crossover near 65 MHz at 45 degrees. At ss a copy error from M1 to M2 adds about -57 dBc, of
  which 2.5 dB comes from the swing at cell 1's diode. Degeneration, L=8, a wider M1 and a larger
  tail did not gain.
- **The stage's noise is 22.1 nV/rtHz at ss, 85 C, against about 18.** In the kit's models
  nfet_01v8_lvt shows a thermal noise factor of 1.5 to 1.7 and pfet_01v8_lvt 0.8, against the 2/3
  that the plan's table assumes, so the table's conditions cannot give its figures. The
  degeneration took M1 and M2 from 7.8 to 4.9 nV/rtHz each at tt. Degenerating M5, doubling the
  series gates and a larger tail together gave 21.0 at the cost of HD3 and common-mode current and
  were not kept.

## Input stage, third revision

M1 and M2 are at L=2, the OTAs run at twice the current with L=0.35 pairs, a capacitor from each
gate to the M2 pair's tail carries the common-mode charge, and the flatness capacitor is sized
for the output stage's tap-to-load pole. Figures are from `benches/blocks/input_stage.sp` through
`signoff sim` (schematic).

- **The input loop had too little gain at 15 MHz for -60 dBc.** With M1 and M2 at L=4 their
  3.3 pF of gate held the crossover near 60 MHz and the loop gain at 15 MHz near 4.7. The forced
  nodes then carried the gate's third harmonic: VA - VB alone read -53 dBc at ss, the output
  -51.4 dBc. M1 and M2 at L=2, W=36 quarter the gate. With the capacitors below the gain at
  15 MHz is 9.3 at tt and HD3 is -63.1, -60.3 and -60.5 dBc at tt, ss and ff (-56.2 at ss, 85 C).
  Flicker stays at 0.4 % of their noise at 5 MHz. Tried at L=4 without gain: a tail of 5 x IBIAS
  (gain 6.2, margin 42 degrees) and a 0.65 pF gate capacitor (gain 5.9, margin 37 degrees).
- **The faster gates put the common-mode step into cell 1.** A step at the pins moves G1 and
  with it S2, whose capacitance (mostly MT2's drain) charged through M2: 0.35 uA peak at tt for
  10 mV in 1 ns, 0.76 uA once the gate capacitor was cut. A 1.4 pF capacitor from each gate to S2
  supplies that charge from the OTA instead, for 0.18, 0.19 and 0.16 uA at tt, ss and ff. It
  costs a third of the loop gain at 15 MHz. Tried and dropped: the gate capacitors returned to S2
  (common-mode margin -3.5 degrees), the gate-to-tail capacitors behind the 1 kOhm (1.7 uA), 0.4 pF from the pins
  to the forced nodes (0.28 uA, 7 degrees less margin), capacitors from the pins to the OTA tails
  (0.35 uA), MT2 at L=0.5 (0.22 uA, but M2's current fell to 64 uA).
- **The flatness zero was sized for a 102 MHz pole.** The output stage's tap-to-load pole is
  49, 41 and 58 MHz at tt, ss and ff, 0.38, 0.53 and 0.27 dB of droop from 2 to 15 MHz, while
  0.17 pF in series with R_z = R_in gave a rise of 0.23 dB. CF is now 0.35 pF (13 x 13 um): the
  stage rises 0.41, 0.57 and 0.29 dB, so the chain keeps +0.03, +0.04 and +0.02 dB before the
  cells' poles near 200 MHz take about 0.06 dB. The series network lowers the crossover and
  leaves the margin unchanged (49.0, 48.7, 47.0 degrees, 46.7 at worst over six mismatch draws
  at ff).
- **Shorter OTA pairs starved the tail at ss.** M3 and M4 at L=0.35, W=168 (to lighten the
  forced nodes) left the tail 47 mV. At W=240 they keep 60 mV.
- **The input stage drew 187 nA in power-down at ff, 85 C.** The OTA loads (pfet_01v8_lvt,
  W=32) leaked 52 nA each into G1 and its pull-down, and the FAST inverter's pfet_01v8 at L=0.15
  leaked 44 nA. A pfet_01v8 now ties each OTA's diode node to AVDD in PD and MF1 is L=0.5, for
  109 nA at ff, 85 C and 0.9 nA at tt. The rest is the loads' own off current into M8.
- **The input stage's noise at ss, 85 C stays at 21.3 nV/rtHz against 20.** In power at the
  pins R_in takes 87 nV^2, M1 and M2 160, their degeneration 94, M5 57 and the OTAs 45. Each
  degenerated device approaches 4kT/Rs, and Rs is held at 1 kOhm by M1's room between VA's low
  of 0.725 V and S1 at 0.19 V. Attempts: OTAs at twice the current, 22.5 to 21.4 (kept, 0.61 mW
  more at tt); 1.2 kOhm of degeneration, 21.8 with M1 at 56 mV of room at ff; the same with M1
  and M2 at W=72, 22.1; M1 and M2 at W=24, 21.1 with 39 mV at ff; M5 and MB3 at L=6, 21.05 but
  HD3 -58.2 dBc at ss and M5 at 30 mV at ss, 85 C. With 10.5 for cell 1 and 5 for the rest the
  macro would read about 24.3.

- **The loop had 43.4 to 44.3 degrees fast or slow and cold with low passives.** `loop_vi` ran
  only at tt, ss and ff. At ss_lrc (ss, 1.71 V, -20 C, low passives) and ff, -20 C with low
  passives at 1.89 and 1.71 V the differential loop crossed at 120 to 126 MHz with 43.4, 44.3 and
  44.3 degrees (`make loop-crossings` at f19bb09, extracted gain cells). The lag near the crossing
  comes from poles above it, and the zero of RCP with CGP at 114 MHz already gives its lead.
  Attempts: RCP at 10 units, +0.25 degrees but the common-mode loop at 42.1 at ss; CXP and CXN
  at 28 um, the crossing 8 % lower but +0.1 degree, since the zero's share of the gate's load
  fell; CXP and CXN each behind a resistor, which acts on the differential loop alone as S2
  follows G1 in common mode. With 250 Ohm the margin rose 5 degrees but `hd3_input` at ss went
  from -60.08 to -59.99 dBc; with 125 Ohm (one unit) it reads 45.8, 47.0 and 46.9 degrees there,
  45.6 at worst over every crossing (common mode, ss at 1.89 V and -20 C with high passives) and
  49.1 at worst at tt, ss and ff, with `hd3_input` at ss -60.04 dBc (`make loop-crossings` at
  97e7606; `signoff sim input_stage` at tt and ss). At the four crossings `signoff sim
  input_stage` on 7150620 reads the stage's HD3 at -57.8 dBc (fast, hot, 1.71 V) and -58.5 dBc
  (slow, cold, low passives) where `doc/runs/crossings.md` has -57.8 and -58.7; that record was
  not run again. In the clean-clone CI run of 9c96c17 the gain error with 12 mismatch samples
  reads 1.83 to 2.56 dB (ff sample 8) against 1.78 to 2.40 (ff sample 9) in that of 7533a24,
  while without mismatch it moved from 2.206 to 2.208 dB at ff (`signoff sim gain --samples 0`
  on d89de6f and 7150620); flatness reads 1.38 to 1.83 dB against 1.37 to 1.86, noise 28.70 and
  HD3 -39.31 dBc as before.

## PMOS gain cell, first cut

Figures are from `benches/blocks/gain_cell_p.sp` through `signoff sim` (schematic), with a copy
of the next stage's diode and cascode as the load.

- **The PMOS level shifter put a threshold into the cascode bias.** At ss the shift was too large,
  VCGP fell near 0.15 V, its sink entered triode and the output cascode had -44 mV of margin at
  161 uA; at ff the shift was too small. A res_high_po shift of about 29 kOhm at 10 uA (0.28 V)
  follows the bias resistor instead.
- **HD3 at A = 1 is set by the nonlinear gate charge at INP.** The diode current alone read
  -58.8 dBc at ff. Switching the unused units' gates off INP gained about 2 dB and units of
  L=0.45 gained the rest at tt and ss; ff stays 0.3 dB short.
- **The slow loop amplifier had a 4 mV systematic offset.** Its pair and load drains sat at
  unequal Vds at nA currents, which put the next diode 4.3 % high. A cascoded, wide load brings the
  offset under 1.3 mV. Its random offset is large: a 1/4 pair gave one sample at 91.3 uA, and a 4/4
  pair halves that at the cost of 0.3 dB of HD3 at ff.
- **The fast loop has a loop gain of only about 10.** A 60 uA tail lowered it further and left a
  2.7 % error; 30 uA with a trim device of W=12 settles in 53 ns at ss and leaves about 2 % at ss
  and ff.
- **The cascoded diode does not fit inside its own Vsg at ff.** At 168 uA, Vsg less the diode's
  and the cascode's Vdsat is about 20 mV, so the diode and unit 0 run in triode (-208 mV of margin).
  Units of L=1 gave 0.3 V of room but HD3 fell to -50 to -56 dBc.
- **The gain falls with A.** The four cascoded lvt units, about 170 kOhm each, shunt the next
  diode's 1/gm: 0.28 dB low at A = 4 at tt.
- **Cell 1's noise misses its line.** At A = 4, ss, 85 C it is 15.2 nV/rtHz against 10.5: the
  NMOS bank units give 46 % (nfet_01v8 flicker), the diode 32 %.

## NMOS gain cell, first cut

Figures are from `benches/blocks/gain_cell_n.sp` through `signoff sim` (schematic), with a
stand-in of cell 1's output stack in front and a PMOS cell as the load.

- **The bank copied the replica at the wrong Vsd.** At A = 4 the bank ran at 113 uA with the trim
  fully off, because its units sat at 0.39 V and the replica at 0.32 V with the poor output
  resistance of L=0.45. The bank is now biased by its own cascoded third-size copy at 35 uA.
- **The trim was held off at ff, 85 C.** The slow amplifier's tail of a few nA lost to leakage
  through the lvt FAST switch, and the next diode carried 115.6 uA. A tail of about 100 nA and a
  FAST switch PMOS of L=1 cut the loop offset there from -4.2 to -1.6 mV. A 500 nA tail starved
  the pair at ss, where the cascoded load stacks two Vsg.
- **The bank beside the next diode cost 0.25 to 0.55 dB at A = 4.** The bank stack has at most
  0.52 V there, its lvt units sat in triode, and the next diode's gm is only 0.46 mS at its low
  peak. pfet_01v8 cascodes of 90/1 on a tracking bias and 180/1 units bring each stack to about
  0.5 uS; the gain error is 0.08 to 0.11 dB.
- **The level-shift resistor made a pole near 19 MHz with the cascode gates.** A 0.8 pF MIM across
  each shift removes it, at the cost of the input pole at A = 4, now 163 to 183 MHz.
- **HD3 is set by the capacitance on OUTP.** 100 fF more moved HD3 at A = 1 by 2 dB, and with OUTP
  held ideal the cell reads -66 dBc. A smaller fast-loop pair gained about 1 dB; the cell reads
  -57.3 to -59.0 dBc at its worst setting.
- **Diode headroom at ff is 25 mV at 168 uA.** The low-resistance corner shrinks the 0.28 V shift;
  a longer shift resistor starved the output cascodes at ss.

## Gain cells, second round, not taken

Both cells had a second round on their own branches. Neither is in the macro: with both in the
whole circuit (extracted cells, tt, no mismatch) the gain at code 20 read 13.98 dB and at code 40
33.05 dB, so a cell at A = 4 lost about 6 dB, and there was no time left to find which. The
macro keeps the first cuts, with which the whole circuit was run in CI. The attempts stand as
recorded attempts for the pending rows.

- **PMOS cell, headroom.** An uncascoded diode with the cascode gates one Vsg below INP left
  -116 mV at tt, because the units then sit at the diode's Vsg (0.86 V at the peak) and N1 leaves
  only about 0.92 V below AVDD. Cascodes of W=60 and W=180 took ff from -208 to -60 and -38 mV but
  HD3 at A = 1 fell to -56.9 and -53.0 dBc. Units of L=0.6 and L=0.8 gave -19 and -3 mV at ff with
  HD3 at -56.5 and -55.8 dBc. Closing the last 50 mV needs units near L=1, which cost HD3, or a
  level shift that follows the signal current.
- **PMOS cell, gain error.** Three tries left 0.29 to 0.30 dB. About 0.15 dB is there at DC and
  grows with A (output resistance against the next diode's 1/gm); about 0.1 dB arrives between 1
  and 10 MHz from the cascode gates, 28 kOhm into five gates (a pole near 6 MHz on the schematic).
- **PMOS cell, noise.** Bank units of L=2 took cell 1 from 15.1 to 13.2 nV/rtHz at ff; the longer
  units gave some back, 15.2 at ss, 85 C against 11. At 105 uA per device the noise wants a low
  gm and the headroom a high one.
- **NMOS cell, trim range.** A trim of 24/2 spanning 20 uA both ways holds the next diode against
  14 uA of error at A = 4 at every corner, but twice the drain capacitance on OUTP took HD3 at
  A = 1 from -59.0 to -58.3 dBc at tt and the error after SETTLE falls from 1.5 to 2.2 %. A trim
  of 12/1 lost more (-57.7 dBc, 3.1 %).
- **NMOS cell, wake-up at A = 4.** From PD at A = 4 the next diode starts at 115 to 190 uA, falls
  to about -4 uA while the integrator climbs to AVDD, and recovers only after SETTLE falls: a low
  OUTP reads as a diode carrying too much current, so the loop drives the wrong way. A smaller
  fast amplifier tail changed nothing. It needs a clamp on the sense input or a trim held at its
  centre until the bank is up.

## Drawn cells

- **One long Magic run drew a broken device.** With some thirty generator calls in one run, a
  two-finger pfet_01v8_lvt came out with poly notches inside its diffusion, which both DRC decks
  refused; the same call alone was clean. Each device is now generated in its own Magic run.
- **Devices were matched to the wrong generated cell.** The script read each device's key back
  from its position, 40 um apart, and a 41 um device landed on the next slot. Each device now has
  its own file.
- **The extracted cells lose gain at A = 4.** The wiring adds about 165 to 190 fF to INP, OUTP
  and the cascode gate node of each PMOS cell. With the diode in triode at the peak the cells
  depend on the cascode gates following INP, and the level shift's 28 kOhm no longer drives them
  at 15 MHz: between 2 and 15 MHz cell 3 loses 1.1 dB and cell 1 0.65 dB at code 40 (probe of the
  extracted chain at tt). A 0.8 pF MIM across the shift took the chain's flatness only from 1.83
  to 1.49 dB, because the gate load forms a divider with it.

- **The droop is the wiring's capacitance on the tracking nodes, not the level shift.** Third
  attempt on the extracted chain, tt, code 40, current meters in front of each cell (a probe deck
  outside the project, built on the cells that `signoff sim ... gain` extracts). Between 2 and
  15 MHz the extracted cells droop 0.53 (cell 1), 0.55 (cell 2) and 0.83 dB (cell 3), the
  schematic 0.06, 0.13 and 0.12 dB; the whole chain 1.80 dB against 0.21. The PMOS cells' shift at
  7 kOhm and 40 uA instead of 28 kOhm and 10 uA changed the droop by less than 0.01 dB, so the
  shift's RC is not the cause and the change was not kept. Removing the extracted capacitors net
  by net gives back 0.81 dB for the switched cascode gates, 0.52 for OUTP/OUTN, 0.39 for the
  shifted gates VCGP/VCGN, 0.27 for the switched unit gates and 0.15 for INP/INN (they overlap).
  Removing only the capacitors of the fourteen nets INP, OUTP, VCGP, the two switched cascode
  gates and the two switched unit gates of each side leaves 0.15 dB, the schematic's figure;
  removing those between two of these nets leaves 0.56 dB, and the largest are between the
  sides (VCGP to VCGN 49 fF, INP to INN 46 fF, unit gates 26 fF, cascode gates 22 fF), on
  neighbouring met2 tracks. Driving VCGP from an ideal source at its DC shift leaves 1.58 dB, and
  with the switched gates tied ideally to VCGP and INP as well 1.10 dB.
  Moving every coupling capacitor to ground (a perfect shield between tracks) leaves 1.40 dB;
  half the wiring capacitance leaves 0.94 dB and a quarter 0.54 dB. Holding the cascode gates at
  AC ground instead of letting them follow INP costs 2.2 dB of gain in each PMOS cell. So a
  tighter layout alone does not reach the specification's 0.5 dB: these cells need every
  cascode gate and unit gate to follow INP through a low impedance (or a topology that does
  not need them to follow), and that is the next revision's work. The rows that depend on it
  (gain error, flatness, function, the input common-mode rows, both cells' gain error) stay in
  `signoff/pending` with this as their third recorded attempt on the extracted cells; the first
  two are the MIM across the shift and the second round of both cells, above.

- **Neighbouring tracks of opposite sides.** The channels and the spine sorted nets by name, so
  INP ran beside INN and VCGP beside VCGN over the whole cell. Each side's tracks and trunks now
  stay together with the shared nets between them, and the met2 tracks are 0.9 um apart instead
  of 0.6: the chain at tt, code 40, extracted, went from 1.83 to 1.62 dB of flatness with the
  ordering and to 1.47 dB with the wider pitch (gain error 2.39 to 1.96 dB); 1.4 um gave
  1.48 dB and interleaving a shared net between every two signal tracks 1.77 dB, so neither was
  kept (`signoff sim signoff/dulcet_echo.toml gain --corner tt --samples 0`).
  In the clean-clone CI run of 97e91b1 that followed, flatness with mismatch read 1.05 to
  1.83 dB (before: 1.82 to 4.41), every inter-cell diode stayed within 23.8 % of 105 uA (before:
  34.9 %, so that row is now met) and the gain error at ss grew to 12.98 dB in one sample.

## Whole macro after wake-up

- **The settle phase leaves the trims far from their operating point.** The `func` bench at ss
  (code 20, extracted cells, probe of the same deck with inner nodes saved) reads 6.3 dB of gain.
  At the end of the run cell 1's trim gate sits at 0.16 V against 0.72 V in the static operating
  point at the same code and corner, cell 2's at 1.52 V against 0.91 V, and the output stage's
  inputs at 1.37 to 1.41 V against 0.87 V. Cell 1's trim gate rises from 0 V only to 0.17 V while
  SETTLE is high (about 300 to 600 ns) and the slow loops barely move it in the next 700 ns. At tt
  the same kind of drift shows in `wake`: after READY the gain at code 40 reads about 35.9 dB and
  falls to 34.8 dB by 1.5 us against 38.0 dB in the AC bench, so `wake` reads 1300 ns.
- **Cause: the trims started from a trim that is fully off.** In PD each cell's trim gate is
  reset to its centre reference, but that reference is pulled to 0 V in PD to keep the bias
  paths open, and the cells released the reset with EN, about 200 ns before the bias had brought
  the reference up. The trim gates therefore started at 0 V, where the trim device is off and the
  fast loop's gain is near zero, and while the upstream chain was still starting the fast loops
  drove them further down. A probe at ss with the gates held at their centre until 380 ns after
  PD release (ideal sources on the cells' TRST pins, 19 clocks) and SETTLE to 27 clocks gave
  18.9 dB of gain at code 20 from READY on, with the trims at 0.73 V and the chain's nodes within
  3 mV of their replicas.
- **Fix: a counted trim-hold phase.** The sequencer has a new output TRST, high in PD and for 19
  clocks after PD release, which drives the TRST pins of cells 1 and 2 (cell 3's stays tied to
  its supply). SETTLE now falls 27 clocks after release instead of 24, inside the clamp. With the
  extracted cells, `func` at ss reads 18.87 dB (1.13 dB of error, against 13.7 dB before) and
  `wake` at tt 820 ns with a final gain of 38.69 dB (against 1300 ns)
  (`signoff sim signoff/dulcet_echo.toml func --corner ss` and `wake --corner tt`). The 1.13 dB
  that is left is the PMOS cells' loss at A = 4 under `gain_error`. At the other corners the
  same revision gives `func` 1.51 dB at tt and 2.09 dB at ff, and `wake` 820 ns at ss and
  1280 ns at ff (single runs without mismatch, extracted cells).
- **The wake row hid wrong gains.** `wake` times the gain against its own final value at the end
  of the run, not against the code. The clean-clone CI run of c449d42 read 820 ns at ss and ff
  with final gains of 13.8 and 25.5 dB at code 40 (33.3 dB at tt). With the trim hold the final
  gain at code 40 is 38.69 dB at tt but 18.5 dB at ss and 31.9 dB at ff, while `func` at code 20
  is within 1.1 to 2.1 dB at every corner. The wake bench now also prints the final gain's error
  against the code, held to 1.0 dB by the project row `wake_gain`. At ff the probe shows cell 2's
  output node at 1.73 V against its replica's 1.17 V while its fast loop runs, with its trim at
  the rail, and the node comes back only after SETTLE falls. At ss, code 40, the probe of the same
  `wake` run shows a second DC state that the AC benches' operating point never finds: from 550 ns
  on, cell 2's output node sits 170 to 190 mV above its replica with its trim at the rail, cell 3
  then carries too little, and the output stage's inputs sit at 20 to 50 mV instead of about
  0.87 V, where cell 3's outputs no longer act, so the gain is 18.5 dB. No loop of the design sees
  the output stage's input level, so nothing pulls the chain out of that state. Not mended: a
  next revision needs either a loop on that level or a start-up order in which cell 3 and the
  output stage are settled before cell 2's fast loop runs.
- **Tried and dropped: other lengths of the fast phase.** With the trims held to 19 clocks and
  SETTLE back at 24 clocks, `func` read 4.94 dB at ss and 1.16 dB at ff, and `wake` at tt settled
  on 12.5 dB at code 40. With no fast phase at all after wake-up (the trims held to 27 clocks and
  released to the slow loops), `func` read 1.50 dB at ss and 4.57 dB at ff, and `wake` at ss
  settled on 18.9 dB. The revision above (hold to 19, SETTLE to 27) is the best of the three at
  every corner, and was kept until the loops, their trims and TRST were removed (below).

## Gain cells, self-referenced banks

- **An upward coarse step left the chain dead.** In the whole macro with its sequencer (`coarse_step`,
  code 35 to 36, cell 1 from A = 2 to 4, 2 MHz echo) the gain changed by -64.4, -94.2 and
  -21.7 dB across the step at tt, ss and ff on the extracted cells, and by -15.2 dB at tt on the
  schematic, while the output DC that `offset_after_step` reads stayed under 7 mV because the
  output carried almost nothing. A probe of the schematic run at tt with the trims and the
  inter-cell nodes saved shows the mechanism. Before the step cell 2's trim gate already sat at
  1.675 V, near the end of its range. During the 80 ns of SETTLE after the step the chain was
  still in its switching transient (cell 2's input node at 1.05 V, cell 3's at 0.19 V and then
  1.49 V), and cell 1's fast loop froze its trim there, at 0.80 V against 0.71 V before the step.
  Cell 2's diode was then held about 20 mV low at its gate (0.783 against 0.803 V), cell 2's
  units sank too little against its fixed bank, cell 2's trim ran to the rail (1.76 to 1.79 V)
  without making up the difference, cell 3's diode starved (its gate at 1.10 to 1.23 V) and cell
  3's fixed bank outweighed its units, so the string ends fell to 40 to 100 mV. No loop sees the
  string ends' level, and the slow loops do not move the trims back within 1 us. This is the
  second DC state that the wake-up showed at ss, reached from a step at every corner.
- **Fix: each cell returns its own input's DC.** The fixed banks, the trims, both loop
  amplifiers of every cell and the sequencer's TRST are gone. Replicas of the switched units
  (a quarter of a unit in the PMOS cell, half a unit in the NMOS cell) conduct with their units
  and feed a cascoded mirror of the other polarity, whose copy into the bank is (A - 1) times
  the diode current at every setting. A res_high_po and MIM filter after that mirror (77 kHz in
  the PMOS cell, about 90 kHz in the NMOS cell, at tt) keeps the echo out of the bank, and a
  switch driven by SETTLE shorts its resistor while the input is blanked. A cell's output DC is
  then its diode's current, so the chain's DC is feed-forward with one solution. On the cells'
  block benches (schematic) the output DC is within 2.2 % of the input DC at A = 1, 2 and 4 at
  every corner.
- **The first filter of the PMOS cell drifted once drawn.** It had 34 resistor segments
  (1.55 MOhm) and 1 pF. On the schematic the bank was within 0.5 % of its final current 1 us
  after SETTLE fell, but on the extracted cell it was 14 % off after a change from A = 1 to 2
  and 1.4 % after 2 to 4 at tt (22 and 1.8 % at ss), and in the whole macro the gain dipped by
  up to 8 dB after READY, the step from 35 to 36 read -0.17, -8.9 and +0.05 dB at tt, ss and ff,
  and the output DC after wake-up read 84 mV at ss (`signoff run`, extracted cells). The 33 inner
  nodes of the resistor chain each carry a met2 track, about 0.3 pF in all, which SETTLE's short
  does not reach: they keep their old level through SETTLE and then pull the bank gate towards
  it over microseconds. Moving those tracks among the quiet shared nets changed nothing (16.9 %
  at tt). The filter now has 15 segments (0.68 MOhm) and two MIM capacitors of 26 by 26 um
  (2.4 pF): at tt the bank is then within 0.04 % after 2 to 4 and 1.3 % after 1 to 2 (extracted,
  `signoff sim signoff/dulcet_echo.toml gain_cell_p`). In the whole macro with both cells extracted the
  step from 35 to 36 then reads +0.85, -0.03 and +0.76 dB at tt, ss and ff, and the output DC
  after wake-up 14.8 mV at tt and 24.7 mV at ss (`signoff sim signoff/dulcet_echo.toml coarse_step
  wake_dc`, on the tree before its commit). The step at ss is the SETTLE time below.
- **The wake-up bench gave no value at ss.** In the clean-clone CI run of d1bdb41 the gain at
  code 40 at ss dipped after READY (30.3 dB at 0.8 us) and was still rising at the end of the
  1.6 us record, so its settle measurement refused to judge it. With the record at 2.4 us a
  single run read 1300 ns. A probe of the run with the inter-cell nodes saved showed the input
  stage as the trigger: from 220 ns after PD release the pair's tail lifted the blanked input
  gates from 0.90 to 1.45 V, which keepers of W = 0.42 and L = 2 could not hold, so the input
  stage's output current was still moving (101.1 to 98.7 uA) when SETTLE fell and when READY
  unblanked the input. Every held bank passes such a change on at A times its size, and cell 3's
  output fell to 27 to 35 uA, below what the output stage's common-mode loop can take; cell 2's
  filter (1.3 us) then set the recovery. The keepers are now W = 1 and L = 0.15: at ss the
  wake-up reads 820 ns and the output DC after wake-up 9.7 mV (`signoff sim
  signoff/dulcet_echo.toml wake wake_dc --corner ss`, with the first cut of the keep-alive
  below, before commit 3c2b859).
- **A change from A = 1 to 2 started from an idle mirror.** At A = 1 the PMOS cell's replicas
  are off, so its mirror and bank gates sat at 0 V, and SETTLE only slewed the 2.4 pF filter part
  of the way: in the whole macro the step from 29 to 30 read -2.96, -17.46 and -6.94 dB at tt, ss
  and ff, and 5 to 6 read -3.68 dB at ss (`make coarse-step-gains`, commit f9c86ac). Each PMOS
  cell's mirror now carries 5 uA from one VPB unit at every setting, as the NMOS cell's mirror
  carries its own keep-alive. On the extracted cell at ss the bank is then 0.17 % off when SETTLE
  falls after A = 1 to 2, against 11 % (`signoff sim signoff/dulcet_echo.toml gain_cell_p
  --corner ss`). The first cut returned the bank's extra 20 uA at OUTP through four VPB units.
  That cost the extracted cell 0.6 dB of HD3 at A = 1 at tt (-54.6 against -55.2 dBc) and the
  model bench's cell 3 0.1 dB at A = 4, from the added devices and their wiring on the output
  node. The four units now feed the bank's own drains below its cascodes (YBP, YBN), so the
  output node is as before: -55.2 dBc and 11.674 dB at A = 4 against 11.679 dB without the
  keep-alive, at tt (`signoff sim signoff/dulcet_echo.toml gain_cell_p --corner tt`, extracted,
  on the circuit of commit 3c2b859). The keep-alive's bank and return still add
  noise at A = 1 (13.3 against 11.4 nV/rtHz at the cell's input at ss); the whole macro's noise
  at +40 dB, ss and 85 C reads 28.70 nV/rtHz in the clean-clone CI run of c7c61f9 against 28.6
  in that of d1bdb41.
- **120 ns of SETTLE was too short at ss.** With the first cut of the keep-alive the step from 29
  to 30 still read -6.46 dB at ss (+1.07 and +0.94 dB at tt and ff). After a coarse step each
  cell's output DC swings while its bank follows, so the banks downstream must settle in turn,
  and at ss cell 3's mirror reached its level about 160 ns after the step, 40 ns after SETTLE
  had ended. Its bank then stayed 22 mV low and compressed cell 3 against the output stage,
  which cancelled the step from 35 to 36 there. SETTLE now lasts 8 clocks after a coarse change and FAST 10 (160 and
  200 ns): at ss the step from 35 to 36 read +0.87 dB and 29 to 30 +1.28 dB with the first cut
  of the keep-alive. SETTLE 10 and FAST 12 read +0.88 and +1.34 dB and were not taken, because
  they blank the input longer.
- **The SETTLE switch was too weak at ss.** A plain nfet_01v8 of W = 0.5 left the PMOS cell's bank
  40 % off at ss when SETTLE fell, and lvt NMOS switches of W = 1 and 2 left 1.2 % or had only
  67 mV of overdrive at the node's 0.84 V. In the NMOS cell, whose node sits a Vsg below AVDD, a
  regular-threshold PMOS switch barely turned on at ss (18.5 % error). Both cells use a
  transmission gate or an lvt PMOS with a local inverter for SETTLE's complement, and the NMOS
  cell a half-size dummy that takes back the switch's charge.
- **Quarter-size NMOS replicas copied 5 to 11 % low.** A 3.5 um finger against the unit's 7 um
  one read low over corners and temperature, which put the NMOS cell's output DC 19 % high at
  A = 4. Its replicas are one unit finger each (half a unit), with a mirror of two bank units.
  The PMOS cell's quarter replicas (one 2.7 um finger) read right. A scratch deck run without
  signoff's `.spiceinit` had shown them 1 to 2 % low, and widening them to 2.75 um put the DC
  5.1 % off under signoff, so the exact quarter was kept.
- **An idle NMOS bank cost HD3 at A = 1.** With no current the bank's cascodes float on OUTP;
  HD3 at A = 1 read -54.8 dBc at tt, and a keep-alive of 5 or 10 uA still left -40 and -54 dBc at
  ff. The NMOS cell's mirror now carries a keep-alive of 20 uA from IBIAS units (40 uA in the
  bank), which matched IBIAS sinks return at OUTP. Its cascode bias VBP runs at 40 uA through a
  short resistor, because at 10 uA a coarse step kicked VBP by 0.1 V for about 500 ns.
- **What the replicas cost.** They add gate load on INP and on the switched unit gates: the input
  pole at A = 4 fell 12 to 15 % in the PMOS cell and 13 to 26 % in the NMOS cell (77 to 57 MHz at
  ss), and the NMOS cell's gain error at 10 MHz grew from about 0.12 to 0.21 dB. A replica's
  Vdsat is higher than a unit's, so it is now the PMOS cell's weakest device at A = 2 and 4 (the
  cell's least margin is still the diode at A = 1, unchanged); the NMOS cell's mirror and bank
  reach triode at the A = 4 signal extreme (its least margin -166 mV at ff against -142 before).
  HD3 at A = 1 went from -61.1 to -61.6 dBc in the PMOS cell at tt, and from -58.2 to
  -56.2 dBc in the NMOS cell at ff. The drawn cells grew to 250 by 473 um and 213 by 374 um.

## Benches

- **Device probes stopped working on the drawn cells.** An extracted cell's devices are
  renumbered, so `@m.xdut.xg1.xmcip...` in `dcop` and the named headroom probes in the NMOS cell's
  block bench voided every run. `dcop` now joins the leaves itself with a current meter in front
  of each cell's diode, and the NMOS cell's bench prints `show` tables for `benches/headroom.py`,
  as the PMOS cell's bench does; on the extracted cell at tt it then reads HD3 of -51.9 dBc at
  A = 1 (`signoff sim signoff/dulcet_echo.toml gain_cell_n --corner tt`).

- **signoff refused the coarse-step bench's sweep.** `make coarse-steps` stopped at once: the
  deck used `step` only inside expressions, and signoff's `--at step=...` needs the deck to read
  `{step}`. The deck now sets `.param stepno={step}` and derives the codes from it.
- **A true microvolt reading was taken for a missing prefix.** At tt the output DC after the
  coarse step read 0.018 mV, and signoff would not judge `offset_after_step` on a figure that
  small. Both coarse-step benches (CI and recorded) list their DC figures in `as_printed`.
- **A coarser transient step broke the sequencer.** To shorten CI the wake bench was run with a
  0.5 ns step instead of 0.2 ns: READY moved from 624 to 1104 ns after PD release and the gain
  figures changed, so the kit cells' netlist needs the fine step. Not kept; CI stays near an hour.

- **Control-language values vanished between analyses.** A vector made by `let` belongs to the
  current plot, so a worst value kept across several `ac` runs was lost. Such values are kept in
  shell variables (`set`), which live across plots.
- **The noise plot is not always `noise1`.** Under signoff's HSPICE-compatible settings the
  spectral plot took another number. The noise benches read the current plot after `noise`, and
  pass a summary count so that each device's parts are stored.
- **The design run of `make sim` passed the core one port too few.** `sim/small_signal.sp` had
  not been given SETTLE when the core gained it, so its instance was short by one port. It was
  found when the core gained TRST, and the deck now passes both.
- **The datasheet's wake curve reader broke on a new argument.** The settle measurement gained
  its code argument for row `wake_gain`, and `doc/make_plots.py` built its own argument set
  without it, so one own test failed in the clean-clone CI run of d6289a6. The reader now passes
  the argument, and CI was run again on a7773b4.

## Model, logic and flow

- **Cell 3 into a held node read the wrong gain.** The model bench first loaded cell 3 with an
  ideal held node, where it reads 3.89 at A = 4. Into the real output stage it reads 3.49, which
  is what the whole macro shows, so the bench now loads cell 3 with `vga_output`.
- **Ideal bias currents moved the model off the transistors at ff.** With an ideal 50 uA and a
  fixed 105 uA upstream, `model.gain_diff_db` read 0.23 dB at ff, because the chain runs at 117
  to 119 uA there (the bias follows VREF over a res_high_po resistor). The bench now takes its
  currents from the real `vga_bias`, and the figure is 0.12 dB.
- **Icarus 13 traps in the model.** `$isunknown` on a concatenation of the cell bits returned
  true for known bits, so the model tests unknowns with a reduction XOR against X. A string array
  as a localparam is refused, so the parameter names are a module array.
- **The flow's DRC report is empty when routing is clean.** `5_route_drc.rpt` is left at 0 bytes,
  so the flow script counts its entries and requires the count to match the router's last
  violation count in its log; a disagreement fails. The stock flow also skips steps whose outputs
  look current after `config.mk` changes, so the script clears its own result folders first.

