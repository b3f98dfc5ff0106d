* SUPPLY
* ramps 0 to vdd in 1 us, straight from the source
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

* STEP GUARDS
* When ngspice lands a hair before a rising clock edge, it loses the breakpoint at the end of the
* rise and steps across the whole edge. The logic then switches inside one step, Newton diverges,
* and a wild iterate drives the kit's junction model to NaN, which stops the run at any step size.
* vedge puts a breakpoint 50 ps into every edge, and vrampgrid puts one every 2.5 ns while the
* logic powers up, up to 1.2 us. A 10 ns step across the buffers' first switching near 0.5 V
* stopped slow -40 C mismatch runs. With a zero pulse width ngspice made breakpoints for the first pulse only.
vedge edge 0 pulse(0 1 50p 450p 450p {tclk/2-450p} {tclk})
redge edge 0 1k
vrampgrid rampgrid 0 pulse(0 1 0 2.5n 2.5n 2.5n 10n 120)
rrampgrid rampgrid 0 1k
vrs rs_src 0 pwl(0 0 {trel} 0 {trel+0.5n} {vdd})
xrs rst_n rs_src vdd 0 sg13g2_buf_1
