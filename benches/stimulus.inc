* SUPPLY
* ramps 0 to vdd in 1 us; the source drives vdd directly, because a resistive supply node was
* where ngspice stalled most often at clock edges
vsup vdd 0 pwl(0 0 1u {vdd})
vramp vsrc 0 pwl(0 0 1u {vdd})

* REFERENCES
* iref tracks absolute temperature and comes up with the supply
biref vdd iref i={10u*(temper+273.15)/298.15*min(1, max(0, v(vsrc)/vdd))}
rirefp vdd iref 20meg
vvcm vcm_src 0 pwl(0 0 1u 0.6)
rvcm vcm_src vcm_ref 1k
cvcm vcm_ref 0 0.2p

* CLOCK AND RESET
* both come through kit buffers for real edges; rst_n is released a quarter period after a rising edge
* 0.5 ns source edges: 0.2 ns stalled ngspice at clock edges, and 2 ns cost a third more run time
vck ck_src 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
xck clk ck_src vdd 0 sg13g2_buf_1
vrs rs_src 0 pwl(0 0 {trel} 0 {trel+0.5n} {vdd})
xrs rst_n rs_src vdd 0 sg13g2_buf_1
