Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it by hand. Each fault they could show is kept below with its failing
case, the fix or the reason for none, and the test or run that covers it. A second reading of the
plan added two cases (C1, C2). R36 to R42 come from a reading of the drawn core and its sweeps.
Results of the runs are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise budget left out M4, M2 and the tail. With M4 carrying all of I3 at a small
       overdrive, F - 1 reached 1.8 to 2.9 at typical and NF passed 5.5 dB at the worst corner.
     - Blocks the noise-figure row
     - Every contributor carries its own line in the budget. M3 runs near weak inversion, a
       resistor from vdd carries most of I3 so M4 is small, M2 is degenerated.
     - ``rf.nf_db`` at every corner, and the per-device table from ``.noise`` written by the rf
       bench (``noise_table.txt``, read with ``scripts/noise_table.tcl``)
   * - R2
     - At slow and cold the systematic terms (M2's VSD, DIBL of M3, the PTAT bias against the
       fixed Rcm current) needed about 42 uA more I1 than mid-scale gives, so the needed code fell
       below zero and the common mode ended about 48 mV low.
     - Blocks cm_error and cal_cycles
     - The five bits are spent on mismatch. Systematic terms are replicated or degenerated away,
       and the LSB is sized from the simulated step. A 6-bit DAC was rejected, because the
       specification sets five bits.
     - ``benches/dac_transfer.sp`` (common mode against code, step, needed code), and the
       ``cm_error`` and ``cal_cycles`` rows under mismatch
   * - R3
     - At slow and hot the tail plus M1's Vdsat needed 0.64 to 0.72 V under a 0.6 V output. At
       slow and cold M3 had 0.05 V of VDS against a Vdsat of about 0.1 V.
     - Blocks gain and S11
     - The input node follows the tail's need through the VG1 replica, M3 gets the same 100 mV
       margin as M1, and the boost-node floor is 0.5 V.
     - ``benches/op_table.sp`` (every device's VDS, Vdsat and margin), and the gain and s11 rows
   * - R4
     - A tone held to the end of the top deck spoiled the ripple window, forced 10 ps steps for
       9 us, and start-up judged on final values moved with the code.
     - Bench fault
     - A quiet window from 16.5 to 17.5 us after done, then the tone for 100 ns. Start-up is
       judged on the bias legs against their values at reset release.
     - ``top.ripple_mv``, ``top.startup_us``, and the top deck's run time
   * - R5
     - With about 100 fF and 0.35 mS on each output node, a centred 100 ohm match leaves the gain
       near 15.6 dB.
     - Erodes gain margin
     - Zin of 65 to 75 ohm is targeted, each output node is held near 100 fF, and sizing uses
       Gv = Y1/Y_out.
     - ``benches/core_ac.sp`` (gain against source resistance and load), ``rf.gain_db``,
       ``rf.s11_db``
   * - R6
     - M1's gate with its Miller capacitance (41 to 59 fF) divides a small Cc, costing 1.1 to
       1.9 dB of gain.
     - Erodes gain margin
     - Cc is 0.6 pF a side, with its bottom plate on the M1 gate.
     - ``benches/core_ac.sp`` (swing across Cc), ``rf.gain_db``
   * - R7
     - A long-channel M4 puts about 60 fF on the boost node and halves its pole.
     - Erodes gain margin
     - M4 carries little current at minimum length, and C4 is set with the parasitics included.
     - ``benches/core_ac.sp`` (boost-node bandwidth), ``rf.k_min``
   * - R8
     - The fast corner takes MIM bcs, so C4 at +20% there never reached the most positive
       feedback.
     - Coverage
     - k is taken at C4 of 0.72, 0.8c, c, 1.2c and 1.32 times nominal at every corner.
     - ``rf.k_min``
   * - C1
     - ngspice puts the source resistor at the circuit temperature, so at 125 C the noise figure
       is referred to a 398 K source. A core at F - 1 = 2.3 reads 5.2 dB where the true figure is
       6.2 dB.
     - Blocks the noise-figure row
     - The rf bench holds its source resistors at 290 K with ``dtemp`` (ngspice ignores the
       resistor's own ``temp`` in ``.noise``), and the known-network test runs at 125 C too.
     - ``tests/rcnet.test`` (network at 25 C and 125 C, source at 290 K), ``rf.nf_db``
   * - C2
     - In common mode a rising boost node lifts M1's gates through Cc, M1 lifts the inputs and M3
       conducts less, so the boost node rises further. With a floating source only M4 and the
       vdd resistors load this mode, and the differential k and ripple rows cannot see it.
     - Possible oscillation
     - The top deck's source is floating in common mode, and its ripple figure is the larger of
       the differential and common-mode peak-to-peak output.
     - ``top.ripple_mv`` (with ``top.ripple_cm_mv`` beside it), and ``benches/cm_loop.sp``, a
       common-mode kick with the source floating
   * - R9
     - rv from vdd carried 402 of M3's 411 uA, so at ss, 1.08 V, 125 C its drop grew by a third,
       the boost nodes sat at 0.25 V and M3 went into triode (gain 3.7 dB).
     - Blocks gain, NF and S11 at slow hot
     - M4, diode-connected for the common mode through R3, carries the PTAT growth of I3 and
       sets the boost node near VDD - VSG4. The resistor from vdd keeps only the share that the
       cold corner needs.
     - ``benches/op_table.sp`` at the four corners and the crossings, ``rf.gain_db`` and
       ``rf.s11_db`` at slow hot
   * - R10
     - Every device's share of F - 1 grows with its absolute temperature while the source stays
       at 290 K, so F - 1 = 2.24 at typical becomes about 3.2 at slow hot (6.2 dB).
     - Blocks NF at slow hot
     - F - 1 is brought to about 1.8 at typical. Each current source's noise is weighed against
       the headroom it is given, and typical power may rise to 1.95 mW.
     - ``rf.nf_db`` at every corner, and the per-device noise tables at typical and slow hot in
       the design notes
   * - R11
     - At ss, 1.08 V, 125 C M2's degeneration (0.26 V) and vdss (0.43 to 0.48 V) need 0.69 V
       against 0.48 V, and vbp falls to 0.11 V and starves the vbp leg and the DAC feed.
     - Blocks gain and cm_error
     - M2's degeneration plus vdss plus margin fits in 0.48 V at slow hot, with the vbp unit
       scaled the same way.
     - ``benches/op_table.sp`` at slow hot (M2 and the vbp leg), ``top.cm_error_mv``
   * - R12
     - At 125 C the tail stack needs about 0.42 V and M1 0.33 V under a 0.6 V output, and the
       cascode bias from iref across rc drifts the wrong way and lifts the iref pin to 0.8 V.
     - Blocks gain at hot
     - The tail, its cascode and M1 are sized to fit in 0.6 V at 125 C, and the cascode gates
       come from a leg of their own that tracks the bottom device's vdss.
     - ``benches/op_table.sp`` at 125 C (tt and ss)
   * - R13
     - The vg1 feed PMOS was 36 mV into triode at typical and about 0.28 V short at slow hot.
     - Blocks gain at slow corners
     - The feed has no degeneration and a low vdss, and vg1 stays at most VDD - 0.15 V at 1.08 V.
     - ``benches/op_table.sp`` at both slow corners (vg1 and the feed PMOS)
   * - R14
     - The boost node follows VDD, so DIBL of a 0.13 um M3 and M2's VSD move the needed code by
       13 to 40 codes between the slow hot and fast cold corners, and the small vbp-leg devices
       add about 5 codes sigma.
     - Blocks cm_error at fast cold
     - M3's drain voltage no longer follows VDD one for one, the vbp-leg devices are ten times
       larger, and the needed code must lie in 4 to 27 at every corner.
     - ``benches/dac_transfer.sp`` at the four corners and the crossings (needed code),
       ``top.cm_error_mv`` and ``top.cal_cycles`` under mismatch
   * - R15
     - 6 of 20 mismatch runs of the top deck stopped with "timestep too small" on iref at a
       rising clock edge, and MIMs from vg1 and vbias to ground would join the two gate networks
       into a common-mode loop with a gain of 0.6 to 1.2 (est.).
     - Blocks cm_error and cal_cycles
     - The cascode gates are taken off iref, vb is decoupled to ground and vbp to vdd, the vbias
       capacitor sits between vg1 and vbias, and vg1 has no MIM to ground.
     - Every top-deck run finishing (24 in a sign-off), and ``benches/cm_loop_gain.sp``, which
       breaks the loop at Cc at every corner (row ``cm_loop_gain``, at most 0.5)

A third reading, by one fresh reader of the second circuit (replica-biased output common mode,
single-device tails), worked the cases below by hand and with small ngspice decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - F - 1 is 3.11 at ss, 1.08 V, 125 C (6.14 dB) and 6.3 to 6.5 dB at ff, 1.08 V, 125 C with
       either passive corner, against 2.55 allowed. M1 (0.51) and the M2 branch (0.76) are far
       over their shares at typical.
     - Blocks noise_figure
     - Open. The faster core took the noise figure to 5.59 dB at typical and 6.13 dB at slow hot
       (see R39, sign-off run of CI on revision 0d07db9). The attempts are recorded in the design notes, and the row stays on the pending
       list with its best figure.
     - ``rf.nf_db`` at every corner, the per-device noise tables in the design notes
   * - R17
     - The first extraction added about 36 fF on each output, 47 fF on each boost node and 40 fF
       on each input. Added to the schematic, the gain falls to 13.4 dB at fast cold and 13.7 dB
       at slow cold (est.), and the noise figure rises by about 0.5 dB.
     - Blocks gain once extracted
     - The core is redrawn in multi-finger units with local straps, to cut the wiring on the RF
       nets. What remains is judged on the extracted core.
     - ``rf.gain_db``, ``core.gain_db`` and ``top.gain_db`` on the extracted core
   * - R18
     - One 1 um2 reference diode sets every tail. Over 30 seeds at fast cold the tail current
       spreads by 7.7% sigma and the gain by 0.72 dB sigma (least 15.25 dB).
     - Erodes the gain margin
     - Fixed. The reference is a self-cascode of 14 um2 whose upper device is four unit devices in
       series-parallel, so it keeps the tails' characteristic. The tail current spreads by 3.3%
       sigma over 30 seeds at fast cold, against 5.7% for the single device.
     - ``gain_samples`` (R41)
   * - R19
     - At fast cold M2 carries only 42 uA, because the resistor beside it takes the rest. In one
       seed M2 turns off and the replica stays 42 mV above vcm_ref, and in another vbp still moves
       3 to 5 us after the ramp (start-up 4.71 us in one sign-off sample).
     - Erodes the start-up margin
     - Fixed. rl is 18.4 squares, so M2 keeps about 100 uA at fast cold (97 to 113 uA in the five
       samples), and start-up is under 1 us in every fast-cold sample (revision cab6f10). The cost
       is about 0.04 dB of noise figure at typical.
     - ``top.startup_us`` at every corner
   * - R20
     - The needed code spreads by 7.8 codes sigma at slow cold (25 seeds), and 3 of 25 fall
       outside 4 to 27 (1.5, 27.2, 29.8).
     - Erodes the cm_error margin
     - Fixed with R40. All 25 seeds need a code in 11.2 to 23.9 (sigma 3.6 codes).
     - ``top.cm_error_mv`` and ``top.cal_cycles`` under mismatch, ``benches/dac_transfer.sp``
   * - R21
     - The step reaches 10.9 mV a code at ff with wcs passives, 1.08 V, 125 C, and 10.0 to
       10.6 mV in four slow-hot seeds.
     - Erodes the cm_error margin
     - Fixed at the corners and crossings with R40 (9.1 mV at worst). In 3 of 25 slow-cold seeds
       the step passes 10 mV somewhere in the range (10.9 mV at worst).
     - ``benches/dac_transfer.sp`` at the crossings (``make crossings``)
   * - R22
     - The input node follows rrep's resistor corner while the tail's and M1's vdss do not. The
       tails keep 26.5 and 33.5 mV above vdss with bcs passives, against 50 mV, and M1 51 mV at
       ff with wcs passives, 1.08 V, 125 C, against 100 mV.
     - Erodes margins
     - Open. With the self-cascode tails the upper devices sit 11.6 and 32.7 mV under their 50 mV
       floor at the two 1.08 V, 125 C crossings with bcs passives, and stay saturated. Listed.
     - ``benches/op_table.sp`` at the crossings
   * - R23
     - A code step settles in 131 to 198 ns against the plan's 100 ns.
     - Erodes a margin
     - None. The comparator decides about 375 ns after a code change, so the common mode it sees
       has settled.
     - ``top.cm_error_mv``
   * - R24
     - The top deck stopped during the supply ramp at ss, 1.20 V, -40 C in one seed.
     - Coverage
     - Fixed. The ramp guard in the bench's stimulus had never made its breakpoints (zero pulse
       width). Fixed, the three slow -40 C samples that stopped at 0.455 to 0.538 us with the
       extracted core ran to the end. At ss, 1.20 V, -40 C the nominal run and six samples
       (sign-off tool's sim with seeds 1 and 2, three samples each, on the extracted third
       drawing) all ran to the end, with cm_error of 0.6 to 3.2 mV.
     - Every top-deck run of the sign-off finishing
   * - R25
     - The top deck takes 143 to 182 s a run on a loaded machine, against its 3-minute budget.
     - Erodes the run-time margin
     - None yet. The run times of the sign-off are kept in the design notes.
     - The sign-off run's time

A fourth reading, by one fresh reader of the model, the logic benches, the third drawing of the
core and the datasheet scripts, read the change and ran the tcltest suite (96 passed). It ran no
simulation, so its circuit figures are hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The pending list still said that the model and its bench were not built, and kept a
       replica-loop row after the bench was mended.
     - Hides a failure
     - Fixed. The rows follow the last runs (model bench at each corner, replica loop at slow
       -40 C, 73.9 degrees).
     - The sign-off run's pending check
   * - R27
     - The planted fault with the replica's M2 at core size was aimed at the replica loop's phase
       margin without a recorded run. The core's M2 would then carry about an eighth of its
       current, and the margin might not fall below 45 degrees.
     - Fault not caught
     - None needed. A patched copy gave a replica-loop phase margin of 36.9 degrees at typical,
       with 33% overshoot (sign-off tool's sim of the replica loop bench), against 70.7 degrees
       at typical in an earlier run and 73.9 degrees at slow -40 C on this revision without it,
       so the row catches it.
     - The sign-off's fault check
   * - R28
     - The cubic term is taken from a 100 MHz tone of about 17 mV at the pins, where the output
       swings about 0.27 V a side, so clipping and fifth-order terms may enter a3. The IIP3 could
       be off by up to 13 dB if the nonlinearity sits at the output.
     - IIP3 estimate
     - Partly. The 40 mV tone put 8.1 mV across the pins, not 17 mV, and read a3 16% high at
       typical. At 10 and 21 mV across the pins a3 read 1.27 and 2.08 times its small-signal value,
       so those drives do not agree within 10%. The bench now drives 2.4 mV across the pins, where
       a3 is within 1.5% of its value at half the drive. Transistor two-tones of the analog part
       at 2.45 GHz gave IIP3 of -9.4, -7.6, -11.1 and -11.6 dBm at typical, slow hot, fast cold
       and slow cold, against -13.8, -17.7, -14.5 and -16.3 dBm from the model, which puts the
       whole cubic term ahead of the poles. The model's IIP3 stays a pessimistic estimate.
     - Model bench at every corner, transistor two-tones at every corner (design notes, Model)
   * - R29
     - The pole fit returns only real poles, its residual is printed and never checked, and its
       tests cover only well-separated poles, while C4 is sized near critical damping.
     - Model agreement away from 2.45 GHz
     - Fixed. The fit and the Verilog-A view use the pole pair's f0 and q, so equal poles and a
       complex pair are reachable, and the bench fails when fit_rms exceeds 0.03. The model bench
       gives q of 0.438 to 0.444 (real poles) and fit_rms of 0.0076 to 0.0144 at the four corners.
       The DAC line's residual is printed and has no bound.
     - Fit tests with two equal poles, a q 0.7 pair and a q 0.9 pair with a right-half-plane
       zero, each recovered to 1e-5; a third pole that must fail the bound
   * - R30
     - The committed datasheet tables came from a development run before the third drawing.
     - Stale figures
     - Regenerated from the last sign-off run (datasheet, first line of its tables).
     - ``make datasheet``
   * - R31
     - One contact row a finger adds source and drain resistance on M1 to M4 that a
       capacitance-only extraction does not see, and outp now runs beside inn.
     - NF, k and S11
     - Open. rf on the third drawing: NF 5.75 dB at typical (5.87 dB before), k 3.29 or more,
       S11 -14.0 dB or better. With the sign-off tool's resistance extraction (one rf run at
       typical) the gain fell to 14.68 dB and the NF rose to 6.65 dB, with the mid-scale common
       mode 150 mV low and the needed code at 0. Each device terminal sits 55 to 95 ohm from its
       net's port there. On the explicit drawing the contacts and vias on the input net were
       counted from the script: 35 to 70 ohm from the port to one finger and 29 ohm to C2's plate,
       against 41 to 66 and 31 ohm from the resistance extraction, so Magic applies the kit's
       figures per cut. That is a single finger's path. With the 48 fingers and the plate in
       parallel the port sees 7.6 ohm on inp and 6.3 ohm on inn. Whether the kit's per-cut figures
       hold for the process was not checked. The sign-off extracts capacitance only, and the
       figures are kept in the design notes (Layout of the core).
     - rf bench with resistance extracted, run once at typical, and the hand count
   * - R32
     - Four cosim cases repeat a base case's decisions, because the soft comparator only sees the
       sign of the error.
     - Coverage
     - Fixed. Five decisions allow only 32 sequences, so each code from 0 to 31 is needed once,
       at 0.1, 0.4 or 0.9 of a code, and each offset case shares its DAC middle with a zero-offset
       case 1.5 codes away, so the offset alone changes the decisions. The bench refuses a case
       table in which two in-range cases plan the same decisions and writes the planned and
       observed decisions of each case (cosim bench, 36 cases, 0 failures; 36 failures with the
       inverted-decision fault, sign-off tool's sim).
     - Cases where the offset moves the needed code by 1.5 steps
   * - R33
     - The model-fit tests garble only the DC transfer file, which feeds no model parameter.
     - Coverage
     - Fixed. A harmonic record that stopped inside its window used to give wrong phasors with no
       error, and now fails, as does a DAC sweep without codes 0 to 31 in order.
     - Tests of a run that ended early, a file cut short, a 31-code sweep and a code out of order
   * - R34
     - The stimulus comment and the design notes described the zero-width pulse differently.
     - Documentation
     - Fixed, both now say what the ten-line deck showed.
     - None needed
   * - R35
     - A file-summary header in the flow's corner script, figure-laden comments in the model
       bench, and cmp_clk's untimed path not stated in the constraints.
     - Style
     - Fixed. The model bench's figures moved to the design notes.
     - None needed
   * - R36
     - The headroom that slow hot frees does not exist for M1, M3 or the tail. The vg1 feed keeps
       8.6 mV at ss, 1.08 V, 125 C and the tail 3.5 mV at slow cold, so 65 mV more overdrive on M1
       and M3 would put the feed about 50 mV into triode.
     - Blocks gain and S11 at slow hot
     - M1 and M3 keep their density, and the slow-hot relief goes to M2 only. The operating-point
       bench prints the chain (vg1 feed, VGS1, input node, tail stack) as one. With the faster core
       and the self-cascode tails every device is saturated at the four corners and at the four
       1.08 V, 125 C process and resistor pairs, with the vg1 feed 5.0 mV and the tails' upper
       devices 5.6 to 16.5 mV above their floors (schematic, revision cab6f10). The tails miss
       their 50 mV floor at two crossings, which stay listed.
     - ``benches/op_table.sp`` at the four corners and ``make crossings``
   * - R37
     - A bandwidth ratio is met most cheaply by lowering the load resistances, which loses about
       1.2 dB at fast cold.
     - Blocks gain at fast cold
     - Fixed in part. The load resistances stay, and capacitance was taken off the nodes instead
       (M2 26/0.25 um against 60/0.25 um, M4 8 um, Cc 20 x 20 um, C4 3 x 3 um, and the explicit
       drawing). The boost nodes carry 149 to 160 fF against 165 fF, the boost swing at 2.45 GHz is
       3.74 or more against 3.6, and fast cold gives 16.3 dB against 16 dB. The outputs carry 134
       to 146 fF against 125 fF, which is missed (core_ac, extracted, revision d655fbe).
     - ``benches/core_ac.sp`` at the four corners (gain, boost swing, node capacitance at
       2.45 GHz), ``rf.gain_db``
   * - R38
     - Once the nodes sit at their poles, the gain follows the rppd corner, and the spread could
       grow to about 4.5 dB.
     - Blocks the gain spread
     - Open. The rppd sheet at 234 and 286 ohm a square moves the core's gain by 0.73 dB against
       0.70 dB before the change (core_ac at typical, extracted). The spread over the corners
       stays about 3.3 to 3.4 dB, and the goal stays on the pending list.
     - The core bench at typical with the sheet moved, ``rf.gain_db`` at every corner
   * - R39
     - At slow hot the noise figure is 5.54 dB below the band already, so no bandwidth brings
       2.45 GHz under 5.5 dB.
     - Blocks noise_figure
     - Open. M2 takes the slow-hot relief as overdrive (vdss 0.345 V against 0.25 V), and the
       noise table gives each contributor beside its equation at 0.8 and 2.45 GHz. F - 1 at slow
       hot is 2.45 at 0.8 GHz and 3.09 at 2.45 GHz (rf, extracted, revision d655fbe), so the floor
       with no band loss sits on the plan's 2.45, and every term below it is set by a current that
       1.95 mW fixes. The row stays on the pending list with its best figure.
     - ``rf.nf_db`` at every corner, the noise table in the design notes
   * - R40
     - The DAC's PTAT unit current wastes the code range at cold, and 3 of 25 slow-cold seeds need
       a code outside 4 to 27.
     - Erodes cm_error under mismatch
     - Fixed. The unit current is the PTAT feed plus a VGS/rppd leg, 2.53 to 2.65 uA over the
       corners, shared with the replica's code-16 leg, with RB at 41 squares. The step is at most
       9.1 mV a code at the corners and crossings, and all 25 slow-cold seeds need a code in 11.2
       to 23.9 (sigma 3.6 codes, revision cab6f10). In 3 seeds the step passes 10 mV somewhere in
       the range (10.9 mV at worst).
     - ``benches/dac_transfer.sp`` at the corners and crossings, 25 seeds at slow cold outside CI,
       ``top.cm_error_mv``
   * - R41
     - Three of five fast-cold samples of the whole circuit read below 15 dB, and no row judged
       the samples.
     - Blocks gain under mismatch
     - Fixed. A row of our own (``gain_samples``) holds ``top.gain_db`` to at least 15 dB in the
       five fixed-seed samples at every corner. The faster core and a 14 um2 reference, which cuts
       the tails' spread from 5.7% to 3.3% sigma (30 seeds at fast cold), give 16.24 to 17.08 dB in
       the fast-cold samples and 17.05 dB or more at the other corners (sign-off run of CI on
       revision 0d07db9).
     - ``gain_samples`` in the sign-off
   * - R42
     - The band sits 13 dB down the roll-off, which costs about 0.9 dB of noise figure.
     - Blocks noise_figure at typical, erodes gain
     - Fixed in part. The -3 dB corner rose from 0.62 to 0.81 GHz to 0.74 to 1.00 GHz, the gain at
       2.45 GHz by 1.0 dB at every corner, and the noise figure at typical fell from 5.75 to
       5.59 dB, still 0.09 dB over the limit (sign-off run of CI on revision 0d07db9). The drawing's RF wiring is 13 to 14 fF on the outputs,
       14 fF on the boost nodes, 15 to 17 fF on the inputs and 12 fF on the M1 gates, against 10,
       10, 15 and 15 fF.
     - ``benches/core_ac.sp``, the rf bench's curves at the four corners, the wiring table in the
       design notes
   * - R43
     - An rst_n release during bias start-up (fast supply ramp, slow -40 C) ends the search on a
       wrong code.
     - Blocks cm_error
     - The datasheet requires rst_n low 5 us after vdd reaches 90 %.
     - ``top.startup_us``, 1 us ramp only
