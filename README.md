# katcgboost

katcgboost is an inductorless, fully differential 2.45 GHz low-noise amplifier for the IEEE 802.15.4
receiver of a wireless microcontroller, on IHP SG13G2. It is the common-gate active-boost (CGAB)
LNA of "A Low Power Inductorless LNA With Double Gm Enhancement in 130 nm CMOS": a common-gate
main stage whose gate swing is boosted by a second, capacitively cross-coupled common-gate stage,
with a neutralizing capacitor between the two stages' outputs. A one-shot successive-approximation
calibration at reset release centres the output common mode on a 0.6 V target. Every circuit is
hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors. The
calibration logic is SystemVerilog, synthesised onto the kit's standard cells and simulated at
transistor level with the analog blocks.

```
            vdd                                  vdd
             |                                    |
   inp ---+--+-- M3 gates (C2, cross) --+    M2 loads, R1, Rcm ---- outp
          |      boost stage M3, M4 ----+--- Cc ---> M1 gates       outn
   inn ---+      boost nodes v3p/v3n ---+--- C4 ---> outp/outn        |
          |                                 main stage M1 -----------+
      tail_mirror (iref, replica)                                     |
          |  vg1 replica, vbp, DAC feed                    sense resistors
          |                                                           |
      bias_dac (5 bit, RB) <--- code[4:0] <--- sar_cal <--- cm_comparator <- vcm_ref
                                              clk, rst_n       (StrongARM)
```

## Results

The CGAB core is drawn and every row below is judged on the extracted core, with the other blocks
on transistors. The figures are from the sign-off run of CI on a clean clone of revision 0d07db9
(`signoff run signoff/katcgboost.toml`, whose last line was SIGNOFF OPEN, with only the rows on
the pending list failing); `signoff run signoff/cgab_core.toml` ended SIGNOFF PASS in the same run
(core gain 16.42 to 19.76 dB, both planted faults of the drawing caught). Rows not met stand in
`signoff/pending`.

| Row | Limit | Typical | Worst corner | Run |
|---|---|---|---|---|
| Whole circuit, transient gain after calibration | at least 15 dB | 18.31 dB | 16.36 dB, fast -40 C | top deck |
| The same, 5 mismatch samples a corner | at least 15 dB | 18.20 dB, sample 3 | 16.24 dB, fast -40 C sample 2 | top deck |
| Differential gain at 2.45 GHz | at least 15 dB | 18.40 dB | 16.42 dB, fast -40 C | rf bench |
| Noise figure against 100 ohm at 290 K | at most 5.5 dB | 5.59 dB | 6.13 dB, slow 125 C | rf bench (not met) |
| Worst S11, 2.40 to 2.50 GHz | at most -8 dB | -16.3 dB | -13.1 dB, slow 125 C | rf bench |
| Least Rollett k, five C4 values | at least 1 | 4.19 | 3.40, slow 125 C | rf bench |
| Output common mode after calibration, 5 samples a corner | at most 25 mV | 8.3 mV | 9.8 mV, fast -40 C sample 5 | top deck |
| Cycles from reset release to done | at most 32 | 12 | 12 | top deck |
| Supply power | at most 2.0 mW | 1.94 mW | (typical only) | top deck |
| Start-up of the bias, 1 us supply ramp | at most 5 us | 0.74 us | 1.91 us, slow -40 C | top deck |
| Gain spread over the corners (goal) | at most 3 dB | | 3.34 dB | rf bench (not met) |
| Model against transistors at 2.45 GHz | at most 1 dB | 0.039 dB | 0.042 dB, slow 125 C | model bench |
| IIP3, model estimate (pessimistic, see the design notes) | (printed) | -13.0 dBm | -18.1 dBm, slow 125 C | model bench |
| Common-mode loop gain through Cc | at most 0.5 | 0.36 | 0.38, slow -40 C | loop-gain bench |
| Replica loop phase margin | at least 45 deg | 66.3 deg | 59.2 deg, fast -40 C | replica loop bench |
| Reset test, co-simulation, routing violations | 0 each | 0, 0, 0 | | reset, cosim, flow |
| Slack of sar_cal, slow and fast, 5% derate | at least 0 ns | 0.265 and 0.050 ns | | flow |

The noise figure at the typical and slow hot corners and the gain spread are not met (see
`signoff/pending` and `doc/design_notes.rst`). The datasheet is `doc/datasheet.md`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, ground |
| inp, inn | in | RF input, 100 ohm differential, biased inside (the source is AC-coupled) |
| outp, outn | out | RF output, 50 fF load a side, common mode 0.6 V after calibration |
| iref | in | 10 uA reference current proportional to absolute temperature, sunk by the tail mirror |
| vcm_ref | in | 0.6 V common-mode target |
| clk | in | 4 MHz clock |
| rst_n | in | active low. Hold it low for at least 5 us after power-up. Its release starts the calibration. |
| done | out | high once the code is held |
| code[4:0] | out | calibrated DAC code, for test |

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command of this machine, which judges every
row of the specification and prints the verdict as its last line), ngspice 45 with the kit's OSDI
models, Yosys with `read_slang`, `tclsh` 8.6 with tcllib, Magic and KLayout for the layout of the
core, OpenVAF for the model, Icarus Verilog and Verilator for the logic benches, and OpenROAD with
its flow scripts under `FLOW_HOME` for the flow of sar_cal. The kit is found under `PDK_ROOT`
(default `/opt/pdk`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

    make signoff    # installs tcllib if missing, builds the logic netlist and the core layout, then signoff run on each configuration
    make test       # installs tcllib if missing, then the tcltest suite of the measurement scripts

`bash .ci/run` runs both from a clean clone and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level `katcgboost.sp` |
| rtl/ | `sar_cal.sv`, the successive-approximation search |
| scripts/ | synthesis and netlist scripts, the raw-file reader, S-parameter, Rollett k and noise extraction |
| benches/ | the top deck, the rf command bench and the block benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest suite, with its own cases in tests/cases/ |
| layout/ | the Magic Tcl script of the core, its EXTBlock step, picture and wiring scripts |
| model/ | the Verilog-A model, compiled by OpenVAF in the build |
| flow/ | the OpenROAD flow script of sar_cal on the kit's stock flow |
| doc/ | design notes, the design review and the generated layout picture |
