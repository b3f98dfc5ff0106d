Design notes
============

katcgboost is the common-gate active-boost (CGAB) LNA of "A Low Power Inductorless LNA With
Double Gm Enhancement in 130 nm CMOS" (sections III.A to III.F), built on the SG13G2 low-voltage
devices. The main stage M1 is a common-gate pair. Its gate swing is boosted by the common-gate
stage M3, whose gates are cross-coupled to the opposite input through C2, so each M1 sees about
(1 + G) times its input with G near 2·gm3·R3. The boost output drives the opposite M1 gate through
Cc, and C4 joins each boost node to the in-phase output. A 5-bit DAC moves tail current between
M3 and M1 through the M3 gate bias, and a successive-approximation search sets it once at reset
release so that the output common mode sits on the 0.6 V target.

Every figure below names the run that made it. "Schematic" means the hand-written netlists with
estimated wire loads; nothing is extracted yet.

Operating point at typical
--------------------------

The table is from ``benches/op_table.sp`` and the scratch DC runs of the same netlist at code 16
(tt, 1.2 V, 25 C, schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Tail current a side
     - 648 uA
   * - M1 / M3 / M2 / M4 current
     - 237 / 411 / 288 / 9 uA
   * - Input node
     - 0.335 V
   * - Boost nodes
     - 0.615 V
   * - Outputs at code 16
     - 0.606 V
   * - Tail bottom VDS against Vdsat
     - 0.169 / 0.148 V
   * - Tail cascode VDS against Vdsat
     - 0.167 / 0.139 V
   * - vg1 / vbias / vbp
     - 0.955 / 0.932 / about 0.28 V

``benches/op_table.sp`` (sign-off tool's sim with ``--schematic``, typical) gives the margins
above Vdsat: M1 94 mV, M3 113 mV, M2 93 mV, the tail bottom 21 mV and cascode 28 mV (49 mV for the
stack), and the vg1 feed PMOS is 36 mV into triode. M1, M2 and the tail stack are just short of
the plan's floors, and the feed PMOS only sets the replica current less exactly. They are on the
pending list.

Main decisions and where they moved from the plan:

- A resistor from vdd to each boost node (rv, 1.5 kohm) carries almost all of I3. M4 is a long,
  weak PMOS (2/0.5 um, about 9 uA) that only holds the common mode of the boost nodes through R3
  (7.9 kohm). With M4 carrying 250 uA its noise was the largest term (37% of the output noise).
- The tail is 650 uA a side rather than 550 uA, which bought about 0.6 dB of noise figure and 1 dB
  of gain in the core runs with ideal bias, for 0.24 mW. Supply power is 1.74 mW in the sign-off
  run.
- The VG1 replica is M1 at M1's current density stacked on an rppd whose PTAT drop stands for the
  tail's need. A replica tail at the edge of saturation was tried first and put the real tail deep
  in triode (see the failures below).
- The DAC's dump side returns to vg1, so vg1 supplies the full scale at every code. With the dump
  to vdd, vg1 and so the input node moved by about 40 mV across the code range.

Corners
-------

The last sign-off run of this netlist (schematic, nominal runs) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain, rf (dB)
     - NF (dB)
     - S11 (dB)
     - k min
     - CM error (mV)
   * - tt, 1.20 V, 25 C
     - 16
     - 19.7
     - 5.10
     - -19.0
     - 4.29
     - 4.4
   * - ss, 1.08 V, 125 C
     - 0
     - 3.7
     - 9.63
     - -2.2
     - 1.65
     - 357
   * - ff, 1.32 V, -40 C
     - 31
     - 18.3
     - 5.07
     - -32.7
     - 6.83
     - 221
   * - ss, 1.08 V, -40 C
     - 8
     - 18.6
     - 4.58
     - -26.5
     - 5.78
     - 3.1

At slow and hot the input node falls to about 0.19 V, the outputs to 0.27 V and vbp to 0.11 V, so
the vbp leg leaves saturation, M2 no longer follows the PTAT tail, and M1 and M3 go into triode.
The DAC then has almost no effect. At fast and cold the needed code lies above 31. Both follow
from the output common mode being a small difference of large PTAT currents across a fixed
resistor, which the five bits cannot cover over temperature. Closing these corners needs the M2
current referred to the resistors (a V/R term) rather than to the PTAT reference alone, and more
headroom in the vbp leg.

Calibration
-----------

``benches/dac_transfer.sp`` (sign-off tool's sim, schematic, typical) gives the output common
mode against code. The step is 6.2 to 8.5 mV a code, smallest at the 15 to 16 carry, and the
common mode crosses 0.6 V at code 16.7, so the needed code is 17. vg1 no longer moves with the
code (0.1 mV), and vbias spans 45.5 mV over the range. At the corners the same bench was run once by hand on an earlier netlist (before the
tail and DAC changes above) and the needed code was out of range at slow 125 C and fast -40 C.
This is the main open item of the design (see Open items).

The whole-circuit transient (``benches/top.sp``, sign-off run, schematic, typical) calibrated to
code 16 in 12 cycles and ended 4.4 mV above the target, with 19.6 dB of transient gain at
2.45 GHz and 1.74 mW. The three typical mismatch samples that finished ended 3.3 to 10.1 mV off.

Timeline of the top deck
------------------------

.. list-table::
   :header-rows: 1

   * - Time
     - Event (typical, sign-off run)
   * - 0 to 1 us
     - supply and iref ramp; the bias legs are within 2% 0.07 us after vdd reaches 90%
   * - 8.06 us
     - rst_n released, a quarter period after a clock edge
   * - 8.25 to 8.5 us
     - two synchronizer edges; the search starts at mid-scale
   * - 11.0 us
     - done rises, 12 cycles after release, code held, comparator clock off
   * - 16.5 to 17.5 us
     - quiet window for common mode, ripple and supply power
   * - 17.5 to 17.6 us
     - -50 dBm tone at 2.45 GHz; gain from the last 40 ns

Small signal of the core
------------------------

``benches/core_ac.sp`` (sign-off tool's sim, schematic, typical, code 16) holds the core with its
bias and looks inside it:

- Gain 19.7 dB at 2.45 GHz, peak 30.8 dB at low frequency, 3 dB down at 0.92 GHz. The gain at
  2.45 GHz is set by the output-node capacitance.
- Differential input impedance 81.2 - j6.8 ohm (S11 -19.1 dB), above the 65 to 75 ohm the plan
  aimed at, so about 1 dB of gain is left on the table (R5).
- Boost gain 5.8 (15.2 dB) at 2.45 GHz, with the boost node 3 dB down at 3.09 GHz, above the
  plan's 2.5 GHz (R7).
- The M1 gate sees 0.925 of the boost swing across Cc (R6).
- Gain with 25, 50 and 75 fF a side: 21.8, 19.7 and 18.0 dB (R5).
- Gain from the pins does not depend on the source resistance. From the source voltage it is
  14.3, 12.7 and 11.4 dB with 35, 50 and 65 ohm a side.

Junction areas are left to the kit's sg13_lv subcircuits, which fill as, ad, ps and pd from w, l
and ng. No device shares diffusion with another yet, so none gives its own.

Noise
-----

The rf bench writes the integrated noise of every device from ``.noise`` over 2.40 to 2.50 GHz.
``scripts/noise_table.tcl`` turns it into shares of the output noise and F - 1 terms. The source
resistors are held at 290 K, so the figure is the standard one at every corner.

Noise figure at typical is 5.10 dB from the rf bench (schematic), against 5.5 dB at every corner
and the 4.5 dB stretch goal. The per-device table below is from the same sign-off run (schematic,
nominal, code held at the calibrated value). The first cut, before the boost-load and tail
changes, gave 6.09 dB, led by M1 (0.71), M3 (0.52), M2 (0.50), R3 (0.25), the tail (0.24), M2's
degeneration (0.24) and rv (0.22).

.. list-table::
   :header-rows: 1

   * - Device
     - F - 1, typical
     - F - 1, slow 125 C
   * - M3
     - 0.53
     - 0.06
   * - M1
     - 0.42
     - 5.48
   * - M2
     - 0.32
     - 1.16
   * - Tail, bottom device
     - 0.32
     - 0.46
   * - rv (boost-node resistors)
     - 0.23
     - 0.07
   * - M2 degeneration
     - 0.15
     - 0.51
   * - R1
     - 0.09
     - 0.33
   * - Tail cascode, R3, M4, the rest
     - 0.16
     - 0.12
   * - Total F - 1 (NF)
     - 2.24 (5.10 dB)
     - 8.18 (9.63 dB)

Against the plan's budget, M3 and M1 are near their shares, while M2 with its degeneration (0.47
against 0.2) and the tail (0.37 against 0.3) are over it. At slow and hot M1 is in triode, its
gain collapses and its noise is no longer suppressed by the boost. The resistors were checked to
make noise in ``.noise`` (rv, R1, R3 and the degeneration resistors all appear).

Common-mode loop
----------------

With the source floating in common mode, a rising boost node lifts the M1 gates through Cc and
can reinforce itself through the inputs. ``benches/cm_loop.sp`` holds code 16, kicks both inputs
with 20 uA for 2 ns and watches the common mode of the boost nodes. The kick gives 6.7 to 10.4 mV
and has decayed to 0.06 to 0.1% of it after 200 ns at all four corners (sign-off tool's sim of
that bench, schematic). The loop gain itself is not yet computed. The resistors from vdd load the
boost nodes with about 0.7 mS each, which is more than the review case assumed.

The same bench shows how far the boost nodes move with the corner: 0.25 V at slow and hot,
0.62 V at typical and 0.91 V at fast and cold, because rv carries the PTAT current of M3. At slow
and hot this leaves M3 in triode, which is part of that corner's failure.

Run times
---------

- Top deck, typical, one core, 17.6 us: 2 min 42 s, with breakpoints every 40 ps during the tone
  and a 10 ns step limit elsewhere. The first 17.5 us take 78 s and the 100 ns tone the rest. With
  25 ps breakpoints an earlier netlist took 35 s more and its gain moved by 0.07 dB.
- rf bench, typical: 59 s (calibration transient to 11.6 us, then one small-signal session with
  eleven AC sweeps and one noise run).
- Comparator bench: about 20 s a corner. DAC transfer, operating point and core AC benches: under
  3 s each.

Design failures and fixes
-------------------------

- Tail in triode from the replica. The first VG1 replica stacked M1's replica on a tail replica
  fed 10% below its saturated current, meant to sit at the edge of saturation. The soft triode
  characteristic let it settle at 0.06 V, and the real tail followed at 0.07 V of VDS. The replica
  tail was replaced by an rppd carrying the replica's PTAT current.
- M1 replica at the wrong density. The replica ran at 7.5 uA/um against M1's 13 uA/um, so the input
  node sat 46 mV low and the tail cascode had no margin. The replica was narrowed to M1's density.
- VG1 feed in triode. The PMOS that feeds vg1 sat on the vbp mirror with 165 mV of degeneration and
  had only 0.15 V left. It now has its own wide, lightly degenerated reference (vbq).
- vbp leg cascode in triode. vbp sits near 0.28 V, too low for a cascoded NMOS leg, so that leg
  has a single NMOS.
- Common mode off-centre. After each change of the core the common mode at code 16 moved by 50 to
  80 mV. M2's finger count (28 units of the vbp reference) sets it, and RB (15 kohm) sets a step of
  about 7.5 mV.
- DAC step too small. With RB at 5 kohm the step was 2.5 mV a code and the DAC covered 78 mV.
- ngspice stalled at clock edges ("timestep too small", node vdd). It happened with 0.2 ns source
  edges on the clock and with 100 pF on vdd behind 0.2 ohm, and with 0.5 ns edges in 9 of the 20
  mismatch runs of the first whole sign-off. Stopping the clock cured it and removing the
  comparator did not, so the standard cells at the clock edges are the place. Of the remedies
  tried on six failing samples (rshunt, itl4, gmin, abstol, trap, first-order Gear, KLU, a
  time-only iref source, 2 ns clock edges, an ideal supply), none cured every sample. The
  benches now drive vdd directly from the source, and the clock buffer keeps 0.5 ns source edges,
  since 2 ns edges cost 34 s of the top deck's run time for no gain in the count of failing runs.
  The failing runs stay as misses of the mismatch rows.
- Tie cell in the logic. The reset synchronizer sampled a constant, which synthesis tied with
  sg13g2_tiehi. Its diode node floats at low supply, and ngspice stopped during the supply ramp
  in slow -40 C mismatch runs. The first stage now samples rst_n itself, and the netlist has no
  tie cell.
- Resistor temperature in ``.noise``. ngspice ignores a resistor's own ``temp`` in the noise
  analysis (it used temp plus tnom), but honours ``dtemp``. The rf bench sets ``dtemp`` to
  16.85 C less the corner temperature on the source resistors.
- ngspice noise output. With ``.save`` lines the per-device noise disappears. The device totals
  that ngspice prints for OSDI devices are wrong, so the noise table sums each device's parts.
- ``>`` inside a ``.control`` expression is an output redirect. The benches use ``gt``.
- Bench faults met on the way. The rf bench's first calibration deck echoed a whole vector
  instead of its last value, so it never saw done rise; it now reads the code pins with
  ``meas ... find at``. The top deck printed ``ripple_cm_mv`` in volts under a millivolt name. The
  operating-point bench still named a device that the tail mirror had lost. All three are fixed,
  and the block benches now share the held code and the bench sources (``benches/code16.inc``,
  ``benches/held_bias.inc``) so that they cannot drift apart.
- Comparator hysteresis. With the NAND latch driven straight from the StrongARM, the latch's
  state-dependent load held the old decision down to -5 mV. Two inverters on each side fixed it.
- Comparator kickback. The input pair's channel charge, returned at reset, left 1 mV on the sense
  node at the next decision. Same-area dummy devices switched in antiphase cut it to 0.2 mV.
- Comparator offset. The first sizing gave 3 sigma of 9.1 mV, led by the 1 um2 latch NMOS. A 4 um2
  latch NMOS, a weak tail and a 16 um2 input pair brought it to 4.7 mV (20 samples).
