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
      tail_mirror (cascoded, iref)                                    |
          |  vg1 replica, vbp, DAC feed                    sense resistors
          |                                                           |
      bias_dac (5 bit, RB) <--- code[4:0] <--- sar_cal <--- cm_comparator <- vcm_ref
                                              clk, rst_n       (StrongARM)
```

## Results

Every figure is from the schematic with estimated wire loads (no layout is extracted yet), from
one `signoff run signoff/katcgboost.toml` of this revision. The top deck is the whole circuit in
transient with the logic acting; the rf bench calibrates, holds the code with tie cells and runs
`.ac` and `.noise`. Rows that are not met at every corner stand in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Run |
|---|---|---|---|---|
| Whole-circuit transient gain at 2.45 GHz | at least 15 dB | 19.6 dB | 3.6 dB, slow 125 C | top deck |
| Differential gain at 2.45 GHz | at least 15 dB | 19.7 dB | 3.7 dB, slow 125 C | rf bench |
| Noise figure against 100 ohm at 290 K | at most 5.5 dB | 5.10 dB | 9.6 dB, slow 125 C | rf bench |
| Worst S11, 2.40 to 2.50 GHz | at most -8 dB | -19.0 dB | -2.2 dB, slow 125 C | rf bench |
| Least Rollett k, 0.1 to 10 GHz, five C4 values | above 1 | 4.29 | 1.65, slow 125 C | rf bench |
| Output common mode from target after calibration | at most 25 mV | 4.4 mV | 357 mV, slow 125 C | top deck |
| Cycles from reset release to done | at most 32 | 12 | 12 | top deck |
| Supply power | at most 2.0 mW | 1.74 mW | (typical only) | top deck |
| Start-up of the bias legs | at most 5 us | 0.07 us | 0.10 us, fast -40 C | top deck |
| Output ripple in the quiet window | at most 5 mV | below 0.001 mV | below 0.001 mV | top deck |

The slow, hot corner (ss, 1.08 V, 125 C) is not yet closed: M1 and M3 leave saturation and the
calibration cannot reach the target there. At fast and cold the DAC runs out of range (code 31).
The other corners meet every row run so far.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, ground |
| inp, inn | in | RF input, 100 ohm differential, biased inside (the source is AC-coupled) |
| outp, outn | out | RF output, 50 fF load a side, common mode 0.6 V after calibration |
| iref | in | 10 uA reference current proportional to absolute temperature, sunk by the tail mirror |
| vcm_ref | in | 0.6 V common-mode target |
| clk | in | 4 MHz clock |
| rst_n | in | active low; its release starts the calibration |
| done | out | high once the code is held |
| code[4:0] | out | calibrated DAC code, for test |

## Set-up and use

The project needs, on PATH: `signoff` (the sign-off command of this machine, which judges every
row of the specification and prints the verdict as its last line), ngspice 45 with the kit's OSDI
models, Yosys with `read_slang`, and `tclsh` 8.6 with tcllib. The kit is found under `PDK_ROOT`
(default `/opt/pdk`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

    make signoff    # installs tcllib if missing, builds the logic netlist, then signoff run on each configuration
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
| doc/ | design notes and the design review |
