katcgboost replica loop: loop gain of the vbp amplifier around the half-core replica, and a vcm_ref step

.include spice/katcgboost.sp

* With two analog parts in one deck the operating point failed at slow -40 C on the extracted core,
* in the gate-bias chains of M1 and M3, whose far ends see only a gate and a MIM plate. A 1e12 ohm
* shunt on every node (1 pA a volt) lets it converge.
.option rshunt=1e12

* SUPPLY AND REFERENCES
* vcm_ref steps by 10 mV at 2 us through 1 kohm, for the overshoot of the closed loop
vsup vdd 0 {vdd}
biref vdd iref i={10u*(temper+273.15)/298.15}
biropen vdd iropen i={10u*(temper+273.15)/298.15}
vref ref 0 pwl(0 0.6 2u 0.6 2.001u 0.61)
rref ref vcm_ref 1k

* SOURCE AND LOAD
* floating 100 ohm source at rest, AC-coupled, common mode open but for 1 Gohm, and 50 fF a side
.subckt source_and_load inp inn outp outn
vrf sp sn dc 0
rsp sp ap 50
rsn sn an 50
rfp sp 0 1g
rfn sn 0 1g
ccp ap inp 10p
ccn an inn 10p
clp outp 0 50f
cln outn 0 50f
.ends source_and_load

* CLOSED LOOP
* The whole analog part at code 16, for the vcm_ref step.
.include benches/code16.inc
xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog
xenv inp inn outp outn source_and_load

* OPENED LOOP
* A second analog part with the tail mirror and the vbp amplifier as separate instances, so the loop
* can be opened between the replica output and the amplifier input.
xcore vdd 0 inpo inno outpo outno vg1o vbiaso vbpo senseo cgab_core
xtailo vdd 0 iropen inpo inno vg1o vbpo idaco vbo outr tail_mirror
xamp vdd 0 vbo ampin vcm_ref vbpo vbp_amplifier
xdac vdd 0 idaco vg1o vbiaso b4 b3 b2 b1 b0 b4n b3n b2n b1n b0n bias_dac
xcmp vdd 0 senseo vcm_ref cmpo_clk aboveo cm_comparator
xenvo inpo inno outpo outno source_and_load
xopen4 b4 vdd 0 sg13g2_tiehi
xopen3 b3 vdd 0 sg13g2_tielo
xopen2 b2 vdd 0 sg13g2_tielo
xopen1 b1 vdd 0 sg13g2_tielo
xopen0 b0 vdd 0 sg13g2_tielo
xopenn4 b4n vdd 0 sg13g2_tielo
xopenn3 b3n vdd 0 sg13g2_tiehi
xopenn2 b2n vdd 0 sg13g2_tiehi
xopenn1 b1n vdd 0 sg13g2_tiehi
xopenn0 b0n vdd 0 sg13g2_tiehi
xtcko cmpo_clk vdd 0 sg13g2_tielo

* LOOP PROBE
* Series voltage and shunt current injection at the amplifier input. Both are zero at DC, so
* the operating point is that of the closed loop.
vprobe outr ampin dc 0 ac 0
iprobe 0 ampin dc 0 ac 0

.control
save v(outr) v(ampin) i(vprobe) v(xdut.outr)

* VOLTAGE INJECTION
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1 1g
let vdrive = v(outr)
let vload = v(ampin)
set voltage_run = $curplot

* CURRENT INJECTION
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let iprobe_run = i(vprobe)

* LOOP GAIN
* Middlebrook's double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2), positive at DC for negative
* feedback, with Ti from the current that the replica side returns through vprobe.
let tv = -{$voltage_run}.vdrive/{$voltage_run}.vload
let ti = -iprobe_run/(iprobe_run + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_real = real(loop)
meas ac replica_dc_gain_db find loop_db at=10
meas ac replica_dc_real find loop_real at=10

* PHASE MARGIN
* A loop of negative feedback starts at 0 degrees, and its margin is 180 degrees plus its phase
* where its gain falls through one. A loop that is positive at DC (real part below zero at 10 Hz)
* latches instead of settling, so its margin is printed as 0.
echo "replica_dc_gain_db = $&replica_dc_gain_db"
let replica_pm_deg = 0
if replica_dc_real gt 0
  meas ac replica_ugf_hz when loop_db=0 fall=1
  meas ac ugf_deg find loop_deg at=replica_ugf_hz
  let replica_pm_deg = 180 + ugf_deg
  echo "replica_ugf_hz = $&replica_ugf_hz"
else
  echo "note: the replica loop is positive at DC"
end
echo "replica_pm_deg = $&replica_pm_deg"

* STEP
tran 2n 6u
meas tran outr_before avg v(xdut.outr) from=1.5u to=2u
meas tran outr_after avg v(xdut.outr) from=5.5u to=6u
meas tran outr_peak max v(xdut.outr) from=2u to=5.5u
let replica_step_mv = 1000*(outr_after - outr_before)
echo "replica_step_mv = $&replica_step_mv"
* the overshoot is of a step that the loop follows; a latched loop moves less than 1 mV of 10
if abs(replica_step_mv) gt 1
  let replica_overshoot_pct = 100*(outr_peak - outr_after)/(outr_after - outr_before)
  echo "replica_overshoot_pct = $&replica_overshoot_pct"
else
  echo "note: the replica output did not follow the vcm_ref step"
end
.endc
.end
