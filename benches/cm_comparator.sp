cm_comparator: decision delay, offset, kickback and supply current

.param vdd=1.2

* SUPPLIES
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vss vss 0 0

* SENSE NETWORK OF THE CORE
* Decisions at -1, +1, -1, -1, -1, +1 and +1 mV, then a ramp at 1 mV/us (0.25 mV a decision) for
* the offset. Each step comes 30 ns after a decision, so it settles for 220 ns before the next one.
Vcm cm 0 PWL(0 0.599 230n 0.599 231n 0.601 480n 0.601 481n 0.599 1230n 0.599 1231n 0.601
+ 1730n 0.601 1731n 0.595 11730n 0.605) AC 1
Xsense_p cm vsense vss rppd w=0.5u l=96u
Xsense_n cm vsense vss rppd w=0.5u l=96u
Xsense_cap vss vsense cap_cmim w=25.8u l=25.8u
Xsense_bottom vsense vss cparasitic c=6f

* TARGET
Vtarget target 0 0.6
Rtarget target vref 1k

* CLOCK
* Clocking stops after the decision at 11.70 us, and clk then stays low.
Vpulse clk_pulse 0 PULSE({vdd} 0 200n 0.2n 0.2n 124.8n 250n)
Bgate clk_drive 0 V = time < 11.83u ? v(clk_pulse) : v(vdig)
Rdrive clk_drive clk_in 100
Xclock clk clk_in vdig vss sg13g2_inv_1

* DEVICE UNDER TEST
xcmp vdd vss vsense vref clk above cm_comparator

* LOAD
Xload q q_n clk_in above vdig vdig vss sg13g2_dfrbp_1

.option method=gear reltol=1e-4
.save v(clk) v(above) v(vsense) v(vref) v(cm) v(q) v(vdd) i(Vdd) v(xcmp.gate_sense)

.control
set num_threads=1
tran 1n 12.5u

let half = 0.5*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
meas tran t_clk_up when v(clk)=$&half rise=2
meas tran t_clk_down when v(clk)=$&half rise=3
meas tran t_valid_rise when v(above)=$&high rise=1 from=450n
meas tran t_valid_fall when v(above)=$&low fall=1 from=700n
let delay_rise_ns = (t_valid_rise - t_clk_up)*1e9
let delay_fall_ns = (t_valid_fall - t_clk_down)*1e9
let delay_ns = 0.5*(delay_rise_ns + delay_fall_ns + abs(delay_rise_ns - delay_fall_ns))

meas tran t_flip when v(above)=$&half rise=1 from=2.0u
let edge = 200n + 250n*floor((t_flip - 200n)/250n)
let offset_signed_mv = (-5m + (edge - 1730n)*1e3 - 0.125m)*1e3
let offset_mv = abs(offset_signed_mv)

let kick = abs(v(vsense) - v(cm))
let kick_ref = abs(v(vref) - 0.6)
meas tran kick_a find kick at=949n
meas tran kick_b find kick at=1199n
meas tran kick_c find kick at=1699n
meas tran kick_peak max kick from=700n to=1220n
meas tran kick_ref_a find kick_ref at=949n
meas tran kick_ref_c find kick_ref at=1699n
meas tran kick_ref_peak max kick_ref from=700n to=1220n
let kick_ab = 0.5*(kick_a + kick_b + abs(kick_a - kick_b))
let kickback_mv = 0.5e3*(kick_ab + kick_c + abs(kick_ab - kick_c))
let kickback_peak_mv = 1e3*kick_peak
let kickback_ref_mv = 0.5e3*(kick_ref_a + kick_ref_c + abs(kick_ref_a - kick_ref_c))
let kickback_ref_peak_mv = 1e3*kick_ref_peak

meas tran stay_low max v(above) from=950n to=1070n
meas tran stay_high min v(above) from=1700n to=1820n
let glitch_low = stay_low
let glitch_high = v(vdd)[0] - stay_high
let glitch_mv = 0.5e3*(glitch_low + glitch_high + abs(glitch_low - glitch_high))

meas tran i_clocked avg i(Vdd) from=200n to=11.70u
meas tran i_hold avg i(Vdd) from=12.0u to=12.5u
let current_ua = -1e6*i_clocked
let hold_na = -1e9*i_hold

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
echo "kickback_mv = $&kickback_mv"
echo "kickback_peak_mv = $&kickback_peak_mv"
echo "kickback_ref_mv = $&kickback_ref_mv"
echo "kickback_ref_peak_mv = $&kickback_ref_peak_mv"
echo "glitch_mv = $&glitch_mv"
echo "current_ua = $&current_ua"
echo "hold_na = $&hold_na"

ac lin 1 2.45g 2.45g
let ripple_db = db(v(xcmp.gate_sense)/v(cm))
let filter_db = db(v(xcmp.gate_sense)/v(vsense))
echo "ripple_db = $&ripple_db"
echo "filter_db = $&filter_db"
.endc

.end
