.subckt bias_dac vdd vss idac vg1 vbias b4 b3 b2 b1 b0 b4n b3n b2n b1n b0n

* RB
* 10.7 kohm turns about 170 nA a code into about 1.8 mV on the M3 gates at every temperature
xrb vg1 vbias vss rppd w=1u l=41u b=0

* UNIT DIODE
* sixteen 4 um long units carry the 2.7 uA feed, so one unit is about 170 nA
xmd idac idac vss vss sg13_lv_nmos w=16u l=4u ng=16

* CURRENT UNITS
xmu4 n4 idac vss vss sg13_lv_nmos w=16u l=4u ng=16
xmu3 n3 idac vss vss sg13_lv_nmos w=8u l=4u ng=8
xmu2 n2 idac vss vss sg13_lv_nmos w=4u l=4u ng=4
xmu1 n1 idac vss vss sg13_lv_nmos w=2u l=4u ng=2
xmu0 n0 idac vss vss sg13_lv_nmos w=1u l=4u ng=1

* STEERING SWITCHES
* the dump side returns to vg1, so vg1 gives the full scale at every code and does not move with it
xms4 vbias b4 n4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmd4 vg1 b4n n4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xms3 vbias b3 n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmd3 vg1 b3n n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xms2 vbias b2 n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmd2 vg1 b2n n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xms1 vbias b1 n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmd1 vg1 b1n n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xms0 vbias b0 n0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmd0 vg1 b0n n0 vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
xwid idac vss cparasitic c=10f
xwvb vbias vss cparasitic c=15f
.ends bias_dac
