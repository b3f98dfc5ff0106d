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
- The tails are single devices (128/0.5 um). The cascode of the specification's tail mirror did
  not fit at slow hot, see `Tail cascode`_.
- The reference diode sits on the iref pin and the tails take vb through rin and a MIM to ground.
  vbp is decoupled to vdd, the vg1 feed PMOS has no degeneration, and vg1 has no MIM to ground.
- A 3.6 kohm resistor beside each M2 carries part of the output current, because it is quieter
  than M2 for the same current.
- C2 is 30 x 30 um and Cc 25 x 25 um, so the M3 gates and M1 gates take most of their drive.

Operating point over the corners
--------------------------------

``benches/op_table.sp`` prints each device and the margin above each floor of the plan (tails
50 mV above vdss, M1, M3 and M2 100 mV, the vg1 feed saturated with vg1 at most VDD - 0.15 V,
boost nodes above 0.5 V, every replica and amplifier device saturated). All figures are in mV
above the floor, from the sign-off tool's sim of that bench with ``--schematic`` at code 16.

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
     - 3.5
   * - M1 / M3 / M2 margin
     - 93 / 345 / 309
     - 15 / 58 / 66
     - 142 / 600 / 517
     - 200 / 391 / 216
   * - M2 degeneration / vdss
     - 29 / 168
     - 66 / 250
     - 6 / 107
     - 26 / 136
   * - Replica and amplifier devices
     - 86
     - 65
     - 92
     - 52
   * - vg1 feed / vg1 below VDD - 0.15 V
     - 262 / 248
     - 8.6 / 36
     - 485 / 446
     - 182 / 137
   * - Boost node above 0.5 V
     - 333
     - 123
     - 538
     - 281
   * - Input node (V)
     - 0.246
     - 0.293
     - 0.217
     - 0.179
   * - Supply power, DC (mW)
     - 1.90
     - 2.25
     - 1.76
     - 1.30

Every device is saturated at every corner. M1 at slow hot (15 mV above its 100 mV floor) and the
tails at slow cold (3.5 mV above their 50 mV floor) are the tightest, and the vg1 feed at slow
hot keeps 8.6 mV.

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
the vbp diode through a degenerated NMOS. Its dominant pole is the 3.75 pF MIM on its control
node. ``benches/replica_loop.sp`` opens the loop at the amplifier input by double injection and
steps vcm_ref by 10 mV in a closed copy. Row ``replica_loop_stability`` holds the phase margin to
at least 45 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC loop gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
     - Step overshoot (%)
   * - tt, 1.20 V, 25 C
     - 37.9
     - 1.65
     - 70.7
     - 0.68
   * - ss, 1.08 V, 125 C
     - 35.6
     - 1.05
     - 79.5
     - 0
   * - ff, 1.32 V, -40 C
     - 35.6
     - 1.51
     - 60.4
     - 9.1
   * - ss, 1.08 V, -40 C
     - 39.9
     - 1.34
     - 73.8
     - 0.02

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

Noise
-----

