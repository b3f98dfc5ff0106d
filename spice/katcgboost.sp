.subckt katcgboost_analog vdd vss inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0
+ cmp_clk above

* ANALOG
xcore vdd vss inp inn outp outn vg1 vbias vbp sense cgab_core
xtail vdd vss iref vcm_ref inp inn vg1 vbp idac tail_mirror
xdac vdd vss idac vg1 vbias b4 b3 b2 b1 b0 b4n b3n b2n b1n b0n bias_dac
xcmp vdd vss sense vcm_ref cmp_clk above cm_comparator

* DAC DRIVERS
xi4 b4n code4 vdd vss sg13g2_inv_1
xb4 b4 b4n vdd vss sg13g2_inv_1
xi3 b3n code3 vdd vss sg13g2_inv_1
xb3 b3 b3n vdd vss sg13g2_inv_1
xi2 b2n code2 vdd vss sg13g2_inv_1
xb2 b2 b2n vdd vss sg13g2_inv_1
xi1 b1n code1 vdd vss sg13g2_inv_1
xb1 b1 b1n vdd vss sg13g2_inv_1
xi0 b0n code0 vdd vss sg13g2_inv_1
xb0 b0 b0n vdd vss sg13g2_inv_1

* WIRE LOADS
xwsen sense vss cparasitic c=10f
xwabv above vss cparasitic c=5f
xwcck cmp_clk vss cparasitic c=5f
xwc4 code4 vss cparasitic c=5f
xwc3 code3 vss cparasitic c=5f
xwc2 code2 vss cparasitic c=5f
xwc1 code1 vss cparasitic c=5f
xwc0 code0 vss cparasitic c=5f
xwb4 b4 vss cparasitic c=8f
xwb3 b3 vss cparasitic c=8f
xwb2 b2 vss cparasitic c=8f
xwb1 b1 vss cparasitic c=8f
xwb0 b0 vss cparasitic c=8f
xwn4 b4n vss cparasitic c=8f
xwn3 b3n vss cparasitic c=8f
xwn2 b2n vss cparasitic c=8f
xwn1 b1n vss cparasitic c=8f
xwn0 b0n vss cparasitic c=8f
.ends katcgboost_analog

.subckt katcgboost vdd vss inp inn outp outn iref vcm_ref clk rst_n done code4 code3 code2 code1 code0
xanalog vdd vss inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above
+ katcgboost_analog
xlogic vdd vss clk rst_n above code4 code3 code2 code1 code0 done cmp_clk sar_cal
.ends katcgboost

.include build/sar_cal/sar_cal.sp
