.subckt vbp_amplifier vdd vss vb sense ref vbp

* AMPLIFIER ON VBP
* The amplifier sets the current of the diode on vbp through mvc, so vbp can sit as low as the
* slow hot corner needs. Both pair drains sit on diodes, because the pair's threshold moves with
* its drain voltage by about 9 mV at 2 um. The pair is degenerated and cn sets the dominant pole.
xmat nat vb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xraa nat saa vss rppd w=0.5u l=20u b=0
xrab nat sab vss rppd w=0.5u l=20u b=0
xmaa nad sense saa vss sg13_lv_nmos w=4u l=2u ng=1
xmab nbd ref sab vss sg13_lv_nmos w=4u l=2u ng=1
xmla nad nad vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmlb nbd nbd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmlc nctl nbd vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmld ne nad vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmne ne ne vss vss sg13_lv_nmos w=1u l=2u ng=1
xmnf nctl ne vss vss sg13_lv_nmos w=1u l=2u ng=1
xcn nctl vss cap_cmim w=70u l=70u ; 6.6% overshoot at fast cold; the pull-down gains more than it did at 15 um of rvc
xmvc vbp nctl svc vss sg13_lv_nmos w=16u l=1u ng=4 ; wide and lightly degenerated, saturated with vbp at 0.24 V at slow hot
xrvc svc vss vss rppd w=0.5u l=10u b=0
xmpd vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=0.4u ng=1 ; at M2's density, so its current stays near 6 to 14 uA
xcbp vdd vbp cap_cmim w=20u l=20u ; small enough that its pole stays well above the loop's unity gain

* WIRE LOADS
xwbp vbp vss cparasitic c=15f
.ends vbp_amplifier
