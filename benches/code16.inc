* CODE 16 HELD BY TIE CELLS
xt4 code4 vdd 0 sg13g2_tiehi
xt3 code3 vdd 0 sg13g2_tielo
xt2 code2 vdd 0 sg13g2_tielo
xt1 code1 vdd 0 sg13g2_tielo
xt0 code0 vdd 0 sg13g2_tielo
