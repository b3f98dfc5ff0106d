* NETWORK
* Floating shunt at port 1, series legs with bypass capacitors, shunts to
* ground at port 2, so the two ports differ at every frequency.
.subckt rcnet inp inn outp outn
r1 inp inn 200
c1 inp inn 0.4p
rlegp inp outp 40
rlegn inn outn 40
clegp inp outp 0.5p
clegn inn outn 0.5p
r2p outp 0 150
r2n outn 0 150
c2p outp 0 1.2p
c2n outn 0 1.2p
.ends
