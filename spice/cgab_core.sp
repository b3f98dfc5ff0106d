.subckt cgab_core vdd vss inp inn outp outn vg1 vbias vbp sense

* MAIN STAGE
xm1p outp g1p inp vss sg13_lv_nmos w=40u l=0.13u ng=16 ; wide for vdss 0.19 V at slow hot, under 0.6 V with the tail
xm1n outn g1n inn vss sg13_lv_nmos w=40u l=0.13u ng=16

* BOOST STAGE
xm3p v3p g3p inp vss sg13_lv_nmos w=64u l=0.13u ng=32 ; M1's length, near weak inversion for gm3 per current
xm3n v3n g3n inn vss sg13_lv_nmos w=64u l=0.13u ng=32

* BOOST LOADS
xm4p v3p vg4 s4p vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; off below hot, narrow to keep the boost node light
xm4n v3n vg4 s4n vdd sg13_lv_pmos w=8u l=0.13u ng=4
xrd4p vdd s4p vss rppd w=2u l=3u b=0 ; 400 ohm, lowers M4's noise at slow hot
xrd4n vdd s4n vss rppd w=2u l=3u b=0
xr3p v3p vg4 vss rppd w=0.5u l=38u b=0 ; 20 kohm, quiet against the boost load
xr3n v3n vg4 vss rppd w=0.5u l=38u b=0
xrvp vdd v3p vss rppd w=2u l=7.7u b=0 ; 1 kohm, nearly all of I3 below 125 C
xrvn vdd v3n vss rppd w=2u l=7.7u b=0

* MAIN LOADS
xm2p outp vbp s2p vdd sg13_lv_pmos w=26u l=0.25u ng=8 ; vdss 0.35 V at slow hot, the headroom there taken as overdrive
xm2n outn vbp s2n vdd sg13_lv_pmos w=26u l=0.25u ng=8
xrdp vdd s2p vss rppd w=4u l=2.1u b=0 ; 72 mV at slow hot
xrdn vdd s2n vss rppd w=4u l=2.1u b=0
xrlp vdd outp vss rppd w=1u l=18.4u b=0 ; quieter than M2 for the same current, and leaves M2 100 uA at fast cold
xrln vdd outn vss rppd w=1u l=18.4u b=0
xr1p outp ctr vss rppd w=1u l=15u b=0
xr1n outn ctr vss rppd w=1u l=15u b=0
xrcm ctr vss vss rppd w=1u l=15u b=0

* CROSS COUPLING
* C2 bottom plates sit on the inputs and Cc bottom plates on the M1 gates, away from the boost nodes
xc2p g3p inn cap_cmim w=30u l=30u ; 1.35 pF, so M3's gate takes most of the opposite input
xc2n g3n inp cap_cmim w=30u l=30u
xccp v3p g1n cap_cmim w=20u l=20u ; 0.6 pF, less load on the boost node through the M1 gate
xccn v3n g1p cap_cmim w=20u l=20u
xc4p v3p outp cap_cmim w=3u l=3u ; 13.5 fF, q of 0.48 at typical, short of critical damping for noise and gain spread
xc4n v3n outn cap_cmim w=3u l=3u

* GATE BIAS
xrg1p vg1 g1p vss rppd w=0.5u l=40u b=0
xrg1n vg1 g1n vss rppd w=0.5u l=40u b=0
xrg3p vbias g3p vss rppd w=0.5u l=40u b=0
xrg3n vbias g3n vss rppd w=0.5u l=40u b=0

* COMMON-MODE SENSE
* 47 kohm a side with about 0.9 pF puts the sense pole near 7 MHz, far below the tone
xrsp outp sense vss rppd w=0.5u l=90u b=0
xrsn outn sense vss rppd w=0.5u l=90u b=0
xcs sense vss cap_cmim w=25u l=25u

* PLATE LOADS
* from Magic's extraction of each MIM size alone, plate to substrate and plate to plate
xbc2p inn vss cparasitic c=13f
xbc2n inp vss cparasitic c=13f
xbccp g1n vss cparasitic c=8f
xbccn g1p vss cparasitic c=8f
xbc4p outp vss cparasitic c=1f
xbc4n outn vss cparasitic c=1f
xtcp v3p vss cparasitic c=5f ; top plates of Cc and C4
xtcn v3n vss cparasitic c=5f

* WIRE LOADS
* the drawing's extracted wiring on each net, plates taken off
xwip inp vss cparasitic c=16f
xwin inn vss cparasitic c=16f
xwop outp vss cparasitic c=13f
xwon outn vss cparasitic c=13f
xw3p v3p vss cparasitic c=14f
xw3n v3n vss cparasitic c=14f
xwg1p g1p vss cparasitic c=12f
xwg1n g1n vss cparasitic c=12f
xwg3p g3p vss cparasitic c=3f
xwg3n g3n vss cparasitic c=3f
.ends cgab_core