The rf bench writes the integrated noise of every device from ``.noise`` over 2.40 to 2.50 GHz
and ``scripts/noise_table.tcl`` turns it into F - 1 terms, with the source resistors held at
290 K. Shares of F - 1 on the second circuit (sign-off tool's sim of the rf bench, schematic):

.. list-table::
   :header-rows: 1

   * - Device
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
   * - M3
     - 0.53
     - 0.63
   * - M1
     - 0.51
     - 0.57
   * - M2
     - 0.46
     - 0.51
   * - Tail
     - 0.34
     - 0.44
   * - rv (boost-node resistors)
     - 0.31
     - 0.36
   * - M2 degeneration
     - 0.16
     - 0.24
   * - Resistor beside M2
     - 0.08
     - 0.07
   * - R1
     - 0.07
     - 0.07
   * - M4 and its degeneration
     - 0.04
     - 0.17
   * - rg1, R3 and the rest
     - 0.04
     - 0.05
   * - Total F - 1 (NF)
     - 2.54 (5.49 dB)
     - 3.11 (6.14 dB)

The noise figure is met at three corners and missed at slow hot, where 5.5 dB needs F - 1 of
about 2.55. The second circuit spends more current in the replica and the amplifier (about
0.1 mW) and is 0.4 dB worse than the first at typical. Three attempts at slow hot, each run
through the rf bench at typical and slow hot:

1. C2 and Cc larger (30 x 30 and 25 x 25 um): about -0.1 dB.
2. A resistor beside each M2 with M2 at 0.25 um, and a smaller C4: about -0.05 dB at typical,
   nothing at hot.
3. M4 degenerated: -0.07 dB at hot.

Resistor tails (+0.35 dB at hot), M3 at 96 um (+0.1 dB), M1 at 32 um (+0.14 dB) and rv at 0.85 or
1.2 kohm (flat) made it worse or did nothing. A 25% larger tail gave about -0.2 dB on a quick
bench, and the 2.0 mW limit leaves about 0.08 mW. Closing the row needs a structural change (a
quieter tail or a smaller replica), not sizing.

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

``layout/cgab_core.tcl`` draws the core in Magic from the kit's generators, and ``make layout``
writes the GDS under build/ and ``doc/cgab_core_layout.png`` (generated by
``layout/snapshot.py``). Each transistor is two multi-finger units a side in ABBA order with
dummies at the row ends, drains and sources join on short metal2 straps, and the rows are split at
the MIM axis. The resistor pairs are interleaved with dummy strips, and C2, Cc and C4 are mirrored
about the axis. The core is 104.6 x 95.0 um in its third drawing (110.9 x 111.9 um in the second). ``signoff run signoff/cgab_core.toml`` on the drawn
core gave zero DRC errors, an LVS match and the layout fault caught.

Extracted wiring per net (``layout/wiring.py``, coupling included), first drawing against the
present one: outputs 48 to 51 fF against 21 to 23 fF, boost nodes 45 to 59 against 28 fF, inputs
60 to 71 against 33 to 34 fF. The core bench (extracted, calibrated code) gives 16.66, 18.09,
14.67 and 15.47 dB at typical, slow hot, fast cold and slow cold, against 18.12 dB at fast cold
on the schematic. The M1-gate nets to ground cost the most (about 0.25 dB a side at fast cold,
8 fF of it the Cc bottom plate). The rf bench on the extracted core at typical gives 16.66 dB,
NF 5.87 dB, S11 -18.1 dB and k 4.26.

The gain at 2.45 GHz is set by capacitance, not by the load resistors. The core's low-frequency
gain is 28.5 dB at fast -40 C, and the response falls at about 12 dB an octave near the tone,
because the boost nodes and the outputs each have a pole near 1 GHz. Deleting the extracted wiring
of one net group at a time from the fast -40 C core bench gave +1.2 dB for the outputs, +1.0 dB for
the boost nodes, +1.0 dB for the M1 gates (which load the boost nodes through Cc), +0.5 dB for the
inputs and +0.25 dB for the M2 sources and vbp. The largest single terms were the M1 gate to
ground (13.6 fF), the boost node to the same-side input (7.5 fF, which the boost gain multiplies)
and the output to the M2 source (4.7 fF).

The third drawing attacks those terms. It has one contact row a finger with split straps, source
straps in metal3 a layer away from the drain straps, p and n tracks kept apart on a 0.9 um pitch,
the gate pads joined in metal1 with one via, C4's bottom plates hung from the output tracks, the RF
tracks over the resistor bank reordered, and the MIMs 2 um apart. Wiring per net fell to 16 to
18 fF on the outputs, 22 fF on the boost nodes, 29 to 30 fF on the inputs and 26 to 27 fF on the M1
gates, and the area to 104.6 x 95.0 um. The core bench gives 17.21, 18.59, 15.26 and 16.07 dB at typical,
slow hot, fast cold and slow cold, with zero DRC errors, an LVS match and the layout fault caught
(``signoff run signoff/cgab_core.toml`` on that drawing). The gain row now holds at every corner.
The spread between slow hot and fast cold is 3.33 dB, against the 3 dB goal (3.42 dB on the second
drawing). It follows temperature more than process: slow -40 C gives 16.07 dB and slow 125 C
18.59 dB.

Magic extracts the body of every rppd strip as a node of its own, which holds the body's
capacitance and belongs to no device, so the extracted core has one floating net a strip (50 with
the dummies), which sign-off ties down with 1e15 ohm. No drawing choice removes them. With two
analog parts in one deck (the replica loop bench) the operating point failed at slow -40 C. Tying
those nets with 1e9 ohm did not help. The failure lies in the gate-bias chains vbias to rg3 to the
M3 gates and vg1 to rg1 to the M1 gates, whose far ends see only a gate and a MIM plate, and the
midpoints of the two-strip resistors make it worse (plain ngspice operating points on copies of
the sign-off's deck: a 1e12 ohm path on the M1 and M3 gates alone converges, as does the schematic
core). Drawing rg1 and rg3 as single 40 um strips converged without help (73.9 degrees of phase
margin) but cost about 0.4 dB of core gain, 14.84 dB at fast cold against 15 dB, and 12% more
area, so the drawing stays and the bench keeps a 1e12 ohm node shunt.

We extract capacitance only. One run with the sign-off tool's resistance extraction as well
(``parasitics = "rc"`` on the core, rf bench at typical, sign-off tool's sim on revision e592ae5
with the rf bench's net matching of 9b9a191) gave 14.68 dB of gain, 6.65 dB NF,
-25.5 dB S11 and k of 5.31, with the needed code at 0. A transient at mid-scale put the output
common mode at 0.44 V against 0.59 V with capacitance only, so most of the gain lost is the
operating point moving, since the replica in the tail mirror stays schematic. In that netlist
every device terminal sits 55 to 95 ohm from its net's port, mostly in contacts and vias (the
kit's Magic rules give 17 ohm a diffusion contact and 9 ohm a via1). Whether Magic applies those
figures per cut, and how much of it is real, is not settled (design review, R31).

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
