* SUPPLY
* ramps 0 to vdd in 1 us from a 0.2 ohm source
* no decoupling capacitor: with 100 pF on vdd ngspice stalled at clock edges
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 0.2

* REFERENCES
* iref tracks absolute temperature and comes up with the supply
biref vdd iref i={10u*(temper+273.15)/298.15*min(1, max(0, v(vsrc)/vdd))}
rirefp vdd iref 20meg
vvcm vcm_src 0 pwl(0 0 1u 0.6)
rvcm vcm_src vcm_ref 1k
cvcm vcm_ref 0 0.2p

* CLOCK AND RESET
* both come through kit buffers for real edges; rst_n is released a quarter period after a rising edge
* 0.5 ns source edges: with 0.2 ns the logic and comparator stalled ngspice at a clock edge
vck ck_src 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
xck clk ck_src vdd 0 sg13g2_buf_1
vrs rs_src 0 pwl(0 0 {trel} 0 {trel+0.5n} {vdd})
xrs rst_n rs_src vdd 0 sg13g2_buf_1
