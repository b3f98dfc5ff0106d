.subckt tail_mirror vdd vss iref tailp tailn vg1 vbp idac vb outr

* REFERENCE
* The diode sits on the pin and the tails take vb through rin, filtered by cvb. With the diode
* behind rin, the calibration transient stopped on node iref at slow cold more often.
xmrb iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xrin iref vb vss rppd w=1u l=4u b=0
xcvb vb vss cap_cmim w=20u l=20u

* TAILS
* Single devices. At ss, 1.08 V, 125 C the vg1 feed leaves saturation once the input node passes
* about 0.31 V, because M1 needs 0.62 V of VGS there. A cascode tail (256 um cascode on a 512 um
* bottom) still needs 0.32 V at zero margin there, and it raised the typical noise figure by 0.34 dB.
xmtbp tailp vb vss vss sg13_lv_nmos w=128u l=0.5u ng=32 ; 670 uA, vdss 0.16 V at typical
xmtbn tailn vb vss vss sg13_lv_nmos w=128u l=0.5u ng=32

* HALF-CORE REPLICA
* One eighth of a core half at code 16, with its output held at vcm_ref by the amplifier on vbp,
* so M2 takes whatever the corner asks of it. Each device keeps the core's finger width, because
* 2.5 um fingers against 2 um moved the outputs by 30 mV.
xmtr nr vb vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xm1r outr vg1 nr vss sg13_lv_nmos w=5u l=0.13u ng=2
xm3r v3r vmid nr vss sg13_lv_nmos w=8u l=0.13u ng=4
xm4r v3r v3r s4r vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; half M4's finger, since M4 has 2 um fingers; M4 conducts only at hot
xrd4r vdd s4r vss rppd w=0.5u l=6u b=0
xrvr vdd v3r vss rppd w=0.5u l=15.4u b=0
xm2r outr vbp s2r vdd sg13_lv_pmos w=3.25u l=0.25u ng=1
xrdr vdd s2r vss rppd w=0.5u l=2.1u b=0
xrlr vdd outr vss rppd w=0.5u l=73.6u b=0
xrout outr vss vss rppd w=0.5u l=184u b=0 ; eight times R1 plus twice Rcm

* CODE 16 FOR THE REPLICA
xmmid vmid idac vss vss sg13_lv_nmos w=16u l=4u ng=16
xrbm vg1 vmid vss rppd w=1u l=70u b=0

* FEED REFERENCE
xmqb vbq vb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmqd vbq vbq vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8

* VG1 REPLICA
* M1 at its density on rrep, whose PTAT drop puts the input node at 0.18, 0.25 and 0.29 V at slow
* cold, typical and slow hot. The DAC draws its full scale from vg1 at every code.
xmgd vg1 vbq vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20 ; weak inversion, saturated at slow hot
xm1v vg1 vg1 ny vss sg13_lv_nmos w=4u l=0.13u ng=2
xrrep ny vss vss rppd w=1u l=44u b=0

* DAC FEED
xmdf idac vbq vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* WIRE LOADS
xwic iref vss cparasitic c=20f
xwvb vb vss cparasitic c=20f
xwbq vbq vss cparasitic c=10f
xwg1 vg1 vss cparasitic c=10f
.ends tail_mirror
