.subckt cm_comparator vdd vss vsense vref clk above

* CLOCK BUFFER
Xcn_in clock_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u         $ small load on the driving cell
Xcp_in clock_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xcn_out clock clock_b vss vss sg13_lv_nmos w=1u l=0.13u        $ tail and precharge gates, about 20 fF
Xcp_out clock clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u
Xcn_kick cancel clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u     $ weak, so the dummies switch over a few ns like the input pair
Xcp_kick cancel clock_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* INPUT FILTERS
Xrf_sense vsense gate_sense vss rppd w=0.5u l=38u            $ 20 kohm, 10 ns with cf, faster than the 25 ns sense node
Xcf_sense vss gate_sense cap_cmim w=18u l=18u                 $ 0.49 pF, holds the gate against kickback
Xcb_sense gate_sense vss cparasitic c=4f                      $ bottom plate on the gate, so its substrate load adds to cf
Xrf_ref vref gate_ref vss rppd w=0.5u l=38u                   $ same as the sense side, so kickback and lag match
Xcf_ref vss gate_ref cap_cmim w=18u l=18u
Xcb_ref gate_ref vss cparasitic c=4f

* STRONGARM
Xtail tail clock vss vss sg13_lv_nmos w=1u l=0.5u             $ weak on purpose, a slow tail raises the gain ahead of the latch
Xin_sense drain_sense gate_sense tail vss sg13_lv_nmos w=16u l=1u ng=4  $ 16 um2, pair sigma 1.4 mV by Pelgrom
Xin_ref drain_ref gate_ref tail vss sg13_lv_nmos w=16u l=1u ng=4
Xln_sense latch_sense latch_ref drain_sense vss sg13_lv_nmos w=4u l=1u ng=2   $ 4 um2, was the largest share of the offset at 1 um2
Xln_ref latch_ref latch_sense drain_ref vss sg13_lv_nmos w=4u l=1u ng=2
Xlp_sense latch_sense latch_ref vdd vdd sg13_lv_pmos w=2u l=0.5u           $ 1 um2, restores the losing side to vdd
Xlp_ref latch_ref latch_sense vdd vdd sg13_lv_pmos w=2u l=0.5u

* KICKBACK CANCELLATION
* Each input device forms its channel during evaluation and gives it back on reset, and the sense
* node still carried a millivolt of that charge at the next decision. These dummies, with source and
* drain on a slow copy of the clock, form the same channel in antiphase.
Xkc_sense cancel gate_sense cancel vss sg13_lv_nmos w=16u l=1u ng=4   $ same area as the input device
Xkc_ref cancel gate_ref cancel vss sg13_lv_nmos w=16u l=1u ng=4

* PRECHARGE
Xpo_sense latch_sense clock vdd vdd sg13_lv_pmos w=1u l=0.13u  $ resets the outputs in a few ns
Xpo_ref latch_ref clock vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpd_sense drain_sense clock vdd vdd sg13_lv_pmos w=1u l=0.13u  $ resets the drains, so no decision is remembered
Xpd_ref drain_ref clock vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT BUFFERS
* A NAND input loads the StrongARM according to the held state, which gave several mV of
* hysteresis. Two inverters each side keep that load out of the decision.
Xbn_sense low_sense latch_sense vss vss sg13_lv_nmos w=1u l=0.13u       $ strong pull-down, so only a true low switches it
Xbp_sense low_sense latch_sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ weak, the low threshold ignores the common dip before regeneration
Xbn_ref low_ref latch_ref vss vss sg13_lv_nmos w=1u l=0.13u
Xbp_ref low_ref latch_ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xdn_sense set_b low_sense vss vss sg13_lv_nmos w=0.5u l=0.13u           $ drives one NAND input
Xdp_sense set_b low_sense vdd vdd sg13_lv_pmos w=0.75u l=0.13u
Xdn_ref reset_b low_ref vss vss sg13_lv_nmos w=0.5u l=0.13u
Xdp_ref reset_b low_ref vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* SR LATCH
Xset above set_b above_b vdd vss sg13g2_nand2_1
Xreset above_b reset_b above vdd vss sg13g2_nand2_1

* WIRING
Xw_clk clk vss cparasitic c=2f
Xw_clock_b clock_b vss cparasitic c=1f
Xw_clock clock vss cparasitic c=5f
Xw_cancel cancel vss cparasitic c=5f
Xw_tail tail vss cparasitic c=2f
Xw_drain_sense drain_sense vss cparasitic c=1.5f
Xw_drain_ref drain_ref vss cparasitic c=1.5f
Xw_latch_sense latch_sense vss cparasitic c=2f
Xw_latch_ref latch_ref vss cparasitic c=2f
Xw_low_sense low_sense vss cparasitic c=1f
Xw_low_ref low_ref vss cparasitic c=1f
Xw_set_b set_b vss cparasitic c=1f
Xw_reset_b reset_b vss cparasitic c=1f
Xw_above above vss cparasitic c=2f
Xw_above_b above_b vss cparasitic c=1f
.ends cm_comparator
