Design notes
============

katcgboost is the common-gate active-boost (CGAB) LNA of "A Low Power Inductorless LNA With
Double Gm Enhancement in 130 nm CMOS" (sections III.A to III.F), built on the SG13G2 low-voltage
devices. The main stage M1 is a common-gate pair. Its gate swing is boosted by the common-gate
stage M3, whose gates are cross-coupled to the opposite input through C2, so each M1 sees about
(1 + G) times its input. The boost output drives the opposite M1 gate through Cc, and C4 joins
each boost node to the in-phase output. A 5-bit DAC moves tail current between M3 and M1 through
the M3 gate bias, and a successive-approximation search sets it once at reset release so that
the output common mode sits on the 0.6 V target.

Every figure below names the run that made it. "Schematic" means the hand-written netlists with
estimated wire loads, "extracted" the drawn core from Magic with the other blocks as schematic.
Since the core was drawn, the sign-off tool's sim with ``--schematic`` takes the core from the
copy that LVS compares, without its wire loads and MIM bottom plates, and such runs are called
"schematic, unloaded".

Second circuit
--------------

The first circuit met every row at typical and failed at ss, 1.08 V, 125 C, where the boost
nodes fell to 0.25 V and the needed code left the DAC's range at two corners. The second circuit
changes the bias, not the technique:

- The boost-node resistors rv (1 kohm) carry nearly all of I3 below 125 C. M4, diode-connected
  for the common mode through R3 and degenerated, takes the PTAT growth of I3 at hot, so the
  boost node sits near VDD - VSG4 there (0.62 V at slow hot against 0.25 V before).
