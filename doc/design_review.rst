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
     - FAST for 8 clocks after any change of the coarse bits.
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
