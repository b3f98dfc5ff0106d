katcgboost common-mode loop gain: the loop through Cc broken inside both Cc, double injection

.include spice/katcgboost.sp
.include benches/held_bias.inc
.include benches/code16.inc

.param vdd=1.2

xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog

* LOOP BREAK
* Each Cc is cut between its series resistor and its plate, so the loop signal passes the bench's
* series source and nothing else. The kit's series resistor is opened in the control section and
* stood in for by rcut, whose value is copied from it there. Both sides are driven alike, so only
* the common mode is excited.
rcutp xdut.xcore.v3p yp 55m
rcutn xdut.xcore.v3n yn 55m
vinjp xdut.xcore.xccp.1 yp dc 0 ac 1
vinjn xdut.xcore.xccn.1 yn dc 0 ac 1
iinjp 0 yp dc 0 ac 0
iinjn 0 yn dc 0 ac 0

.control
save v(yp) v(yn) v(xdut.xcore.xccp.1) v(xdut.xcore.xccn.1) i(vinjp) i(vinjn)

* CUT
* A missing device reads back as nothing and alter ignores it, so every step is checked.
op
let cut_ok = 0
let cut_ok = (@c.xdut.xcore.xccp.c1[capacitance] gt 1e-13) and (@c.xdut.xcore.xccn.c1[capacitance] gt 1e-13)
if cut_ok = 0
  echo "Error: Cc not found in the core"
  quit 1
end
let rseries = @r.xdut.xcore.xccp.r1[resistance]
alter rcutp resistance = $&rseries
let rseries = @r.xdut.xcore.xccn.r1[resistance]
alter rcutn resistance = $&rseries
alter @r.xdut.xcore.xccp.r1[resistance] = 1e15
alter @r.xdut.xcore.xccn.r1[resistance] = 1e15
let cut_ok = 0
let cut_ok = (@r.xdut.xcore.xccp.r1[resistance] gt 1e14) and (@r.xdut.xcore.xccn.r1[resistance] gt 1e14)
if cut_ok = 0
  echo "Error: the series resistors of Cc could not be opened"
  quit 1
end

* VOLTAGE INJECTION
ac dec 40 1k 30g
let tv = -(v(yp) + v(yn))/(v(xdut.xcore.xccp.1) + v(xdut.xcore.xccn.1))
* a cut onto a node that is not Cc's plate carries no current
let cc_current = 0
let cc_current = maximum(mag(i(vinjp))) + maximum(mag(i(vinjn))) - abs(maximum(mag(i(vinjp))) - maximum(mag(i(vinjn))))
if cc_current lt 2e-6
  echo "Error: no current through the cut, so it is not in the Cc branch"
  quit 1
end
set voltage_plot = $curplot

* CURRENT INJECTION
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 1k 30g
* -i(vinj) flows on into Cc's plate and the rest into the boost node
let into_plate = -(i(vinjp) + i(vinjn))
let ti = (2 - into_plate)/into_plate

* LOOP GAIN
* Middlebrook: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti); T is positive for negative feedback
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let cm_loop_gain = maximum(loop_mag)
let peak = loop_mag eq cm_loop_gain
let cm_loop_gain_hz = mean(peak*real(frequency))/mean(peak)
let cm_loop_phase_deg = 180/pi*mean(peak*cph(loop))/mean(peak)
meas ac loop_gain_1meg find loop_mag at=1meg
meas ac loop_gain_2p45g find loop_mag at=2.45g
echo "cm_loop_gain = $&cm_loop_gain"
echo "cm_loop_gain_hz = $&cm_loop_gain_hz"
echo "cm_loop_phase_deg = $&cm_loop_phase_deg"
echo "loop_gain_1meg = $&loop_gain_1meg"
echo "loop_gain_2p45g = $&loop_gain_2p45g"
.endc
.end