- A half-core replica at one eighth of a core half, held at code 16, sits in the tail mirror.
  The vbp amplifier (``spice/vbp_amplifier.sp``) holds the replica's output at vcm_ref by setting
  vbp through a diode, so M2's current follows M1's share of the tail over process, supply and
  temperature. The three drifts that each moved the needed code by tens of codes (PTAT current
  against a fixed resistor, the M1/M3 split through DIBL and the gate offset, and M2's VSD) are
  now common to the replica and the core. The DAC only trims mismatch.
- The tails were single devices (128/0.5 um), because a classic cascode did not fit at slow hot.
  They are now self-cascodes, see `Tail cascode`_.
- The reference diode sits on the iref pin and the tails take vb through rin and a MIM to ground.
  vbp is decoupled to vdd, the vg1 feed PMOS has no degeneration, and vg1 has no MIM to ground.
- A 3.6 kohm resistor beside each M2 carries part of the output current, because it is quieter
  than M2 for the same current.
- C2 is 30 x 30 um and Cc 25 x 25 um, so the M3 gates and M1 gates take most of their drive.

Operating point over the corners
--------------------------------

``benches/op_table.sp`` prints each device and the margin above each floor of the plan (tails
50 mV above vdss, M1 and M3 100 mV, M2 100 mV and 50 mV at ss, 1.08 V, 125 C, the vg1 feed
saturated with vg1 at most VDD - 0.15 V, boost nodes above 0.5 V, every replica and amplifier
device saturated). All figures are in mV above the floor, from the sign-off tool's sim of that
bench with ``--schematic`` at code 16, revision 336741d.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - ff, 1.32 V, -40 C
     - ss, 1.08 V, -40 C
   * - Tail margin
     - 36
     - 23
     - 41
     - 3.6
   * - M1 / M3 / M2 margin
     - 94 / 344 / 239
     - 16 / 50 / 15
     - 143 / 600 / 463
     - 203 / 391 / 156
   * - M2 current (uA)
     - 231
     - 424
     - 100
     - 188
   * - M2 degeneration / vdss
     - 35 / 230
     - 72 / 345
     - 14 / 151
     - 31 / 188
   * - vbp (V)
     - 0.54
     - 0.24
     - 0.81
     - 0.38
   * - Replica and amplifier devices
     - 86
     - 27
     - 92
     - 52
   * - vg1 feed / vg1 below VDD - 0.15 V
     - 262 / 248
     - 8.6 / 36
     - 485 / 446
     - 182 / 137
   * - Boost node above 0.5 V
     - 332
     - 115
     - 539
     - 281
   * - Input node (V)
     - 0.246
     - 0.293
     - 0.217
     - 0.179
   * - Supply power, DC (mW)
     - 1.90
     - 2.24
     - 1.77
     - 1.30

Every device is saturated at every corner. M2 takes the headroom that slow hot leaves it as
overdrive: its vdss there is 345 mV against 250 mV before, 65 mV under its drain voltage, so it
is 26 um wide at 0.25 um against 60 um and carries 15 fF on each output against 33 fF. The vbp
pull-down follows vbp down to 0.24 V at slow hot, so it is twice as wide with two thirds of its
old degeneration, and it keeps 27 mV above its vdss there. The amplifier's output mirror is four
times as wide, so it stays saturated when the pull-down's gate falls to 0.19 V at ff, 1.08 V,
125 C. The resistor beside M2 is
18.4 squares against 13.7, so M2 keeps 100 uA at fast cold against 42 uA before (design review,
R19). The replica's M2r and resistor follow at one eighth.

M1 and M3 keep their density, since the vg1 feed still keeps only 8.6 mV at slow hot. The chain
from VDD through the feed, VGS1 and the input node to the tail is one budget (design review,
R36). The slack is what is left once the feed and the tail each have their vdss and the tail its
50 mV floor (mV, same runs):

.. list-table::
   :header-rows: 1

   * - Term
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - ff, 1.32 V, -40 C
     - ss, 1.08 V, -40 C
   * - VDD
     - 1200
     - 1080
     - 1320
     - 1080
   * - Feed VSD (VDD - vg1) / its vdss
     - 398 / 137
     - 186 / 178
     - 596 / 111
     - 287 / 105
   * - VGS1
     - 555
     - 601
     - 507
     - 614
   * - Input node
     - 246
     - 293
     - 217
     - 179
   * - Tail vdss
     - 160
     - 220
     - 126
     - 126
   * - Slack
     - 298
     - 31
     - 526
     - 185

At slow hot the whole chain has 31 mV to spare, and the feed (8.6 mV) and the tail (23 mV) hold
it between them, so no overdrive can go to M1 or M3. At slow cold the tail's 3.6 mV is the
binding term, with 185 mV of slack sitting in the feed, because the input node follows the
replica's PTAT drop and not the tail's floor.

At 1.08 V and 125 C with the process and the passives crossed (op_table with ``--schematic``,
revision d655fbe; ff with bcs passives is the crossing set's fast_1p08V_125C, and ff with wcs
passives at 1.08 V, 125 C was run from a configuration outside the project), in mV:

.. list-table::
   :header-rows: 1

   * - Term
     - ss, wcs (slow hot)
     - ff, bcs
     - ss, bcs
     - ff, wcs
   * - Feed VSD / its vdss
     - 186 / 178
     - 311 / 179
     - 243 / 178
     - 244 / 179
   * - VGS1
     - 601
     - 480
     - 584
     - 500
   * - Input node
     - 293
     - 289
     - 253
     - 336
   * - Tail vdss / tail margin
     - 220 / 23
     - 219 / 20
     - 220 / -17
     - 219 / 67
   * - Slack
     - 31
     - 152
     - 49
     - 131
   * - M1 / M2 margin
     - 16 / 15
     - 5.8 / 59
     - 60 / 55
     - -47 / 20

Every device is saturated at the four pairs. The tail with ss and bcs passives (33 mV above its
vdss) and M1 with ff and wcs passives (53 mV) stay under the plan's floors, as before this
change, because the input node moves with rrep's resistance corner while the tail's floor and
VGS1 move with the process.

Calibration
-----------

The DAC's unit current is nearly flat over temperature. The PTAT feed of xmdf is joined by the
share of a VGS/rppd leg: xmcv, an 8/1 um NMOS in weak inversion on a PTAT current, holds its
gate-source voltage across xrct (280 kohm) through the follower xmcf. That voltage falls by about
0.7 mV/K, and xmcu mirrors 1.5 times the leg's current into the DAC's unit diode. The replica's
code-16 leg mirrors the same diode, so the DAC and the replica share the unit. RB and the code-16
leg's resistor are 41 squares (10.7 kohm).

The DAC and the code-16 leg draw their current from vg1, and a flat draw would move the VG1
replica's current, and with it the input node, by about 10 mV at each end of the temperature
range. xmci returns the CTAT share of the draw into vg1, so the replica still sees the PTAT draw
that it saw before. Currents at code 16 (``benches/op_table.sp``, sign-off tool's sim with
``--schematic``, revision cab6f10, revision 3b80ee2 in brackets):

.. list-table::
   :header-rows: 1

   * - Current (uA)
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - ff, 1.32 V, -40 C
     - ss, 1.08 V, -40 C
   * - Unit diode, xmdf plus xmcu
     - 2.60 (1.59)
     - 2.65 (1.89)
     - 2.60 (1.44)
     - 2.53 (1.11)
   * - Code-16 leg, xmmid
     - 3.22 (2.04)
     - 3.34 (2.45)
     - 3.18 (1.84)
     - 3.09 (1.41)
   * - Return into vg1, xmci
     - 4.54
     - 3.15
     - 5.53
     - 5.72

The code-16 leg moves by -4% to +4% over the corners against a factor of 1.73 before. The units
at the DAC's high drain voltage carry about 1.24 times the diode's current, as before.

The CTAT leg and the return cost current. At typical the tail mirror and the vbp amplifier draw
148.7 uA against 142.2 uA with the single tails and the PTAT unit (op_table runs above, supply
current of each block), so the bias overhead grows from 0.171 to 0.178 mW. The tails carry
7.4 uA more each. The top deck at typical reads 1.936 mW (sign-off tool's sim, extracted core,
revision cab6f10), under the 1.95 mW limit. Note that op_table's own power figure at typical
(1.959 mW) includes 26 uA drawn by the idle comparator, whose state follows the sensed common
mode at code 16.

``benches/dac_transfer.sp`` sweeps the code at DC and prints the needed code and the step
(sign-off tool's sim, extracted core, revision cab6f10, with the core of the core branch):

.. list-table::
   :header-rows: 1

   * - Corner
     - Needed code
     - Step (mV)
     - Step on the M3 gates, mean (mV)
   * - tt, 1.20 V, 25 C
     - 15.5
     - 6.1 to 8.3
     - 2.05
   * - ss, 1.08 V, 125 C
     - 16.5
     - 5.4 to 7.9
     - 2.27
   * - ff, 1.32 V, -40 C
     - 14.6
     - 6.8 to 7.3
     - 1.85
   * - ss, 1.08 V, -40 C
     - 17.2
     - 5.8 to 8.7
     - 1.97
   * - ff, 1.08 V, 125 C, bcs passives
     - 16.4
     - 4.8 to 6.3
     - 1.88
   * - ss, 1.08 V, 125 C, bcs passives
     - 16.3
     - 4.6 to 6.7
     - 1.97
   * - ff, 1.32 V, -40 C, wcs passives
     - 14.9
     - 8.4 to 9.1
     - 2.09

The step on the M3 gates now moves only with the rppd corner (1.85 to 2.27 mV), where the PTAT
unit gave about 1.42 mV at -40 C and 2.44 mV at 125 C. The largest step, 9.1 mV at ff with wcs
passives, sets RB. With the faster core of the core branch the step at 46 squares reached
10.7 mV there, and RB went to 41 squares. The needed code under mismatch is in `Mismatch
samples`_.

Mismatch samples
----------------

The rows under mismatch are judged on five fixed seeds of the whole circuit at each corner, and
row ``gain_samples`` holds the top deck's gain at 15 dB or more in each of them (design review,
R41). The gain row itself is judged on the nominal run only. The top deck also prints
``m2_least_ua``, the smaller of the two M2 currents in the quiet window, from the drop across M2's
degeneration resistor and a bench copy of that resistor. The copy stands after the circuit in the
deck, so the circuit's draws stay those of the fixed seeds.

Top deck at ff, 1.32 V, -40 C with ``--samples 5`` (sign-off tool's sim, extracted core). Any
device added to the circuit changes the draws, so sample N before and after a circuit change are
different draws, and only the spread compares:

.. list-table::
   :header-rows: 1

   * - Run
     - Gain, nominal and samples 1 to 5 (dB)
     - Least M2 current (uA)
     - Start-up (us)
   * - Revision 3b80ee2, single tails, PTAT unit
     - 15.20; 14.79, 14.24, 16.13, 15.20, 14.18
     - 43.6; 42.3, 17.4, 60.3, 44.7, 7.0
     - 0.76; 0.86, 1.43, 0.59, 0.78, 2.64
   * - Revision 9b6f778, self-cascode tails and flat unit on the same core
     - 15.19; 14.36, 15.77, 15.74, 16.13, 15.35
     - 51.8; 12.6, 81.0, 72.7, 69.8, 73.3
     - 0.98; 1.95, 0.75, 0.84, 0.77, 0.79
   * - Revision f45873c, the same with the core branch merged
     - 16.11; 15.81, 15.77, 16.74, 16.26, 16.02
     - 103.3; 78.4, 101.3, 122.3, 94.4, 100.0
     - 0.88; 0.97, 0.89, 0.86, 0.88, 0.95
   * - Revision cab6f10, series-parallel reference (kept)
     - 16.31; 16.05, 15.77, 16.47, 16.23, 16.08
     - 105.9; 107.6, 96.9, 113.1, 108.6, 105.2
     - 0.87; 0.99, 0.92, 0.80, 0.87, 0.81

Before the change, three of five samples read below 15 dB, and in two M2 fell to 17 and 7 uA,
with start-up at 1.43 and 2.64 us. With the self-cascode tails and the flat unit alone on the old
core, one sample read 14.36 dB with M2 at 12.6 uA. With the core branch's M2 (100 uA at fast
cold, nominal) every sample reads above 15 dB, M2 keeps at least 96.9 uA and start-up is at most
0.99 us (revision cab6f10).

At typical the five samples read 18.04, 17.83, 18.41, 18.19 and 18.04 dB (nominal 18.28 dB), M2
keeps at least 220.8 uA and start-up is at most 0.88 us. At ss, 1.08 V, 125 C they read 19.46,
19.34, 19.69, 19.61 and 19.43 dB (nominal 19.62 dB), with start-up at most 0.89 us (both revision
cab6f10). Slow cold has not been run with samples here.

The tails' spread over 30 seeds at fast cold is 3.3% sigma against 5.7% for the bench copy of the
single device on its 1 um2 diode (see `Tail cascode`_; 7.7% in the whole circuit, design review,
R18).

The needed code at ss, 1.08 V, -40 C over 25 fixed seeds of ``benches/dac_transfer.sp`` (sign-off
tool's sim with ``--samples 25 -j 2``, outside CI, extracted core, revision cab6f10) lies between 11.2
and 23.9, all 25 within 4 to 27, with a mean of 17.1 and a sigma of 3.6 codes. Before
the change the sigma was 7.8 codes and 3 of 25 seeds fell outside (design review, R20). The
largest step reads 10.9 mV in the worst seed, and 3 of 25 seeds have a step above
10 mV somewhere in the code range. The nominal corners and crossings stay under 10 mV (see
`Calibration`_), and half a step is far inside the 25 mV of the cm_error row.

Replica loop
------------

The vbp amplifier is a degenerated NMOS pair with diode loads, whose output sets the current of
the vbp diode through a degenerated NMOS. Its dominant pole is the 7.35 pF MIM (70 x 70 um) on its
control node. ``benches/replica_loop.sp`` opens the loop at the amplifier input by double injection
and steps vcm_ref by 10 mV in a closed copy. Row ``replica_loop_stability`` holds the phase margin
to at least 45 degrees. Figures from the sign-off run of CI on revision 0d07db9 (extracted core,
self-cascode tails):

.. list-table::
   :header-rows: 1

   * - Corner
     - DC loop gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
     - Step overshoot (%)
   * - tt, 1.20 V, 25 C
     - 40.2
     - 2.15
     - 66.3
     - 3.1
   * - ss, 1.08 V, 125 C
     - 36.1
     - 1.29
     - 76.6
     - 0
   * - ff, 1.32 V, -40 C
     - 40.7
     - 2.46
     - 59.2
     - 9.3
   * - ss, 1.08 V, -40 C
     - 43.3
     - 1.90
     - 68.4
     - 1.6

Common-mode loop
----------------

With the source floating in common mode, a rising boost node lifts the M1 gates through Cc, M1
lifts the input node and M3 conducts less, so the boost node rises further. ``benches/cm_loop_gain.tcl``
breaks this loop in both Cc at once (the MIM plate on each boost node is moved onto a node of its
own, found by its nodes so that the extracted core is cut the same way) and takes T by
Middlebrook's double injection. It prints the largest ``|T|`` over 1 kHz to 30 GHz. Row
``cm_loop_gain`` holds it to at most 0.5.

On the second circuit (sign-off tool's sim, schematic) the loop peaks at 0.29 to 0.36 between
45 and 475 MHz, with a phase near -180 degrees, so it is positive feedback. The stage gains at
typical and 100 MHz (Cc divider 0.894, input node per M1 gate 0.379, boost node per input node
0.986) multiply to 0.334, within 3.5% of the bench. The last factor is set by how well C2
bootstraps the M3 gates (to within 6.2%), so any shunt on the M3 gates raises the loop. The
common-mode kick bench (``benches/cm_loop.sp``) agrees: kicks of 5 to 10 mV decay to 0.36% or
less within 200 ns at every corner.

On the faster core with the self-cascode tails the loop peaks at 0.36, 0.37, 0.32 and 0.38 at
typical, slow hot, fast cold and slow cold, between 38 and 60 MHz with a phase of -176 to
-178 degrees (sign-off run of CI on revision 0d07db9, extracted core).

Speed at the band
-----------------

The gain at 2.45 GHz is set by the capacitance on the outputs and the boost nodes, not by the load
resistances, so the core was made faster by taking capacitance off those nodes with every
resistance kept: M2 at 26/0.25 um against 60/0.25 um, M4 at 8 um against 16 um, Cc at 20 x 20 um
against 25 x 25 um, and C4 at 3 x 3 um against 2 x 2 um. ``benches/core_ac.sp`` prints the gain
and the boost swing (the boost nodes' differential voltage over the input's) at 0.1, 0.8, 2.45
and 5 GHz, and each node's capacitance as Im Y/omega at 2.45 GHz. Y is taken from a differential
test current into the two outputs (or the two boost nodes) with the source quiet but connected,
so it holds every Miller term of the live circuit. Code 16, sign-off tool's sim, extracted (the
3b80ee2 rows are that circuit under this bench, revision f66ea7d):

.. list-table::
   :header-rows: 1

   * - Corner, revision
     - Gain 0.1 / 0.8 / 2.45 / 5 GHz (dB)
     - -3 dB (GHz)
     - Boost swing 0.1 / 0.8 / 2.45 GHz
     - Output / boost node (fF)
   * - tt, 1.20 V, 25 C, 3b80ee2
     - 30.2 / 26.9 / 17.2 / 7.4
     - 0.75
     - 7.15 / 5.84 / 3.60
     - 154 / 159
   * - tt, 1.20 V, 25 C, d655fbe
     - 30.1 / 27.6 / 18.3 / 8.3
     - 0.88
     - 7.18 / 6.34 / 3.98
     - 138 / 154
   * - ss, 1.08 V, 125 C, 3b80ee2
     - 30.6 / 27.7 / 18.6 / 9.0
     - 0.81
     - 7.08 / 5.88 / 3.65
     - 163 / 167
   * - ss, 1.08 V, 125 C, d655fbe
     - 30.1 / 28.1 / 19.6 / 9.9
     - 1.00
     - 7.10 / 6.40 / 4.09
     - 146 / 160
   * - ff, 1.32 V, -40 C, 3b80ee2
     - 28.6 / 25.2 / 15.3 / 5.4
     - 0.74
     - 6.70 / 5.51 / 3.44
     - 148 / 155
   * - ff, 1.32 V, -40 C, d655fbe
     - 28.6 / 25.8 / 16.3 / 6.3
     - 0.85
     - 6.72 / 5.90 / 3.74
     - 134 / 149
   * - ss, 1.08 V, -40 C, 3b80ee2
     - 31.4 / 27.0 / 16.1 / 5.7
     - 0.62
     - 7.51 / 5.84 / 3.42
     - 152 / 154
   * - ss, 1.08 V, -40 C, d655fbe
     - 31.5 / 28.0 / 17.1 / 6.6
     - 0.74
     - 7.55 / 6.49 / 3.77
     - 136 / 150

The gain at 2.45 GHz rose by 1.0 dB at every corner with the low-frequency gain unchanged, the
boost swing at 2.45 GHz is 3.74 or more at every corner against 3.6, and fast cold gives 16.3 dB
against 16 dB. The boost nodes meet their 165 fF at every corner. The outputs carry 134 to
146 fF against 125 fF, so that budget is missed.

Contributors at typical. Device figures are the kit model's overlap and junction capacitances
from ``benches/op_table.sp`` (schematic). The Miller parts use the measured swings (boost 3.98,
M1 gate 0.86 of the boost node, output 8.2 times the input). Wiring is the extracted capacitance
of the net to every other net and to ground, the MIM bottom plates included (third drawing). The
rest is the difference to Im Y/omega.

.. list-table::
   :header-rows: 1

   * - Output node
     - 3b80ee2 (fF)
     - d655fbe (fF)
   * - Load
     - 50
     - 50
   * - M1 drain, overlap and junction
     - 25
     - 25
   * - M1 gate-drain overlap, Miller part (x 0.42)
     - 8
     - 7
   * - M2 drain, overlap and junction
     - 33
     - 15
   * - Wiring
     - 17
     - 17
   * - Resistor heads (rl, R1, rs)
     - 3
     - 3
   * - Rest (difference)
     - 18
     - 21
   * - Im Y/omega
     - 154
     - 138

.. list-table::
   :header-rows: 1

   * - Boost node
     - 3b80ee2 (fF)
     - d655fbe (fF)
   * - M3 drain, overlap and junction
     - 37
     - 37
   * - M4 drain, overlap and junction
     - 9
     - 5
   * - M1 gate through Cc (gate 47, overlap Miller part 41, wiring and plate 22 to 26)
     - 100
     - 93
   * - Wiring
     - 22
     - 21
   * - Resistor heads (rv, R3)
     - 2
     - 2
   * - Rest (difference)
     - -11
     - -4
   * - Im Y/omega
     - 159
     - 154

The terms interact, since the swings that set the Miller parts move with every change, so the
rest is only what the list leaves over. C4 is not listed: taking it out moves Im Y/omega by under
1 fF on either node (core_ac with ``--schematic``, typical, revision d655fbe with C4 at
0.5 x 0.5 um), because the boost swing falls with it. The sense resistors' bodies are about 4 fF
of the outputs' rest (the same bench with them a tenth as long).

The output node has no large term left that the core's sizes set. M1 keeps its density (see
Operating point over the corners), and the load is fixed. The wiring is 17 fF against the
layout's budget of 10 fF, so at that budget the outputs would carry about 127 to 139 fF, still
over 125 fF. A smaller C4 does little: at 2 x 2 um the outputs carry up to 3 fF less, but the
boost swing falls to 3.59 and 3.58 at fast cold and slow cold (core_ac, extracted, revision
7304613 with that C4). M2 at 0.13 um
(13 um wide) took 6 fF more off each output and gave 16.5 dB at fast cold, but it raised the noise
figure at slow hot by 0.04 dB and puts the replica's M2r at 0.2 um2, so it is not taken.

The whole circuit follows. The top deck at fast cold gives 16.18 dB nominal and 16.71, 16.05,
15.81, 16.50 and 16.14 dB in its five fixed-seed samples, against 14.18 to 16.13 dB before with
three samples under 15 dB. At typical it gives 18.18 dB, 8.7 mV of common-mode error and 1.91 mW,
and every sample of both corners calibrates in 12 cycles with at most 6.2 mV of error (sign-off
tool's sim, extracted, revision 984772d).

C4 is short of critical damping. The model bench fits the pole pair at q 0.477 with C4 at
3 x 3 um (revision d655fbe) and 0.507 at 3.6 x 3.6 um (sign-off tool's sim, typical, extracted),
so q is 0.5 near 3.4 x 3.4 um. C4 at 3.5 x 3.5 um costs 0.13 dB at fast cold and adds 0.13 dB of
gain spread (core_ac, code 16, revision 7304613 with that C4), and more C4 raises the noise
figure at slow hot, where the row is missed already: 6.175 dB with C4 at 4 x 4 um against
6.137 dB at 3 x 3 um (rf, extracted, Cc 25 x 25 um). Rollett k stays above 3.3
over the five C4 values at every corner, so stability does not decide it.

Noise
-----

The rf bench writes the integrated noise of every device from ``.noise`` over 2.40 to 2.50 GHz and
over 0.75 to 0.85 GHz, and ``scripts/noise_table.tcl`` turns it into F - 1 terms, with the source
resistors held at 290 K. On the extracted core, ``--netlist`` names each finger or strip by its
nets, so the rows below are whole devices. Every source of noise current on one node reaches the
output through the same transfer, so its F - 1 is its noise conductance g_n = i_n^2/(4kT) times
the node's factor K (F - 1 per mS). The resistors give K directly: rl and R1 give K_out on the
outputs, rv gives K_b on the boost nodes. rf bench, sign-off tool's sim, extracted, revision
d655fbe, code held as calibrated. Pairs in the second column are typical / slow hot:

.. list-table::
   :header-rows: 1

   * - Contributor
     - Noise conductance g_n
     - tt 0.8 GHz
     - tt 2.45 GHz
     - ss 125 C 0.8 GHz
     - ss 125 C 2.45 GHz
   * - M1 (output to input)
     - 0.45 gm1 at the output at 2.45 GHz, 0.2 gm1 at 0.8 GHz (gm1 4.3 / 5.1 mS)
     - 0.20
     - 0.61
     - 0.22
     - 0.67
   * - M3 (boost node to input)
     - about 0.28 gm3 at the boost node (gm3 5.3 / 5.4 mS)
     - 0.51
     - 0.51
     - 0.61
     - 0.61
   * - M2
     - gamma gm2/(1 + gm2 rd)^2, about 2I/V: 1.5 / 1.6 mS (V 0.31 / 0.52 V)
     - 0.30
     - 0.48
     - 0.37
     - 0.53
   * - Tail (tail mirror)
     - gamma gm_t at the input node, F - 1 about gamma gm_t Rs/2 (gm_t 8.5 / 7.7 mS)
     - 0.39
     - 0.34
     - 0.50
     - 0.44
   * - rv
     - 1/rv: 0.97 / 0.87 mS
     - 0.31
     - 0.31
     - 0.36
     - 0.35
   * - M2 degeneration rd
     - (1/rd)(gm2 rd/(1 + gm2 rd))^2: 0.40 / 0.54 mS
     - 0.08
     - 0.13
     - 0.12
     - 0.18
   * - M4 and rd4
     - gamma gm4: 0.05 / 0.23 mS
     - 0.02
     - 0.02
     - 0.11
     - 0.11
   * - R1
     - 1/R1: 0.25 / 0.23 mS
     - 0.05
     - 0.08
     - 0.05
     - 0.07
   * - rl
     - 1/rl: 0.21 / 0.18 mS
     - 0.04
     - 0.07
     - 0.04
     - 0.06
   * - rg1, R3, rs, rg3
     - 1/R at the M1 gate, the boost node, the output and the M3 gate
     - 0.05
     - 0.06
     - 0.06
     - 0.06
   * - Total F - 1 (NF)
     -
     - 1.97 (4.73 dB)
     - 2.61 (5.57 dB)
     - 2.45 (5.37 dB)
     - 3.09 (6.12 dB)

K_out is 0.20 per mS at 0.8 GHz and 0.32 per mS at 2.45 GHz at typical, and 0.22 and 0.33 at
slow hot. K_b is 0.33 and 0.32 at typical and 0.42 and 0.41 at slow hot. The boost-node sources
(M3, rv, M4, R3) reach the output through both poles, as the signal does, so they are flat over
frequency. The output-node sources (M2, rd, rl, R1, rs) see only the output pole, so against the
signal they grow by the boost node's roll-off, 1.5 times from 0.8 to 2.45 GHz. M1's noise is
mostly returned to its own gate through the input node, M3 and the boost, so it counts as 0.2 of
gm1 below the band and 0.45 of it at 2.45 GHz, where the boost has faded. M3's noise current flows
partly back through the input node, so about 0.28 of gm3 reaches the boost node.

At slow hot the band costs 0.64 of F - 1 (3.09 at 2.45 GHz against 2.45 at 0.8 GHz), nearly all of
it from M1 and the output-node sources. With no band loss at all, slow hot would sit at 2.45,
which is the plan's budget, and 5.37 dB. Below that, each term is set by a current or a headroom
that is spent already:

- M2 and rd carry I1 plus the R1 current less rl's, 424 uA at slow hot, in 0.42 V of headroom
  (2I/V is 2.0 mS). Keeping 100 uA in M2 at fast cold fixes rl, so M2's current is not free.
  M2 at 60 um (0.25 V of vdss) gave 0.75 of F - 1 for M2 and rd at slow hot in the schematic,
  26 um gives 0.71 extracted with 33 uA more.
- M3 and rv are set by gm3 and rv. gm3 follows the DAC split and M3's density, and rv cannot grow
  at slow hot: at 1.25 kohm (rd4 at 4 kohm) M3 fell 25 mV under its floor there (op_table,
  schematic).
- The tail is the tail mirror's (gamma gm_t Rs/2), and M1 needs gm1 for the match.

So the slow-hot row needs about 0.65 of F - 1 out of bandwidth that the output node does not
have (146 fF against 125 fF) and at least a further 0.1 out of M2, M3 or the tail, which the
1.95 mW budget does not pay for: every term above scales with a current that 1.95 mW already
fixes. We take the slow-hot row as out of reach for this core at this power. At typical the row
is missed by 0.07 dB (F - 1 of 2.61 against 2.55).

The layout's wiring budget (10 fF on each output and boost node, 15 fF on each input and M1 gate,
against 16 to 30 fF drawn) is worth about 0.17 dB. With every extracted capacitance on those nets
scaled down to the budget in a copy of the rf bench's small-signal deck (plain ngspice on the
sign-off run's netlists, revision d655fbe), typical gives 5.40 dB and 19.2 dB of gain, and slow hot
5.97 dB (F - 1 of 2.95) and 20.5 dB. So the typical row closes once the wiring meets its budget,
and slow hot stays about 0.5 of F - 1 over.

Keeping 100 uA in M2 at fast cold costs little at typical. With rl back at 13.7 squares (M2 at
about 42 uA at fast cold) typical gives 5.53 dB, and at 16 squares 5.56 dB, against 5.57 dB at
18.4 squares (rf, typical, extracted, revision d655fbe with that rl).

Attempts at the noise figure, each through the rf bench at slow hot, extracted (revision 3b80ee2
plus the change; NF at 2.45 GHz, the baseline 6.36 dB):

.. list-table::
   :header-rows: 1

   * - Change
     - NF slow hot (dB)
     - NF typical (dB)
     - Note
   * - M2 at 24 um (vdss 0.36 V at slow hot), rl at 18.4 squares
     - 6.202
     -
     -
   * - The same with C4 at 3 x 3 um and M4 at 8 um
     - 6.123
     -
     - M2 only 47 mV above vdss at slow hot, so 26 um is taken
   * - The same with M2 at 26 um
     - 6.137
     -
     -
   * - C4 at 4 x 4 um (q above 0.5)
     - 6.175
     -
     - worse
   * - Cc at 20 x 20 um (taken)
     - 6.125
     - 5.572
     - boost swing up, boost node under 165 fF
   * - M2 at 13/0.13 um
     - 6.166
     -
     - short-channel noise, replica M2r at 0.2 um2
   * - rv at 1.25 kohm
     - 6.115
     -
     - M3 25 mV under its floor at slow hot (with rd4 at 4 kohm)
   * - M2 at 52/0.5 um
     -
     - 5.738
     - 29 fF on each output, worse

The rf bench at the four corners (sign-off tool's sim, extracted, revision d655fbe; the mid-scale
figures hold code 16, as before calibration):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain (dB)
     - NF 2.45 / 0.8 GHz (dB)
     - Gain / NF at code 16 (dB)
     - S11 (dB)
     - Least k
   * - tt, 1.20 V, 25 C
     - 14
     - 18.25
     - 5.57 / 4.73
     - 18.27 / 5.57
     - -16.4
     - 4.20
   * - ss, 1.08 V, 125 C
     - 15
     - 19.57
     - 6.12 / 5.37
     - 19.57 / 6.12
     - -13.5
     - 3.38
   * - ff, 1.32 V, -40 C
     - 14
     - 16.25
     - 5.28 / 4.33
     - 16.30 / 5.27
     - -22.4
     - 5.76
   * - ss, 1.08 V, -40 C
     - 16
     - 17.13
     - 5.14 / 4.15
     - 17.13 / 5.14
     - -20.8
     - 4.78

The sign-off run of CI on revision 0d07db9, with the explicit drawing and the self-cascode tails
merged, gives NF 5.59, 6.13, 5.32 and 5.19 dB at 2.45 GHz and 4.68, 5.30, 4.30 and 4.17 dB at
0.8 GHz at typical, slow hot, fast cold and slow cold (rf bench, extracted). Its wiring is lower
than that of the drawing above, but the tails add 0.01 to 0.02 of F - 1, so typical stays
0.09 dB over the limit. The row stays on the pending list with these figures.

Earlier attempts on the second circuit (rf bench at typical and slow hot, schematic): C2 and Cc
larger (30 x 30 and 25 x 25 um) gave about -0.1 dB, a resistor beside each M2 with M2 at 0.25 um
and a smaller C4 about -0.05 dB at typical and nothing at hot, and M4 degenerated -0.07 dB at hot.
Resistor tails (+0.35 dB at hot), M3 at 96 um (+0.1 dB), M1 at 32 um (+0.14 dB) and rv at 0.85 or
1.2 kohm (flat) made it worse or did nothing. A 25% larger tail gave about -0.2 dB on a quick
bench, with about 0.08 mW left under the power limit.

Tail cascode
------------

The tails are self-cascodes. Each is a row of 72 units, and a unit is a 9/1 um device in triode
under a 2/0.5 um device in saturation, both on vb. The replica's tail is nine units, one eighth of
a tail. The reference on the iref pin has a 10/1 um lower device, and its upper device is four
2/0.5 um devices, two in series twice over, so it keeps the units' characteristic over the
corners at four times their area. The feed reference for vbq copies the reference.

A classic cascode was tried first. At ss, 1.08 V, 125 C M1 needs 0.62 V of VGS and the vg1 feed
PMOS about 0.15 V, so the input node cannot rise above about 0.31 V without pushing the feed into
triode, and the kit's vdss does not fall below about 0.143 V a device at 125 C. Three low-voltage
cascodes, each with its gate from a leg of its own, failed (op_table at the four corners, rf at
typical and slow hot, schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cascode margin, slow hot (mV)
     - M1 margin, slow hot (mV)
     - NF typical / slow hot (dB)
     - Gain typical / slow hot (dB)
   * - Single device
     - no cascode
     - 15
     - 5.49 / 6.14
     - 18.44 / 19.64
   * - 128/0.25 um bottom, 128/0.13 um cascode, gate from a narrow diode on a bottom replica
     - -165
     - -37
     - 5.72 / 6.38
     - 18.55 / 19.45
   * - 256/0.25 um bottom, gate from a diode at the cascode's density on a PTAT-fed rppd
     - -63
     - -50
     - 5.65 / 6.34
     - 17.76 / 19.16
   * - 512/0.25 um bottom, 256/0.13 um cascode in weak inversion
     - -7
     - -47
     - 5.83 / 6.50
     - 17.54 / 19.06

Every attempt left the cascode or M1 in triode at slow hot and the vg1 feed 39 to 48 mV into
triode, and raised the noise figure at typical above 5.5 dB, because the wider bottom device
runs at a higher gm.

A self-cascode needs no bias leg and fits in about one vdss. The lower device drops only 10 to
27 mV, and the upper one's vdss is about that of the former single device. The output resistance
rises by about the upper device's gm times the lower device's channel resistance, which grows
with the upper device's W/L against the lower one's. Two things hold that ratio down. Every
millivolt that the lower device drops comes off the margin at slow hot, and an upper device near
weak inversion adds its noise to the lower one's at 2.45 GHz, where the upper device's gate
capacitance shorts the node between them. An upper device at about the single device's density
keeps the single device's noise.

``benches/tail_rout.sp`` holds both tails at the replica's input node and steps them by 10 mV. A
bench copy of the former tail (128/0.5 um on a 2/0.5 um diode, fed by its own iref) runs beside
them (sign-off tool's sim of revision cab6f10, tail mirror schematic):

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
   * - Input node (V)
     - 0.240
     - 0.297
   * - Tail current, self-cascode / single (uA)
     - 673 / 662
     - 904 / 891
   * - Output resistance, self-cascode / single (kohm)
     - 2.39 / 2.03
     - 2.22 / 1.93
   * - Output resistance ratio
     - 1.17
     - 1.15
   * - Upper device above its vdss / single device above its vdss (mV)
     - 66.4 / 79.6
     - 55.0 / 77.0
   * - Lower device's drop (mV)
     - 16.0
     - 26.6

We sized the unit in plain ngspice sweeps of a tail and its reference at the input node of each
corner (not the sign-off tool's runs), with the tail's noise into 50 ohm at 2.45 GHz against the
single device at equal current. The upper margin is the upper device's VDS above its vdss at slow
hot, against a floor of 50 mV:

.. list-table::
   :header-rows: 1

   * - Unit, lower / upper
     - Output resistance against single, typical / slow hot
     - Upper margin, slow hot (mV)
     - Tail noise against single, typical / slow hot
   * - 6/1 um under 4/0.5 um
     - 1.38 / 1.39
     - 51
     - 1.18 / 1.21
   * - 12/1 um under 4/0.5 um
     - 1.05 / 1.10
     - 81
     - 1.20 / 1.22
   * - 6/1 um under 4/1 um
     - 1.80 / 1.63
     - 26
     - 1.34 / 1.32
   * - 6/1 um under 3/0.5 um
     - 1.33 / 1.32
     - 48
     - 1.10 / 1.11
   * - 6/1 um under 2/0.5 um
     - 1.30 / 1.23
     - 38
     - 0.98 / 0.98
   * - 9/1 um under 2/0.5 um (kept)
     - 1.18 / 1.16
     - 52
     - 0.99 / 1.00

The first unit we built (6/1 um under 4/0.5 um, revision d4b8469) raised the tails' share of
F - 1 from 0.343 to 0.445 and the noise figure from 5.75 to 5.93 dB at typical (rf bench,
extracted core). The kept unit's output resistance is only 1.15 to 1.2 times the single
device's, the most that the slow-hot margin and the noise leave.

The tails' noise, from the rf bench's noise table at 2.45 GHz (sign-off tool's sim, extracted
core). The core is that of the core branch (revision 718c567) in both columns, with the single
tails before and the self-cascodes after (revision f45873c, whose tail units are the kept ones):

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
   * - Tails' share of F - 1, single / self-cascode
     - 0.343 / 0.350
     - 0.442 / 0.465
   * - NF, single / self-cascode (dB)
     - 5.571 / 5.595
     - 6.126 / 6.117
   * - Gain, single / self-cascode (dB)
     - 18.266 / 18.265
     - 19.557 / 19.741

The tails' share grows by 2% at typical and 5% at slow hot, where the self-cascodes carry 1.5%
more current than the single devices. The noise figure moves by +0.02 and -0.01 dB.

The reference was first one unit (1 um2 of upper device). Over 30 seeds at fast cold
(``benches/tail_rout.sp`` with ``--samples 30``) the tail current then spread by 6.5% sigma
against 5.7% for the bench copy of the single device, because the upper device's threshold
mismatch passes to the tail almost whole. A 3.5/2 um upper device cut the spread to 2.6%, but its
long channel drifts apart from the units over temperature, and the tails moved from +15% at
typical to -21% at slow cold against the single devices. The series-parallel upper device keeps
the units' drift and gives 3.3% sigma against 5.7% (revision cab6f10), and the tails carry 0.6 to
1.7% more than the single devices at the four corners.

The tails' floor is now the stack, the lower device's drop plus the upper device's vdss, and its
margin is read on the upper device. Operating point at code 16 (``benches/op_table.sp``,
sign-off tool's sim with ``--schematic``, revision cab6f10 against the single tails of revision
718c567 in brackets), in mV above each floor:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - ff, 1.32 V, -40 C
     - ss, 1.08 V, -40 C
   * - Tail current (uA)
     - 673 (666)
     - 904 (889)
     - 522 (518)
     - 501 (498)
   * - Tail, upper device above 50 mV
     - 16.5 (36.4)
     - 5.9 (23.1)
     - 11.7 (41.1)
     - 5.6 (3.6)
   * - M1 above 100 mV
     - 104.6 (97.2)
     - 17.1 (22.6)
     - 165.8 (144.9)
     - 198.4 (205.3)
   * - M3 above 100 mV
     - 341.8 (344.2)
     - 20.2 (50.7)
     - 621.2 (600.5)
     - 396.4 (391.1)
   * - vg1 feed above vdss
     - 271.4 (261.7)
     - 5.0 (8.6)
     - 510.2 (484.9)
     - 167.5 (181.7)
   * - Replica and amplifier devices above vdss
     - 66.4 (86.2)
     - 31.4 (23.7)
     - 62.1 (91.5)
     - 53.8 (52.3)
   * - Input node (V)
     - 0.240 (0.246)
     - 0.297 (0.293)
     - 0.197 (0.217)
     - 0.189 (0.179)

Every margin is positive at the four corners. The tails lose 18 to 30 mV of margin at typical,
slow hot and fast cold, and gain 2 mV at slow cold. At slow hot the 4.8 mV that the input node
rises comes out of the feed (3.6 mV less) and M3 (30 mV less), which the core branch's M3
margin leaves room for.

The feed reference copies the reference, so it carries 3 to 14% more than iref, where the former
single device carried 8 to 34% more through DIBL. Its diode is 1.925 um a finger against the vg1
feed's 2 um, and the DAC's return leg (see `Calibration`_) carries two fingers more than the
balance. Together they put the input node where it was at slow hot and lift it by about 9 mV at
slow cold, and it sits lower at typical and fast cold, where M1 gains the margin that the tails
lose. At the crossings (``make crossings``' op_table runs, revision cab6f10 against 718c567 in
brackets) the tails miss their floor by more than before (design review, R22), in mV above each
floor:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tail above 50 mV
     - M1 above 100 mV
     - Least replica and amplifier margin
   * - ff, 1.08 V, 125 C, bcs passives
     - -11.6 (20.5)
     - 26.0 (13.0)
     - -52.6 (-29.3), xmnf of the amplifier
   * - ss, 1.08 V, 125 C, bcs passives
     - -32.7 (-16.4)
     - 59.2 (65.0)
     - 16.8 (32.9)
   * - ff, 1.32 V, -40 C, wcs passives
     - 43.0 (76.7)
     - 131.4 (105.4)
     - 93.4 (120.2)

The amplifier's xmnf is already in triode at the first crossing with the single tails, and the
tails' upper devices keep 17 to 38 mV above vdss at the two crossings where they miss the floor.

Stops of the whole-circuit transient
------------------------------------

The top deck used to stop with "timestep too small" in some mismatch runs, always at a rising
clock edge, naming node iref. iref was only the first node in ngspice's list that no source
holds. With ``set ngdebug`` the whole solution had become NaN. The first invalid operation is a
square root of a negative number in PSP 103.6's junction model, in a stacked PMOS of the logic,
fed by a Newton iterate far off the rails (drain at -2.7e8 V). Newton diverged because the step
covered the whole 0.5 ns clock rise: when a time point lands a hair (1.7e-21 s) before the start
of a PULSE period, ngspice misses the breakpoint at the end of the rise. After the NaN every
retry starts from NaN, so the step shrinks until the run stops. Mismatch changes the step
sequence, and with it which edges land early.

The cure is in the bench (``benches/stimulus.inc``). ``vedge`` puts a breakpoint 50 ps into every
clock edge, and ``vrampgrid`` a breakpoint every 2.5 ns while the logic powers up, where one
sample stopped in the same way with ``vedge`` alone. Both drive only a 1 kohm resistor. All 24
top-deck runs (four corners, nominal and five samples each) then finished on the first circuit
(sign-off tool's sim with ``--samples 5``), where samples 1 to 4 at slow cold had stopped
before. Ideal rc or iref sources, ``trtol``, ``pivrel`` and a sine clock only moved the stops.

With the extracted core, three of the five slow -40 C samples stopped again during the supply
ramp (0.455 to 0.538 us, vdd near 0.5 V) in the first whole sign-off of the drawn core. The
clock and reset buffers make their first swing there, and the steps were 10 ns long. ``vrampgrid``
had never worked. It was written with a zero pulse width, and ngspice then made breakpoints for
the first pulse only (a ten-line deck with 200 pulses showed none after 2.5 ns). With a 2.5 ns pulse width (a
breakpoint every 2.5 ns up to 1.2 us) all three samples ran to the end (1: cm_error 0.41 mV,
2: 7.65 mV, 5: 1.85 mV, 12 cycles each; ngspice on each sample's deck from that sign-off).

Layout of the core
------------------

``layout/cgab_core.tcl`` draws the core in Magic from the kit's generators as explicit
placements and routes. Every cell's position follows from the sizes at the top of the script, and
every net's stubs, buses and lanes are drawn by name, with no router. ``make layout`` writes the
GDS under build/ and ``doc/cgab_core_layout.png`` (generated by ``layout/snapshot.py``).

The drawing is symmetric about a vertical axis. From the bottom:

- C2 (outside) and Cc (inside), mirrored about the axis with their top edges aligned. The bottom
  plates of C2 sit on the inputs and those of Cc on the M1 gates, so the boost nodes see only top
  plates.
- Channel A, with the input buses under the M1 and M3 sources and the M1 and M3 gate buses. The
  input ports are labelled on these buses. Each C2 bottom plate drops to its input through a
  via4, and each C2 top plate lands on an M3 gate bus through a TopMetal1 strap.
- The NMOS row, upside down so that its gates face channel A: a dummy, M1p M1n, M3p M3n M3n M3p,
  M1n M1p, a dummy. M3 is centred and M1 split over both ends, so both pairs share the axis as
  their centroid.
- Channel G with the p-tap, the boost-node and output buses on a 1.8 um pitch, and the n-tap. Each
  Cc top plate rises in TopMetal1 over the NMOS row to its boost bus, and C4 sits under that strap,
  its top plate joined to it and its bottom plate lifted to the output bus.
- The PMOS row in the same order (M4 centred, M2 over both ends), drains facing channel G. Its
  drain stubs run in metal4, clear of the NMOS drain stubs in metal2.
- Channel C with the PMOS sources and gates and the boost-node buses, and over it the bank with
  rd and rd4 at the left, clear of the PMOS stubs, and rv and r3 over the boost-node lanes.

The gate bias pairs rg3 and rg1 hang from channel A at the left of the rows. The output
resistors stand over channel G, whose output buses run on to their heads: r1 (with rcm between
its halves) and rl beside the bank, within the span of the rows, and rs at the right of the rows
with the sense capacitor above it. Each transistor is two
cells a side, interleaved ABBA, with one source stub a cell. Each resistor pair is interleaved
segment by segment (ABBA) between two dummy strips, and each dummy is shorted over its own body
and tied to a bias net or to vss.

The core is 107.8 x 102.3 um. ``signoff run signoff/cgab_core.toml`` on revision 94b5e6b
(sign-off tool's run, extracted core, calibrated code) gave:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - 0 errors
   * - LVS
     - match
   * - core_gain, typical / slow hot / fast cold / slow cold
     - 18.30 / 19.58 / 16.30 / 17.17 dB (at least 15 dB)
   * - Layout fault (M1n drain on outp)
     - caught by LVS
   * - Technique fault (C2p bottom plate on inp)
     - caught by core_gain: 14.40 / 15.78 / 12.40 / 13.22 dB

The drawing before the last move of the output resistors (revision f7a592a) gave 18.27, 19.55,
16.26 and 17.14 dB, the one before with the sizes before the core was made faster (revision
a2ebf90) 17.25, 18.62, 15.34 and 16.11 dB, and the previous drawing (a channel router with lane
assignment and track packing, revision 3b80ee2) 17.21, 18.59, 15.26 and 16.07 dB, each in its own
sign-off run.

Wiring
~~~~~~

``layout/wiring.py`` sums every extracted capacitor on a net, coupling included, and takes off
the MIMs' own plate parasitics, which Magic gives each MIM size when it is extracted alone (plates
to substrate and top plate to bottom plate). The rest is the net's wiring. The table is from
``signoff extract`` on revision 94b5e6b. The last column is the part that the transistor cells
carry themselves (their fingers, contacts and straps, from one cell of each device extracted
alone, two cells a side):

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - MIM plates (fF)
     - Wiring (fF)
     - Budget (fF)
     - Of it in the cells (fF)
   * - outp / outn
     - 14.2 / 13.8
     - 0.8
     - 13.3 / 13.0
     - 10, missed
     - 3.6
   * - v3p / v3n
     - 19.7 / 19.3
     - 5.4
     - 14.3 / 13.9
     - 10, missed
     - 4.6
   * - inp / inn
     - 28.3 / 30.1
     - 13.4
     - 15.0 / 16.8
     - 15, met on inp only
     - 7.8
   * - g1p / g1n
     - 19.4 / 19.3
     - 7.5
     - 11.9 / 11.8
     - 15, met
     - 2.4
   * - g3p / g3n
     - 19.9 / 21.2
     - 7.2
     - 12.6 / 14.0
     - none
     - 4.8

The budget is met on the M1 gates and on inp, and missed on the outputs, the boost nodes and inn.
A quarter to a third of an output's or boost node's wiring lies in the transistor cells, where
the drain and source strips of neighbouring fingers couple, and the finger count that the
schematic sets fixes it. The rest is the buses and stubs, at about 0.065 fF/um for a lone metal3
wire and 0.09 fF/um beside a neighbour (Magic's extraction of 100 um test wires). M1 split over
both ends of the NMOS row, the price of a common centroid on the axis, makes each output bus
reach from one end of the rows to the other, and on to rs: 61 um.

We recorded six drawings (wiring in fF, p / n, ``signoff extract`` of each). The first four
carry the sizes before the core was made faster (M2 60 um in 24 fingers, M4 16 um, Cc 25 x 25 um,
C4 2 x 2 um), the last two the present ones:

.. list-table::
   :header-rows: 1

   * - Drawing
     - Outputs
     - Boost nodes
     - Inputs
     - M1 gates
   * - Previous script (revision 3b80ee2)
     - 17.1 / 15.8
     - 16.0 / 15.6
     - 16.8 / 15.2
     - 16.4 / 15.4
   * - Explicit script, first drawing (0.9 um pitch, a source stub at each end of a cell, all
       resistors but rg1 and rg3 in the bank)
     - 17.5 / 16.5
     - 15.7 / 14.4
     - 16.8 / 20.1
     - 11.1 / 11.1
   * - Boost and output buses on a 1.8 um pitch, one source stub a cell (revision 0cc4efa)
     - 16.9 / 16.3
     - 15.5 / 14.9
     - 15.3 / 17.4
     - 11.5 / 11.5
   * - Output resistors beside the rows over channel G, without a lane into the bank (revision
       a2ebf90)
     - 15.6 / 15.3
     - 15.0 / 14.6
     - 15.0 / 17.6
     - 12.0 / 12.1
   * - The same drawing with the present sizes (revision f7a592a)
     - 13.9 / 13.6
     - 14.3 / 13.9
     - 15.0 / 16.8
     - 11.9 / 11.8
   * - r1 and rl moved beside the bank, within the span of the rows (revision 94b5e6b)
     - 13.3 / 13.0
     - 14.3 / 13.9
     - 15.0 / 16.8
     - 11.9 / 11.8

Two more tries were dropped: channel A 1 um further from the MIMs changed nothing, and the input
buses in the middle of channel A raised inp by 2 fF. Cutting the output lanes off the second
drawing took 5.1 fF from each output, but running the output buses on to resistors beside the
rows takes most of it back, because their heads spread over 20 um. With 3.6 fF in the cells,
the buses and stubs of an output would have to stay within 6.4 fF, about 70 to 100 um of wire,
which the 61 um output bus, the drain stubs of eight cells and the drops from the resistor heads
exceed.

Extraction
~~~~~~~~~~

Magic extracts the body of every rppd strip as a node of its own, which holds the body's
capacitance and belongs to no device, so the extracted core has one floating net a strip (49 with
the dummies), which sign-off ties down with 1e15 ohm. No drawing choice removes them. With two
analog parts in one deck (the replica loop bench) the operating point failed at slow -40 C. Tying
those nets with 1e9 ohm did not help. The failure lies in the gate-bias chains vbias to rg3 to the
M3 gates and vg1 to rg1 to the M1 gates, whose far ends see only a gate and a MIM plate, and the
midpoints of the two-strip resistors make it worse (plain ngspice operating points on copies of
the sign-off's deck: a 1e12 ohm path on the M1 and M3 gates alone converges, as does the schematic
core). Drawing rg1 and rg3 as single 40 um strips converged without help (73.9 degrees of phase
margin) on the previous drawing but cost about 0.4 dB of core gain, 14.84 dB at fast cold against
15 dB, and 12% more area, so they stay in two strips and the bench keeps a 1e12 ohm node shunt.

We extract capacitance only. One run with the sign-off tool's resistance extraction as well
(``parasitics = "rc"`` on the core, rf bench at typical, sign-off tool's sim on revision e592ae5
with the rf bench's net matching of 9b9a191) gave 14.68 dB of gain, 6.65 dB NF,
-25.5 dB S11 and k of 5.31, with the needed code at 0. A transient at mid-scale put the output
common mode at 0.44 V against 0.59 V with capacitance only, so most of the gain lost is the
operating point moving, since the replica in the tail mirror stays schematic.

Input resistance (R31)
~~~~~~~~~~~~~~~~~~~~~~

Counted by hand on the present drawing, the path from the inp label (on the middle of its bus) to a
finger's source crosses a via2 into its cell's stub and then a via1 and one diffusion contact on
the stub's own strip, or two more via2 through the metal3 source strap on any other strip. Each
source strip has one contact cut (diffcov 20%), and each via box one cut. With the kit's Magic
figures (typical: 17 ohm a diffusion contact, 9 ohm a via1 to via4, 88 mohm a square on metal2 to
metal5) the cuts give 35 or 53 ohm, and the 0.2 um bus, the stub and the strap add up to 11, 3 and
3.5 ohm, so a finger sits 35 to 70 ohm from the port, and C2n's bottom plate (a via3, a via4 and
the bus) 29 ohm. The sign-off tool's resistance extraction of the same drawing (``parasitics =
"rc"`` on revisions f7a592a and 94b5e6b, a run outside CI, alike on both) gives 41 to 66 ohm for
the 48 fingers (median 61 ohm) and 31 ohm for the plate, so Magic applies the figures per cut, and
the count and the extraction agree. The same extraction of the previous drawing (revision 3b80ee2)
gives 37 to 69 ohm on inp's fingers; the 55 to 95 ohm of the earlier note covered every device
terminal of revision e592ae5, which we did not rerun.

Either figure is right for one finger. It is not the input's series resistance, because the 48
fingers and the plate hang in parallel: the extraction puts 7.6 ohm (inp) and 6.3 ohm (inn)
between the port and all of them joined, most of it in the 0.2 um bus. On revision a2ebf90 a 1 um
bus brought that to 4.7 ohm for 2.8 fF more on each input, which the budget does not allow, so
the bus stays at 0.2 um. We extract capacitance only in sign-off, so no signed-off figure holds
this resistance, and whether the kit's per-cut figures match the process was not checked.

Gain spread
-----------

The gain spread follows the PTAT tail. M1's current grows 2.2 times from fast -40 C (208 uA) to
slow 125 C (463 uA), against 1.71 times for the whole tail, because M3 loses its share at hot
through DIBL as its drain falls from 1.03 to 0.62 V. A 5% change of iref moves the gain by 0.37 dB
at slow hot and 0.49 dB at fast cold. We tried three changes, each through the rf bench at slow
hot, fast cold and typical (sign-off tool's sim, revision e7ee73d plus the change):

.. list-table::
   :header-rows: 1

   * - Change
     - Gain slow hot / fast cold / typical (dB)
     - Spread (dB)
     - NF typical / slow hot (dB)
     - Worst S11 (dB) / least k
   * - None (schematic, unloaded)
     - 21.27 / 18.12 / 20.01
     - 3.14
     - 5.20 / 5.86
     - -11.6 / 3.23
   * - C4 at 3 fF (schematic, unloaded)
     - 21.15 / 18.13 / 19.96
     - 3.02
     - 5.19 / 5.85
     - -11.9 / 3.11
   * - rv at 1.2 kohm, each M4 gate on its own R3 node (schematic, unloaded)
     - 21.40 / 18.55 / 20.32
     - 2.85
     - 5.16 / 5.88
     - -11.5 / 3.19
   * - 650 kohm rppd from vdd into the reference diode, diode 2.18 um wide (schematic, unloaded)
     - 21.02 / 19.07 / 20.19
     - 1.95
     - 5.18 / 5.90
     - -12.0 / 3.30
   * - None (extracted)
     - 18.59 / 15.26 / 17.21
     - 3.33
     - 5.75 / 6.36
     - -14.0 / 3.29
   * - The same reference share (extracted)
     - 18.30 / 16.30 / 17.41
     - 2.24 over the four corners (slow -40 C 16.06)
     - 5.72 / 6.42
     - -14.5 or better / above 3.29

C4 works as positive feedback from the output to the boost node, and rv with M4 sets the boost
gain, so both act on the boost node alone and leave the spread near 3 dB. The reference share adds
(VDD - VGS)/R to the PTAT current, so the tails carry about 12% more at fast cold and 5% less at
slow hot, with the same calibrated code at every corner and 1.94 mW at typical (op_table,
schematic, code 16). A milder share (780 kohm, diode 2.15 um) gave 2.28 dB over the corners and
6.41 dB NF at slow hot, extracted. The share is not taken yet. It raises the NF at slow hot, which
is already above its limit, it makes the tail current depend on the supply by about 14% a volt,
it needs 0.5 x 1250 um of rppd, and it turns the tail mirror from one fed by iref alone into one
fed also from the supply. The top deck, the replica and common-mode loops and the DAC transfer
have not been run with it. The goal stays on the pending list.

With the core made faster at the band (see Speed at the band) the gain rose by about 1 dB at every
corner and the spread stayed where it was: 19.57 dB at slow hot against 16.25 dB at fast cold,
3.33 dB (rf bench, extracted, revision d655fbe). The band gain now follows the node capacitance
more and the load resistance less at fast cold, where the outputs are fastest. Three further
changes were tried on the core bench's AC deck (core_ac, code 16 held, extracted, revision
7304613 plus the change), where the same core gives 19.56 against 16.30 dB, 3.26 dB:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain slow hot / fast cold (dB)
     - Spread (dB)
     - Note
   * - C4 at 2 x 2 um
     - 19.48 / 16.46
     - 3.02
     - boost swing 3.59 and 3.58 at the cold corners, under 3.6
   * - C4 at 3.5 x 3.5 um (q near 0.5)
     - 19.56 / 16.17
     - 3.39
     -
   * - M2 at 13/0.13 um
     - 19.79 / 16.52
     - 3.27
     - NF 0.04 dB higher at slow hot

None reaches 3 dB without breaking another goal, so the spread stays on the pending list. The
spread is a matter of the tail's temperature slope (M1's current, 214 uA at fast cold against
470 uA at slow hot, op_table, schematic), which the core's sizes do not set.

The rppd sheet alone moves the gain a little more than before (design review, R38). The core
bench at typical with only the rppd corner moved (a configuration outside the project with
res = bcs and wcs at tt, 1.20 V, 25 C; sign-off tool's sim, extracted, calibrated code):

.. list-table::
   :header-rows: 1

   * - Revision
     - 234 ohm a square (dB)
     - 260 (dB)
     - 286 (dB)
     - Move (dB)
   * - 3b80ee2
     - 16.83
     - 17.21
     - 17.53
     - 0.70
   * - d655fbe
     - 17.86
     - 18.25
     - 18.59
     - 0.73

The code is 14 in the three runs of 3b80ee2, and 14, 14 and 15 at 234, 260 and 286 ohm a square
in those of d655fbe. The move is 0.03 dB larger than before, against the plan's "no more than
today", so R38 is missed by that much. It is the price
of the faster nodes: with 10% less capacitance on the outputs the load resistance carries a
slightly larger part of the output impedance at 2.45 GHz.

The sign-off run of CI on revision 0d07db9 (faster core, explicit drawing, self-cascode tails,
extracted) gives 18.40, 19.76, 16.42 and 17.27 dB at typical, slow hot, fast cold and slow cold,
a spread of 3.34 dB. The spread stays on the pending list with that figure.

Model
-----

``model/katcgboost.va`` is a behavioural view for system work and for the co-simulation of the
calibration logic. Its gain is a DC gain with a pole pair and a zero, fitted above 0.3 GHz to an
.ac sweep of the core at the calibrated code. The pair is fitted as its f0 and q, so it may come
out real or complex, and a fit that misses the sweep by more than 3% rms fails the bench. The
input is a conductance that rolls off at a fitted corner, since the input is slightly inductive
at the tone and a negative capacitance would make a transient unstable. Output noise is white,
from .noise. The output common mode is a straight line in the code (a quadratic term lowered the
worst residual only from 2.7 to 1.3 mV at slow hot against steps of 7.6 to 9.1 mV), and the
comparator decision is a tanh of the common-mode error plus the fitted offset.

The cubic term does not come from a DC transfer sweep. At DC, Cc and C2 leave the M1 and M3 gates
on their bias resistors, so the boost is absent: the DC gain is 5.4 against 31.8 in band at
typical, and a3 from the sweep is -5.9 per V2 against about -210 per V2 from the third harmonic
of a 100 MHz tone, which sits above the Cc and C2 corners and below the first pole. The bench
prints both and uses the tone's. The tone is 12 mV at the source, 2.4 mV across the pins, where
a3 no longer depends on the drive (within 1.5% of its value at half the drive at typical and at
slow hot). The former 40 mV tone (8.1 mV across the pins) read a3 16% high at typical, and 21 mV
across the pins read it twice as high.

The IIP3 that the model prints is pessimistic. Transistor two-tones of the analog part at 2.45
and 2.455 GHz, with the extracted core at the calibrated code and the model's tone power, gave
IIP3 3.4 to 10 dB above the model's, and their IM3 fell 12.1 dB for 6 dB less drive at typical and
slow hot, as a cubic term should. The model puts the whole cubic term ahead of the poles, while
part of the nonlinearity sits after the first pole, where the gain at 2.45 GHz is about 13 dB
below its 100 MHz value. The model's figure stays a conservative estimate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pole pair q
     - fit_rms
     - a3 (1/V2)
     - Gain error (dB)
     - IIP3, model (dBm)
     - IIP3, transistors (dBm)
   * - tt, 1.20 V, 25 C
     - 0.440
     - 0.0103
     - -209.5
     - 0.001
     - -13.80
     - -9.44
   * - ss, 1.08 V, 125 C
     - 0.440
     - 0.0076
     - -589.7
     - 0.010
     - -17.67
     - -7.64
   * - ff, 1.32 V, -40 C
     - 0.444
     - 0.0144
     - -211.3
     - 0.013
     - -14.52
     - -11.14
   * - ss, 1.08 V, -40 C
     - 0.438
     - 0.0109
     - -316.7
     - 0.021
     - -16.25
     - -11.64

The model figures are from the model bench (sign-off tool's sim, one corner a run, revision
09c0b5a, extracted third drawing). The transistor two-tones are plain ngspice runs of each
corner's block deck with the logic left out, 200 ns windows (reltol 1e-4 and 1e-5 gave IM3 within
0.01 dB at typical). The fitted poles are real at every corner (q below 0.5).

Crossings
---------

``make crossings`` runs the block benches once at slow cold, ff at 1.08 V and 125 C, ss with bcs
passives at 1.08 V and 125 C, and ff with wcs passives at 1.32 V and -40 C, from a configuration
that CI does not run. On the second circuit (schematic) the needed code is 15 to 16 with steps up
to 8.5 mV, the core gives 17.2 to 19.2 dB with S11 of -13.3 dB or better, the comparator's offset
is under 0.6 mV, and the replica loop keeps 64.5 degrees or more. A fresh reading found the
plan's headroom floors missed at the passive crossings (every device still saturated) and
steps up to 10.9 mV a code in some cases (design review, R21 and R22).

Design failures and fixes
-------------------------

- Model port name. ``above`` is a Verilog-AMS keyword, so the model's port is the escaped
  identifier ``\above``. Ports connect by position, so the benches are unaffected.
- Garbled DAC figures at slow hot in the model bench. ngspice's gmin-stepping notes on stderr
  landed inside echoed figures. The bench writes the DAC sweep as a raw vector instead.
- Model fit overflow. The pole search's exp() overflowed on wild steps, which are now refused.
- Icarus's ``$isunknown`` flagged any concatenation with a one-bit part as unknown. The reset test
  uses a reduction XOR compared with x.
- The flow's power grid failed (PDN-0185) on a core narrower than the TopMetal1 straps need, so
  the flow sets a 60 x 60 um core for about 660 um2 of cells.
- ``pre_osdi`` inside ``.control`` did not load the model under ``ngspice -b``. The co-simulation
  writes a ``.spiceinit`` in its run folder.
- The replica loop bench's operating point failed at slow -40 C on the extracted core, in the
  gate-bias chains of M1 and M3 (see Layout of the core). A 1e12 ohm node shunt in that bench
  fixed it.
- The rf bench found no C4 with resistance extracted, since a net's pieces are then named
  NET__*. C4 and Cc are now matched by the net name before the double underscore, in the rf and
  loop-gain benches alike.
- The replica loop bench divided by a zero step when the loop latched, and the run was void. It
  computes the overshoot only for a step that the loop follows.
- A planted fault went uncaught. With the vbp amplifier's inputs swapped, the whole circuit still
  gave 15.64 dB at typical and met function_typical, while its common mode sat 220 mV off (CI run
  of 2309ea3). The replica loop bench stopped on a loop positive at DC, which counts as a crash,
  not a catch. It now prints a phase margin of 0 for such a loop (0 degrees with the fault and
  70.8 degrees without, at typical, sign-off tool's sim of the replica loop bench), and the fault
  is aimed at replica_loop_stability. The sign-off's fault check, run on a copy holding only that
  fault, caught it.

- Replica output 30 mV off the core. M1r had 2.5 um fingers against M1's 2 um. The replica now
  uses the core's finger widths.
- Amplifier offset of 9 mV. Its pair's threshold moved with drain voltage at 2 um, so both pair
  drains now sit on diodes.
- The amplifier could not pull vbp down to 0.33 V at slow hot. It now sets a diode's current
  through a degenerated NMOS.
- A level shift on the boost node turned M4 on at typical (0.77 of F - 1). It was removed, rv is
  1 kohm and M4 is narrow and degenerated.
- A larger vbp capacitor left 29% overshoot in the replica loop. A larger compensation capacitor
  brought it to 11% at fast cold.
- Wiring capacitance of the first drawing cost about 4 dB of gain. Finger-level interleaving
  needed long parallel metal2 stubs. The core was redrawn in multi-finger units with local straps.
- LVS refuses the kit's cparasitic wire loads as ideal elements, so LVS compares against a copy of
  the schematic without them, written by ``make layout``.
- Magic's generator reuses a cell for equal parameters, and two devices placed at the same spot
  left one undrawn. Each call now gets its own place.
- The generator's via1 on every gate pad left small metal2 islands (M2.d). A metal2 bar joins them.
- The calibration transient on the extracted core stopped at both cold corners with a 10 ns step
  limit. The core and rf benches use 2 ns.
- The top deck stopped during the supply ramp in one sample at ss, 1.20 V, -40 C (seed 2,
  0.44 us, sign-off tool's sim with ``--at vdd=1.2``), a case outside the sign-off corners. The
  ramp guard had never made its breakpoints. With that fixed, the nominal run and three samples
  each of seeds 1 and 2 there ran to the end on the third drawing (design review, R24).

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
- Stale core in schematic runs. The sign-off tool's sim with ``--schematic`` takes the core from
  the copy that ``make layout`` writes, so a resized core simulated as before until ``make layout``
  ran again (the output common mode sat at 0.77 V with the replica at 0.60 V). Run ``make layout``
  after every change to ``spice/cgab_core.sp``, for schematic runs too.
- M4 at 1 um fingers (8 um, 8 fingers) was drawn with its gate on its source and both sides on one
  source net. LVS caught it (``signoff run signoff/cgab_core.toml --only lvs``), and the extracted
  runs made with it read 0.1 dB less noise at slow hot, since M4 was off. M4 keeps 2 um fingers, and
  M4r (1 um) is half a finger. LVS is now run after each change of a size.
- vbp pull-down in triode. With M2 at 16 um, vbp fell to 0.14 V at slow hot and mvc sat 410 mV
  into triode. M2 at 26 um puts vbp at 0.24 V, and mvc is twice as wide with two thirds of its old
  degeneration.
- Replica loop margin. The lighter degeneration of mvc and the 100 uA in M2 at fast cold raised
  the loop's gain by 6 dB, and the margin fell to 30 degrees at fast cold. A 20 x 20 um vbp
  capacitor (against 30 x 30 um), which moves the vbp pole up, and a 70 x 70 um compensation
  capacitor brought it to 68, 78, 61 and 70 degrees at typical, slow hot, fast cold and slow cold
  (replica_loop, sign-off tool's sim, revision d655fbe). With the replica's M2 at a core M2's size
  (the planted fault) the margin falls to 35 degrees at fast cold, so the fault is still caught.
- Amplifier output in triode. The wider pull-down needs only 0.19 V on its gate at ff, 1.08 V,
  125 C, which put the amplifier's output NMOS 29 mV into triode there (op_table at that
  crossing). The output mirror is now 4 um wide against 1 um.
- Floating dummy resistors in the redrawn core. The explicit script first shorted each dummy
  strip over its own body and tied it to nothing, and the core bench's calibration transient then
  found no operating point at slow 125 C and fast -40 C (singular matrix at a dummy's node, which
  only capacitors reach). Each dummy now ties to a bias net (vg1, vbias) or to vss.
- Stale wire loads in the core schematic. After the explicit drawing, the schematic still carried
  the first estimates (27 fF on each input for C2's plate, 5 fF of wiring on each boost node and
  3 fF on each M1 gate, against 13, 14 and 12 fF extracted). They now follow the drawing's
  extracted plates and wiring (layout/wiring.py). Only plain ngspice runs of the schematic see
  them, since the sign-off simulates the extracted core and its ``--schematic`` runs take the copy
  without wire loads.
- Self-cascode noise. The first tail unit (6/1 um under 4/0.5 um) ran its upper device near weak
  inversion. At 2.45 GHz the upper device's gate capacitance shorts the node between the two
  devices, so the lower device no longer degenerates it and both devices' noise reaches the input
  node. The tails' share of F - 1 rose from 0.343 to 0.445 at typical. The upper device now runs
  at the single device's density (2 um a unit).
- Tail spread from a small reference. With one unit as the reference, the threshold mismatch of
  its 1 um2 upper device passed almost whole to the tails (6.5% sigma at fast cold against 5.7%
  for the single device). Its upper device is now four unit devices in series-parallel (3.3%).
- Reference drift. A 3.5/2 um upper device on the reference cut the spread to 2.6%, but its long
  channel drifts apart from the 0.5 um units over temperature, and the tails moved from +15% at
  typical to -21% at slow cold against the single devices.
- Input node moved by the feed reference. A one-unit feed reference for vbq carried 2 to 9% less
  than the former single device, differently at each corner. The input node fell by up to 15 mV
  at fast cold, and with the diode narrowed to fit typical the vg1 feed went 2 mV into triode at
  slow hot. The feed reference now copies the reference, and the vbq diode and the DAC's return
  leg were set at slow hot and slow cold.
- A flat DAC unit drawn from vg1 moves the VG1 replica's current by about 1 uA at each end of the
  temperature range, about 10 mV at the input node, where slow hot and slow cold have almost no
  margin. xmci returns the CTAT share of the draw into vg1.
- Void top-deck runs. ``meas tran ... avg`` of an expression of two node voltages is refused by
  ngspice ("no such vector"), and every run of the top deck was void. The deck now forms the
  difference with ``let`` first.
- Mismatch draws moved by a bench device. The bench copy of M2's degeneration resistor, placed
  ahead of the circuit in the top deck, shifted every mismatch draw, and the fast-cold samples read
  15.96, 13.47, 15.98, 14.08 and 14.91 dB against the sign-off run's 14.79, 14.24, 16.13, 15.20 and
  14.18 dB on the same circuit. After the circuit, the copy leaves the draws as they were.
