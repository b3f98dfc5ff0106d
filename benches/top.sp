* katcgboost top: power-up, calibration by the logic, quiet window, 2.45 GHz tone

.include spice/katcgboost.sp

.param vdd=1.2
.param tclk=250n
.param trel=8.0625u
.param tq0=16.5u tq1=17.5u
.param ttone=17.5u tend=17.6u
.param vtone=2.828m

.include benches/stimulus.inc

* RF SOURCE
* floating 100 ohm source, AC-coupled, common mode open but for 1 Gohm
vrf sp sn sin(0 {vtone} 2.45g {ttone} 0)
rsp sp ap 50
rsn sn an 50
rfp sp 0 1g
rfn sn 0 1g
ccp ap inp 10p
ccn an inn 10p
* breakpoints every 40 ps (ten a carrier period) during the tone only; 25 ps moved the gain by
* 0.07 dB and cost 35 s more
vgrid grid 0 pulse(0 1 {ttone} 40p 40p 40p 160p)
rgrid grid 0 1k

* LOAD
* 50 fF a side stands for the mixer
clp outp 0 50f
cln outn 0 50f
cdone done 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f

xdut vdd 0 inp inn outp outn iref vcm_ref clk rst_n done code4 code3 code2 code1 code0 katcgboost

* M2 CURRENT
* A bench copy of M2's degeneration resistor, held at 0.1 V, turns the drop across rd into current.
* It stands after the circuit, so the circuit's mismatch draws stay those of the fixed seeds.
vrdref rdref 0 0.1
xrdref rdref 0 0 rppd w=4u l=2.1u b=0

.control
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(vcm_ref) v(done) v(rst_n) v(clk) i(vsup)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xanalog.sense)
+ v(xdut.xanalog.vb) v(xdut.xanalog.vbp) v(xdut.xanalog.vg1) v(xdut.xanalog.vbias)
+ v(xdut.xanalog.xcore.s2p) v(xdut.xanalog.xcore.s2n) i(vrdref)
tran 10n 17.6u 0 10n
let vdd_final = v(vdd)[length(v(vdd))-1]
meas tran t90 when v(vdd)=0.9*vdd_final rise=1
meas tran t_rel when v(rst_n)=0.5*vdd_final rise=1
meas tran t_done when v(done)=0.5*vdd_final rise=1

* TONE
let vin_d = v(inp) - v(inn)
let vout_d = v(outp) - v(outn)
meas tran vin_pp pp vin_d from=17.56u to=17.6u
meas tran vout_pp pp vout_d from=17.56u to=17.6u
let gain_db = 20*log10(vout_pp/vin_pp)

* BEFORE CALIBRATION
* the logic holds mid-scale from power-up until reset release
let vocm = (v(outp)+v(outn))/2
meas tran vocm_mid avg vocm from=7.5u to=8u
meas tran vref_mid avg v(vcm_ref) from=7.5u to=8u
let cm_before_mv = 1000*abs(vocm_mid - vref_mid)

* QUIET WINDOW
meas tran vocm_avg avg vocm from=16.5u to=17.5u
meas tran vref_avg avg v(vcm_ref) from=16.5u to=17.5u
meas tran ripple_diff pp vout_d from=16.5u to=17.5u
meas tran ripple_cm pp vocm from=16.5u to=17.5u
meas tran isup avg i(vsup) from=16.5u to=17.5u
let vrdp = v(vdd) - v(xdut.xanalog.xcore.s2p)
let vrdn = v(vdd) - v(xdut.xanalog.xcore.s2n)
meas tran drop_m2p avg vrdp from=16.5u to=17.5u
meas tran drop_m2n avg vrdn from=16.5u to=17.5u
meas tran irdref avg i(vrdref) from=16.5u to=17.5u
let cm_error_mv = 1000*abs(vocm_avg - vref_avg)
let ripple_mv = 500*(ripple_diff + ripple_cm + abs(ripple_diff - ripple_cm))
let power_mw = -1000*isup*vdd_final
let cal_cycles = ceil((t_done - t_rel)/250n)
let drop_m2 = (drop_m2p + drop_m2n - abs(drop_m2p - drop_m2n))/2
let m2_least_ua = -1e6*drop_m2*irdref/0.1

* START-UP
meas tran vb_rel find v(xdut.xanalog.vb) at=8u
meas tran vbp_rel find v(xdut.xanalog.vbp) at=8u
meas tran vg1_rel find v(xdut.xanalog.vg1) at=8u
let dev_vb = abs(v(xdut.xanalog.vb)/vb_rel - 1)
let dev_vbp = abs((vdd_final - v(xdut.xanalog.vbp))/(vdd_final - vbp_rel) - 1)
let dev_vg1 = abs(v(xdut.xanalog.vg1)/vg1_rel - 1)
let dev_two = (dev_vb + dev_vbp + abs(dev_vb - dev_vbp))/2
let dev_all = (dev_two + dev_vg1 + abs(dev_two - dev_vg1))/2
* judged ahead of reset release only, since the code moves the bias legs after it
let dev_bias = dev_all*(time lt 8u)
meas tran t_bias when dev_bias=0.02 fall=last
let startup_us = 0.5e6*(t_bias - t90 + abs(t_bias - t90))

meas tran code4_end find v(code4) at=17.5u
meas tran code3_end find v(code3) at=17.5u
meas tran code2_end find v(code2) at=17.5u
meas tran code1_end find v(code1) at=17.5u
meas tran code0_end find v(code0) at=17.5u
let code_final = (16*code4_end + 8*code3_end + 4*code2_end + 2*code1_end + code0_end)/vdd_final
echo "gain_db = $&gain_db"
echo "cm_error_mv = $&cm_error_mv"
echo "cm_before_mv = $&cm_before_mv"
echo "cal_cycles = $&cal_cycles"
echo "power_mw = $&power_mw"
echo "startup_us = $&startup_us"
echo "ripple_mv = $&ripple_mv"
echo "m2_least_ua = $&m2_least_ua"
let ripple_cm_mv = 1000*ripple_cm
echo "ripple_cm_mv = $&ripple_cm_mv"
echo "code = $&code_final"
echo "vocm_v = $&vocm_avg"
.endc
.end
