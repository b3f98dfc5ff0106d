resistor-capacitor two-port with hand-computed s-parameters and noise figure

.include rcnet.inc

* TERMINATED BENCH
* The source is held at 290 K with dtemp, because ngspice 45 takes temp= plus
* tnom as the noise temperature of a resistor (temp=16.85 gives 317 K).
vs srcp srcn dc 0 ac 1
rsp srcp inp 50 dtemp=-8.15
rsn srcn inn 50 dtemp=-8.15
xterm inp inn outp outn rcnet
rload outp outn 100

* Y PARAMETERS
vy1 y1p y1n dc 0 ac 1
xy1 y1p y1n y1op y1on rcnet
vy1short y1op y1on dc 0
vy2short y2p y2n dc 0
xy2 y2p y2n y2op y2on rcnet
vy2 y2op y2on dc 0 ac 1

* Z PARAMETERS
iz1 z1n z1p dc 0 ac 1
xz1 z1p z1n z1op z1on rcnet
iz2 z2on z2op dc 0 ac 1
xz2 z2p z2n z2op z2on rcnet

.temp 25
.options sparse
.save v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) i(vs)
.save i(vy1) i(vy1short) i(vy2) i(vy2short)
.save onoise_spectrum inoise_spectrum onoise_total inoise_total
.save v(z1p) v(z1n) v(z1op) v(z1on) v(z2p) v(z2n) v(z2op) v(z2on)
.ac lin 246 10meg 2.46g
.noise v(outp,outn) vs lin 246 10meg 2.46g

.control
set num_threads=1

* 25 C
run
write rcnet_25c.raw ac1.all noise1.all noise2.all
set filetype=ascii
write rcnet_25c_ascii.raw ac1.all noise1.all noise2.all
set filetype=binary

* 125 C, source held at 290 K
option temp=125
alter rsp dtemp=-108.15
alter rsn dtemp=-108.15
run
write rcnet_125c.raw noise3.all

* 125 C, source given temp=16.85
alter rsp temp=16.85
alter rsn temp=16.85
run
write rcnet_125c_temp.raw noise5.all
.endc
.end
