resistor-capacitor two-port in the rf bench arrangement, two-port runs and band noise

.include rcnet.inc

* PORT 1
vrf sp sn dc 0 ac 1
rsp sp ap 50 dtemp=-8.15
rsn sn an 50 dtemp=-8.15
rfp sp 0 1g noisy=0
rfn sn 0 1g noisy=0
ccp ap inp 10p
ccn an inn 10p

xdut inp inn outp outn rcnet

* PORT 2
vp2 qp qn dc 0 ac 0
rqp qp bp 50
rqn qn bn 50
rfq qp 0 1g noisy=0
rfr qn 0 1g noisy=0
cqp bp outp 10p
cqn bn outn 10p

.temp 25
.options sparse
* No .save, because ngspice keeps the noise of each device only when it keeps every
* vector. The writes below pick what goes to disk.

.control
set num_threads=1

* RUN A
ac lin 246 10meg 2.46g
write rcnet_run_a.raw v(inp) v(inn) v(outp) v(outn) i(vrf) i(vp2)

* RUN B
alter vrf acmag = 0
alter vp2 acmag = 1
ac lin 246 10meg 2.46g
write rcnet_run_b.raw v(inp) v(inn) v(outp) v(outn) i(vrf) i(vp2)

* BAND NOISE
* The coupling capacitors are raised to 1 uF so both ports see the plain 100 ohm of
* the hand model. The integrated plot is current right after noise, whatever its number.
alter vrf acmag = 1
alter vp2 acmag = 0
alter ccp = 1u
alter ccn = 1u
alter cqp = 1u
alter cqn = 1u
noise v(outp,outn) vrf lin 3 2.4e9 2.5e9 1
print all > rcnet_noise_table.txt
.endc
.end
