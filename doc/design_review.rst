Design review
=============

The plan was reviewed twice before and during the first cut. The reviewers worked concrete cases
by hand against the specification and the plan; the cases below held for the plan. Each row names
the fix and the bench or run that covers it. Rows marked *to come* are runs that need the
mismatch work and are listed as open in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ss, -20 C, 1.71 V: a pfet_01v8 M1 driven by the input OTA needs its gate near 0.16 V,
       below the OTA's output range, and carries 13 uA instead of 105 uA.
     - serious
     - The OTA drives NMOS M1 and M2; every PMOS that an amplifier drives or that sits in a signal
       stack is pfet_01v8_lvt.
     - ``headroom`` bench (row ``headroom``): Vds - Vdsat of vga_input and vga_bias at input
       common mode 0.85 and 0.95 V, every corner.
   * - 2
     - ss, -20 C: a triode nfet in R_in turns off as its source sits at 0.9 V, so its share of
       R_in grows from 5 % to 9-13 %.
     - serious
     - A pfet_01v8_lvt at the centre of R_in, its n-well on the centre node, gate at AVSS.
     - ``gain`` bench: code 40 at input common mode 0.85 and 0.95 V (rows ``gain_cm085``,
       ``gain_cm095``) and the triode's share (row ``triode_share``, at most 1 %).
   * - 3
     - Every corner: the NMOS cells sent 105 uA net into each string end while the CMFB's PMOS
       loads could only add current.
     - serious
     - PMOS mirror chain; each NMOS bank sinks (A + 1) x 105 uA and the PMOS loads source the
       last 105 uA.
     - ``dcop`` bench: output common mode against AVDD/2 and the load currents at codes 0 and 40.
   * - 4
     - tt: in common mode R_in carries no current, so the forced-node loop had about 4 degrees of
       margin.
     - serious
     - Common-mode conductance at the forced nodes, coupled through MIM capacitors.
     - ``loop_vi`` prints the lower of the differential and common-mode margins (row
       ``pm_vi_amp``); ``cm_step`` bench, a 10 mV common-mode input step.
   * - 5
     - Code 40, mismatch: a 1 % bank error in cell 1 reaches cell 3's diode as 105 +/- 17 uA.
     - serious
     - Units sized for matching, coarse steps to cell 3 first, CMFB range +/- 50 %.
     - ``dcop`` bench at 12 samples, every diode within 105 uA +/- 25 %.
   * - 6
     - +40 dB, mismatch: the servo could not settle within the clamp and 0.6 V of offset remained
       at READY.
     - serious
     - The servo trims the output loads, corner of at least 4 MHz while FAST, the clamp opens the
       taps and ties only the ports, 30 clocks of clamp.
     - *To come*: ``wake`` at codes 20 and 40 with 12 samples, every corner.
   * - 7
     - Codes 41 to 63 select no tap or 41 dB.
     - serious
     - The sequencer saturates the code at 40 before decoding.
     - Icarus testbench of ``dulcet_ctrl`` over all 64 codes.
   * - 8
     - tt, mismatch, 35 to 36 dB: the upstream offset doubles and the output steps by about
       0.12 V for microseconds.
     - serious
     - FAST for 10 clocks after any change of the coarse bits.
     - ``coarse_step`` bench at nominal (row ``offset_after_step``); *to come*: 12 samples,
       steps 35-36, 17-18 and 5-6.
   * - 9
     - +40 dB, ss, 85 C: nfet_01v8 flicker noise puts the input-referred noise near 35 nV/rtHz.
     - serious
     - Cell units are pfet_01v8_lvt, M1 and M2 long, M5 long, servo off cell 1's input.
     - ``noise`` bench lists each device's flicker and thermal parts at 5 MHz.
   * - 10
     - ss: the triode share, mismatch and the 6.02 dB step summed to 1.15 dB of gain error.
     - serious
     - Triode fix, tap string scaled by one ratio to centre the systematic error.
     - *To come*: ``gain`` bench with 12 samples at every corner (rows ``gain_error``,
       ``flatness``).
   * - 11
     - The tap-to-load pole lies at 73 to 84 MHz, not above 150 MHz.
     - minor
     - Budgeted at its real value.
     - ``flatness`` row; the output stage's block bench prints the pole.
   * - 12
     - The power table left out the bias copies, the CMFB and the cascode biases.
     - minor
     - Table recounted.
     - ``tran`` bench prints each leaf's supply current.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Code 35 with a 2 MHz echo, step to 36: while FAST is high the 4 MHz servo follows the echo
       and leaves up to 0.22 V on its integrator, decaying over microseconds after READY.
     - serious
     - While FAST is high the input stage disconnects VINP and VINN and holds both OTA inputs at
       one level, so the servo sees only offsets.
     - ``coarse_step`` bench with a 2 MHz full-scale echo (rows ``offset_after_wake``,
       ``offset_after_step``); the input stage's block bench prints the rejection in FAST.
   * - 2
     - Code 40, input common mode 0.95 V: a DC common-mode conductance of 0.5 mS at the forced
       nodes takes 25 uA per side and cuts off cell 3's diode.
     - serious
     - The common-mode conductance is coupled through MIM capacitors and carries no DC.
     - ``gain`` bench at input common mode 0.85 and 0.95 V (rows ``gain_cm085``,
       ``gain_cm095``).
   * - 3
     - Cell units sized for a 200 MHz input pole match to about 0.75 %, which moves cell 3's diode
       by 14 % at one sigma and leaves about one sample in five without its output level.
     - serious
     - Each cell returns exactly the DC of its own PMOS outputs: a replica unit feeds an NMOS
       diode whose filtered gate drives four of the five bank units, so an upstream error is not
       multiplied. A trim loop per node was not taken, because at cell 3 it would fight the CMFB
       and at cell 1 it would add noise. The PMOS units stay sized for bandwidth.
     - ``dcop`` bench with 12 samples (row ``diode_current``) and ``gain`` with 12 samples.
   * - 4
     - Gain error and flatness are judged on schematics in the locked configuration, though the
       specification binds them to the extracted core.
     - serious
     - A configuration of kind analog that puts the extracted core back into the whole circuit and
       repeats both rows at the locked limits, corners and samples.
     - *To come* with the drawn core; both rows stay open until it passes.

