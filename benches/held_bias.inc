* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
biref vdd iref i={10u*(temper+273.15)/298.15}
vvcm vcm_ref 0 0.6

* RF SOURCE
* floating 100 ohm source, AC-coupled, common mode open but for 1 Gohm
vrf sp sn dc 0 ac 1
rsp sp ap 50
rsn sn an 50
rfp sp 0 1g
rfn sn 0 1g
ccp ap inp 10p
ccn an inn 10p

* LOAD
clp outp 0 50f
cln outn 0 50f

* COMPARATOR IDLE
xtck cmp_clk vdd 0 sg13g2_tielo
