.subckt tail_mirror vdd vss iref tailp tailn vg1 vbp idac

* REFERENCE LEG
* iref drops 300 mV across rc so that every bottom device sits about 0.18 V above vss
xrc iref vb vss rppd w=0.5u l=57.4u b=0
xmrc vb iref nx vss sg13_lv_nmos w=4u l=0.13u ng=2
xmrb nx vb vss vss sg13_lv_nmos w=3u l=0.5u ng=1

* TAILS
* 65 fingers of the reference unit give 650 uA a side
xmtbp ntp vb vss vss sg13_lv_nmos w=195u l=0.5u ng=65
xmtcp tailp iref ntp vss sg13_lv_nmos w=260u l=0.13u ng=130
xmtbn ntn vb vss vss sg13_lv_nmos w=195u l=0.5u ng=65
xmtcn tailn iref ntn vss sg13_lv_nmos w=260u l=0.13u ng=130

* PMOS REFERENCE
* one NMOS unit sinks 10 uA from the degenerated PMOS unit that sets vbp for M2; vbp sits too low
* for a cascode, so this leg has none
xmpb vbp vb vss vss sg13_lv_nmos w=3u l=0.5u ng=1
xmpd vbp vbp spd vdd sg13_lv_pmos w=0.8u l=0.5u ng=1
xrpd vdd spd vss rppd w=0.5u l=31.5u b=0

* FEED REFERENCE
* a wide, lightly degenerated PMOS unit, because the VG1 feed has only about 0.25 V above vg1
xmqb nqb vb vss vss sg13_lv_nmos w=3u l=0.5u ng=1
xmqc vbq iref nqb vss sg13_lv_nmos w=4u l=0.13u ng=2
xmqd vbq vbq sqd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xrqd vdd sqd vss rppd w=0.5u l=19u b=0

* VG1 REPLICA
* M1 replica at M1's current density on rrep, whose PTAT drop stands for the tail's need
* (both Vdsat and 50 mV of margin), so the input node rises with temperature as the tail needs.
* The DAC draws its full scale from vg1 at every code, so about 16 uA is left for the replica.
xmgd vg1 vbq sgd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xrgd vdd sgd vss rppd w=0.5u l=9.4u b=0
xm1r vg1 vg1 ny vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xrrep ny vss vss rppd w=1u l=86u b=0

* DAC FEED
* about 1 uA, sixteen DAC units, from a long PMOS on vbp
xmdf idac vbp sdf vdd sg13_lv_pmos w=0.8u l=10u ng=1
xrdf vdd sdf vss rppd w=0.5u l=31.5u b=0

* WIRE LOADS
xwvb vb vss cparasitic c=20f
xwic iref vss cparasitic c=20f
xwbp vbp vss cparasitic c=15f
xwbq vbq vss cparasitic c=10f
xwg1 vg1 vss cparasitic c=10f
.ends tail_mirror