Review of the first cut
-----------------------

The first cut's netlists, benches and clean-clone CI waveforms were read as a design review, and
the revised plan was read once more by a reviewer who had no part in it. Rows 13 to 20 come from
the first cut, rows 21 to 25 from the revised plan. The fix named is the one built in this
revision; the figures that the tests give are in the README's table and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - tt, code 0, 5 MHz at full scale: the cells' RC-timed bypass opened 30 ns after the input
       was released and held the echo, -223 mV of output DC 100 ns after READY, decaying at
       0.1 V/us.
     - serious
     - The sequencer counts every wake-up phase. Its SETTLE output runs the cells' DC loops fast
       for the first 24 clocks after PD release and for the first 4 clocks of FAST after a coarse
       step, always while the input is blanked. No analog timer is left in the cells.
     - ``wake_dc`` bench: output DC from 55 ns after READY at 2 and 5 MHz, each at 0 and 90
       degrees of echo phase, every corner (row ``offset_after_wake``); the sequencer's Icarus
       testbench checks SETTLE's edges.
   * - 14
     - ff, 85 C, code 0: the next pfet_01v8_lvt diode left 0.43 V for a PMOS unit at 168 uA and
       its cascode; gain 1.5 dB low and HD3 -32 dBc.
     - serious
     - The cells alternate in polarity, vga_gain_cell_p for cells 1 and 3 and vga_gain_cell_n for
       cell 2, with the DC banks beside the next diode and NMOS loads in the output stage.
     - ``headroom`` bench: every device that carries current with 0.1 V or more across it, in
       every leaf, at both peaks of a full-scale echo at codes 0 and 40, input common mode 0.85
       and 0.95 V, every corner (row ``headroom``).
   * - 15
     - tt: the ``tran`` window started 100 ns after READY, inside the capture of row 13.
     - serious
     - HD3 is read in steady state: the run starts from the operating point of the core with
       static control levels, where every slow loop sits at its settled level, and the window
       starts two periods in. Settling stays with ``wake``.
     - ``tran`` bench; it prints its window and the reason.
   * - 16
     - ss, 85 C, +40 dB: 30.9 nV/rtHz, with the input stage alone at 23.6 nV/rtHz at tt.
     - serious
     - Input stage and cell 1 sized to the plan's per-device noise table.
     - ``noise`` bench: each device's share at the pins, and each leaf's, from
       ``benches/noise_shares.py``; ``doc/design_notes.md`` sets them beside the table.
   * - 17
     - tt, code 40: the tap-to-load pole near 45 MHz took 0.44 dB at 15 MHz (0.78 dB at ss with
       mismatch).
     - serious
     - See row 23.
     - ``flatness`` row; the output stage's bench prints the pole at every corner.
   * - 18
     - tt, code 40: a 10 mV common-mode input step moved the output common mode by 575 mV.
     - serious
     - See row 24.
     - ``cm_step`` bench, every corner (row ``cm_step_output``).
   * - 19
     - ``make build`` with FLOW_HOME unset: OpenROAD's script reads ``::env(FLOW_HOME)`` and
       stops.
     - minor
     - The Makefile exports PDK_ROOT and FLOW_HOME.
     - The README's two commands in a shell with both unset.
   * - 20
     - The leaves were label-only sheets written by scripts.
     - minor
     - The leaves are hand-maintained xschem sheets with the signal path wired; ``xschem/gen``
       is gone.
     - Reading the sheets.
   * - 21
     - Code 0: five coherent terms of -55 dBc (V-to-I, three cells, output stage) sum to
       -43 dBc.
     - serious
     - Each of the five blocks is held to -60 dBc on its own block bench at its full-scale
       modulation.
     - Block benches at every corner (rows ``hd3_input``, ``hd3_cell_p``, ``hd3_cell_n``,
       ``hd3_output``).
   * - 22
     - Codes 0 to 29: at A = 1 the bank was empty, so a sink-only trim could not raise a diode
       that sat low.
     - serious
     - Each bank is (A - 1) x 105 uA plus a fixed 10 uA, with a trim that spans the 10 uA both
       ways and is reset in PD; the settle phase runs after every coarse change.
     - ``make coarse-steps``: 12 samples at every corner for steps 35 to 36, 17 to 18 and 5 to 6,
       recorded in ``doc/runs``.
   * - 23
     - Code 40: R_tap/2 of 3.1 kOhm (3.7 kOhm at ss) into 0.5 pF puts the tap pole at 102 MHz
       (86 MHz at ss) even with an ideal switch.
     - serious
     - A MIM capacitor across R_in with R_in C = (R_tap/2) C_L at tap 4, so pole and zero follow
       res_high_po together.
     - ``flatness`` at every corner with 12 samples; ``loop_vi`` with the capacitor in place.
   * - 24
     - The triode device puts about 1.2 pF of gate at the centre of R_in; its charging current
       reaches cell 1 through M2.
     - serious
     - See the input stage's notes in ``doc/design_notes.md``.
     - ``cm_step`` bench, every corner (row ``cm_step_output``).
   * - 25
     - gm of 1 mS per OTA pair device gives 5.1 nV/rtHz per OTA, 7.3 for two, not 5.0.
     - minor
     - Budget line restated at 7.5 nV/rtHz; total 22.2 nV/rtHz.
     - ``noise`` bench shares.

Review of the second landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - Code 35 to 36 with a 2 MHz echo: the cells' DC loops leave the chain in a dead DC state,
       the gain falling 21.7 to 94.2 dB at the three corners.
     - serious
     - Self-referenced banks replace the loops, trims and TRST.
     - Row ``coarse_step_gain``; ``make coarse-steps``.
   * - 37
     - Steps 29 to 30 and 5 to 6 at ss: the gain fell up to 17.5 dB; wake-up took 1300 ns.
     - serious
     - Keep-alive in the PMOS mirrors, stronger input keepers, SETTLE 8 and FAST 10 clocks.
     - ``make coarse-step-gains``; row ``wake``.
   * - 38
     - Power-down at ff with the sequencer's kit cells extracted: 7.79 uA; the free clock
       switched four cells.
     - serious
     - PD holds the clock input high through a kit OR gate.
     - Rows ``pd_current`` and ``ctrl_pd_current``.
   * - 39
     - Input stage loop at ss and ff, -20 C, low passives: 43.4 to 44.3 degrees; only tt, ss and
       ff were run.
     - minor
     - 125 Ohm in series with each differential compensation capacitor.
     - ``make loop-crossings``; row ``pm_vi_cold``.
