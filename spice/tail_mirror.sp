.subckt tail_mirror vdd vss iref tailp tailn vg1 vbp idac vb outr

* REFERENCE
* The diode sits on the pin and the tails take vb through rin, filtered by cvb. With the diode
* behind rin, the calibration transient stopped on node iref at slow cold more often.
* The tails are rows of a self-cascode unit, a 9/1 um device in triode under a 2/0.5 um device in
* saturation on the same gate. The reference's upper device is four of those 2/0.5 um devices, two
* in series twice over, so it has the units' characteristic over the corners at four times their
* area. One 2/0.5 um device alone set a 6.5% sigma of the tail current at fast cold.
xmrb nrb iref vss vss sg13_lv_nmos w=10u l=1u ng=1 ; 14 um2 in all with the upper devices
xmrc1 iref iref nrc1 vss sg13_lv_nmos w=2u l=0.5u ng=1
xmrc2 nrc1 iref nrb vss sg13_lv_nmos w=2u l=0.5u ng=1
xmrc3 iref iref nrc3 vss sg13_lv_nmos w=2u l=0.5u ng=1
xmrc4 nrc3 iref nrb vss sg13_lv_nmos w=2u l=0.5u ng=1
xrin iref vb vss rppd w=1u l=4u b=0
xcvb vb vss cap_cmim w=20u l=20u

* TAILS
* Self-cascodes of 72 units. At ss, 1.08 V, 125 C the input node cannot rise above about 0.31 V,
* where a classic cascode found no room. The lower device drops about 27 mV there and the upper
* one keeps about 56 mV above its vdss. The count of 72 units puts the tails within 2% of the
* former single devices at the four corners. An upper device wider than 2 um a unit runs nearer
* weak inversion, and its noise adds to the lower one's at the band.
xmtbp ntp vb vss vss sg13_lv_nmos w=648u l=1u ng=72
xmtcp tailp vb ntp vss sg13_lv_nmos w=144u l=0.5u ng=72 ; 0.5 um for its output resistance
xmtbn ntn vb vss vss sg13_lv_nmos w=648u l=1u ng=72
xmtcn tailn vb ntn vss sg13_lv_nmos w=144u l=0.5u ng=72

* HALF-CORE REPLICA
* One eighth of a core half at code 16, with its output held at vcm_ref by the amplifier on vbp,
* so M2 takes whatever the corner asks of it. Each device keeps the core's finger width, because
* 2.5 um fingers against 2 um moved the outputs by 30 mV.
xmtr ntr vb vss vss sg13_lv_nmos w=81u l=1u ng=9 ; nine units, one eighth of a tail
xmtcr nr vb ntr vss sg13_lv_nmos w=18u l=0.5u ng=9
xm1r outr vg1 nr vss sg13_lv_nmos w=5u l=0.13u ng=2
xm3r v3r vmid nr vss sg13_lv_nmos w=8u l=0.13u ng=4
xm4r v3r v3r s4r vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; half M4's finger width, which matters only at hot
xrd4r vdd s4r vss rppd w=0.5u l=6u b=0
xrvr vdd v3r vss rppd w=0.5u l=15.4u b=0
xm2r outr vbp s2r vdd sg13_lv_pmos w=3.25u l=0.25u ng=1
xrdr vdd s2r vss rppd w=0.5u l=2.1u b=0
xrlr vdd outr vss rppd w=0.5u l=73.6u b=0
xrout outr vss vss rppd w=0.5u l=184u b=0 ; eight times R1 plus twice Rcm

* CODE 16 FOR THE REPLICA
xmmid vmid idac vss vss sg13_lv_nmos w=16u l=4u ng=16
xrbm vg1 vmid vss rppd w=1u l=41u b=0

* FEED REFERENCE
xmqb nqb vb vss vss sg13_lv_nmos w=10u l=1u ng=1 ; a copy of the reference
xmqc1 vbq vb nqc1 vss sg13_lv_nmos w=2u l=0.5u ng=1
xmqc2 nqc1 vb nqb vss sg13_lv_nmos w=2u l=0.5u ng=1
xmqc3 vbq vb nqc3 vss sg13_lv_nmos w=2u l=0.5u ng=1
xmqc4 nqc3 vb nqb vss sg13_lv_nmos w=2u l=0.5u ng=1
* The feed reference copies the reference, so it carries 3 to 14% more than iref, where the
* former single device carried 8 to 34% more through DIBL. The diode is 1.925 um a finger against the vg1
* feed's 2 um, which puts the input node where it was at slow hot and slow cold.
xmqd vbq vbq vdd vdd sg13_lv_pmos w=15.4u l=0.5u ng=8

* VG1 REPLICA
* M1 at its density on rrep, whose PTAT drop puts the input node at 0.18, 0.25 and 0.29 V at slow
* cold, typical and slow hot. The DAC draws its full scale from vg1 at every code.
xmgd vg1 vbq vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ; weak inversion, saturated at slow hot
xm1v vg1 vg1 ny vss sg13_lv_nmos w=4u l=0.13u ng=2
xrrep ny vss vss rppd w=1u l=44u b=0

* DAC FEED
* The unit current is the PTAT feed of xmdf plus the CTAT leg's share through xmcu, 2.55 to 2.73 uA
* from -40 to 125 C, so one DAC unit (a sixteenth) is about 170 nA.
xmdf idac vbq vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* CTAT LEG
* xmcv's gate-source voltage, in weak inversion on a PTAT current, falls by about 0.7 mV/K, and
* the follower xmcf holds it across xrct.
xmcb nvb vbq vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xmcv nvb nvr vss vss sg13_lv_nmos w=8u l=1u ng=2
xmcf ncp nvb nvr vss sg13_lv_nmos w=4u l=0.5u ng=2
xrct nvr vss vss rppd w=0.5u l=540u b=0 ; 280 kohm, 0.7 uA at typical
xmcp ncp ncp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xmcu idac ncp vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3

* CTAT RETURN
* The DAC and the code-16 leg draw 47/16 of the unit from vg1. xmci returns the CTAT part of it, so
* vg1's replica still sees only the PTAT draw, and the input node stays where it was. Two fingers
* more than the balance lift the input node by about 9 mV at slow cold, where the tails need it.
xmci vg1 ncp vdd vdd sg13_lv_pmos w=13u l=0.5u ng=13

* WIRE LOADS
xwic iref vss cparasitic c=20f
xwvb vb vss cparasitic c=20f
xwbq vbq vss cparasitic c=10f
xwg1 vg1 vss cparasitic c=10f
xwtp ntp vss cparasitic c=20f
xwtn ntn vss cparasitic c=20f
xwnr nrb vss cparasitic c=2f
xwnvb nvb vss cparasitic c=5f
xwnv nvr vss cparasitic c=10f
.ends tail_mirror
