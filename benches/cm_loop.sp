katcgboost common-mode loop: a common-mode kick at the inputs with the source floating

.include spice/katcgboost.sp
.include benches/held_bias.inc
.include benches/code16.inc

.param vdd=1.2
.param tkick=300n

* KICK
* 20 uA for 2 ns into both inputs, so only the common mode is excited
ikp 0 inp pwl(0 0 {tkick} 0 {tkick+0.1n} 20u {tkick+2n} 20u {tkick+2.1n} 0)
ikn 0 inn pwl(0 0 {tkick} 0 {tkick+0.1n} 20u {tkick+2n} 20u {tkick+2.1n} 0)

xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog

.control
save v(inp) v(inn) v(xdut.xcore.v3p) v(xdut.xcore.v3n) v(outp) v(outn)
tran 0.1n 800n 0 0.2n
let boost_cm = (v(xdut.xcore.v3p) + v(xdut.xcore.v3n))/2
let input_cm = (v(inp) + v(inn))/2
meas tran boost_rest avg boost_cm from=250n to=300n
let boost_dev = abs(boost_cm - boost_rest)
meas tran kick_peak max boost_dev from=300n to=350n
meas tran late_peak max boost_dev from=500n to=800n
meas tran input_peak max input_cm from=300n to=350n
let cm_decay = late_peak/kick_peak
let kick_peak_mv = 1000*kick_peak
echo "kick_peak_mv = $&kick_peak_mv"
echo "cm_decay = $&cm_decay"
.endc
.end
