katcgboost bias DAC: output common mode against code, at DC

.include spice/katcgboost.sp
.include benches/held_bias.inc

* CODE
* each pin driven from a 1 kohm source, so the kit inverters see a real driver
vcode4 c4 0 dc 0
vcode3 c3 0 dc 0
vcode2 c2 0 dc 0
vcode1 c1 0 dc 0
vcode0 c0 0 dc 0
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k

xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog

.control
save v(outp) v(outn) v(xdut.vbias) v(xdut.vg1)
let vsupply = @vsup[dc]
let target = 0.6
let vcm = vector(32)
let vbias = vector(32)
let vg1 = vector(32)
let code = 0

* CODE SWEEP
* Every op opens a plot of its own, so each result is copied into the constant plot and the op
* plot is dropped.
while code lt 32
  alter vcode4 dc = vsupply*(floor(code/16) - 2*floor(code/32))
  alter vcode3 dc = vsupply*(floor(code/8) - 2*floor(code/16))
  alter vcode2 dc = vsupply*(floor(code/4) - 2*floor(code/8))
  alter vcode1 dc = vsupply*(floor(code/2) - 2*floor(code/4))
  alter vcode0 dc = vsupply*(code - 2*floor(code/2))
  op
  set point = $curplot
  setplot const
  let vcm[code] = ({$point}.v(outp) + {$point}.v(outn))/2
  let vbias[code] = {$point}.v(xdut.vbias)
  let vg1[code] = {$point}.v(xdut.vg1)
  destroy $point
  let value = vcm[code]
  echo "vcm_code_$&code = $&value"
  let code = code + 1
end

* STEPS
let step = vcm[0,30] - vcm[1,31]
let step_max_mv = 1000*maximum(step)
let step_min_mv = 1000*minimum(step)
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"

* BIAS NODES
* the DAC current is drawn from vg1 through RB, so vg1 droops with code as well
let rb_drop = vg1 - vbias
let rb_lsb_mv = 1000*(rb_drop[31] - rb_drop[0])/31
let vg1_droop_mv = 1000*(vg1[0] - vg1[31])
let vbias_span_mv = 1000*(vbias[0] - vbias[31])
echo "rb_lsb_mv = $&rb_lsb_mv"
echo "vg1_droop_mv = $&vg1_droop_mv"
echo "vbias_span_mv = $&vbias_span_mv"

* NEEDED CODE
* The crossing is interpolated between the two codes on either side of the target. A target off
* the range is extrapolated on the mean step, and target_in_range reads 0.
let error = abs(vcm - target)
let needed_code = 0
let code = 1
while code lt 32
  if error[code] lt error[needed_code]
    let needed_code = code
  end
  let code = code + 1
end
let needed_code_frac = -1
let code = 0
while code lt 31
  if needed_code_frac lt 0
    if (vcm[code] - target)*(vcm[code+1] - target) le 0
      let needed_code_frac = code + (vcm[code] - target)/(vcm[code] - vcm[code+1])
    end
  end
  let code = code + 1
end
let in_range = needed_code_frac ge 0
if in_range = 0
  let needed_code_frac = 31*(vcm[0] - target)/(vcm[0] - vcm[31])
end
let best_error_mv = 1000*error[needed_code]
echo "needed_code = $&needed_code"
echo "needed_code_frac = $&needed_code_frac"
echo "target_in_range = $&in_range"
echo "best_error_mv = $&best_error_mv"
.endc
.end
