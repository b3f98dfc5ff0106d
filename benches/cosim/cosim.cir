* katcgboost co-simulation of sar_cal around the model
* Written per case by benches/cosim.tcl, which fills in the @ fields.

* SUPPLY AND REFERENCES
vdd vdd 0 1.2
vref ref_source 0 0.6
rref ref_source vcm_ref 1k
rinp inp 0 50
rinn inn 0 50
cloadp outp 0 50f
cloadn outn 0 50f

* MODEL
* each case's values go on the model line, which serves instance and model parameters alike
ndut vdd 0 inp inn outp outn vcm_ref code4 code3 code2 code1 code0 above katcgboost
.model katcgboost katcgboost_model cm_mid=@CM_MID@ cm_step=@CM_STEP@ cmp_offset=@CMP_OFFSET@

* CLOCK AND RESET
* 4 MHz with the first rising edge at 100 ns; reset released between edges
vclk clk_source 0 pulse(0 1.2 99.5n 1n 1n 124n 250n)
vrst rst_source 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ 1.2)
ain [clk_source rst_source above] [clk rst_n above_comparator] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6

* COMPARATOR LATCH
* The model's comparator is continuous; the bench latches it on the rising edge of cmp_clk, as
* the comparator's own latch does, so the logic must clock it before each decision.
alatch above_comparator cmp_clk_d null null above_latched null latch
.model latch d_dff ic=0

* LOGIC
alogic [clk rst_n above_latched] [code4_d code3_d code2_d code1_d code0_d done_d cmp_clk_d] logic
.model logic d_cosim simulation="@LIBRARY@"

aout [code4_d code3_d code2_d code1_d code0_d done_d cmp_clk_d] [code4 code3 code2 code1 code0 done cmp_clk] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

.control
tran 2n @STOP@ 0 5n
write @RAW@ v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(cmp_clk)
quit
.endc
.end
