katcgboost operating point: devices of the core and the tail mirror at code 16

.include spice/katcgboost.sp
.include benches/held_bias.inc
.include benches/code16.inc

xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog

* Device parameters are read by instance name, so under the sign-off tool this bench needs
* --schematic, because extracted netlists renumber the devices.
.control
save v(inp) v(inn) v(outp) v(outn) v(iref) v(xdut.xcore.v3p) v(xdut.xcore.v3n)
+ v(xdut.vg1) v(xdut.vbias) v(xdut.vbp) v(xdut.xtail.vb) v(xdut.idac) v(xdut.sense)
op

* DEVICES
* PSP gives PMOS values with the polarity taken out, so a biased device reads positive throughout
foreach name m1p m1n m3p m3n
  let ids = @n.xdut.xcore.x{$name}.nsg13_lv_nmos[ids]
  let vgs = @n.xdut.xcore.x{$name}.nsg13_lv_nmos[vgs]
  let vds = @n.xdut.xcore.x{$name}.nsg13_lv_nmos[vds]
  let vdsat = @n.xdut.xcore.x{$name}.nsg13_lv_nmos[vdss]
  let margin = vds - vdsat
  echo "{$name}_ids = $&ids"
  echo "{$name}_vgs = $&vgs"
  echo "{$name}_vds = $&vds"
  echo "{$name}_vdsat = $&vdsat"
  echo "{$name}_margin = $&margin"
end
foreach name m2p m2n m4p m4n
  let ids = @n.xdut.xcore.x{$name}.nsg13_lv_pmos[ids]
  let vgs = @n.xdut.xcore.x{$name}.nsg13_lv_pmos[vgs]
  let vds = @n.xdut.xcore.x{$name}.nsg13_lv_pmos[vds]
  let vdsat = @n.xdut.xcore.x{$name}.nsg13_lv_pmos[vdss]
  let margin = vds - vdsat
  echo "{$name}_ids = $&ids"
  echo "{$name}_vgs = $&vgs"
  echo "{$name}_vds = $&vds"
  echo "{$name}_vdsat = $&vdsat"
  echo "{$name}_margin = $&margin"
end
foreach name mtbp mtcp mtbn mtcn mrc mrb mpb mqb mqc m1r
  let ids = @n.xdut.xtail.x{$name}.nsg13_lv_nmos[ids]
  let vgs = @n.xdut.xtail.x{$name}.nsg13_lv_nmos[vgs]
  let vds = @n.xdut.xtail.x{$name}.nsg13_lv_nmos[vds]
  let vdsat = @n.xdut.xtail.x{$name}.nsg13_lv_nmos[vdss]
  let margin = vds - vdsat
  echo "{$name}_ids = $&ids"
  echo "{$name}_vgs = $&vgs"
  echo "{$name}_vds = $&vds"
  echo "{$name}_vdsat = $&vdsat"
  echo "{$name}_margin = $&margin"
end
foreach name mpd mqd mgd mdf
  let ids = @n.xdut.xtail.x{$name}.nsg13_lv_pmos[ids]
  let vgs = @n.xdut.xtail.x{$name}.nsg13_lv_pmos[vgs]
  let vds = @n.xdut.xtail.x{$name}.nsg13_lv_pmos[vds]
  let vdsat = @n.xdut.xtail.x{$name}.nsg13_lv_pmos[vdss]
  let margin = vds - vdsat
  echo "{$name}_ids = $&ids"
  echo "{$name}_vgs = $&vgs"
  echo "{$name}_vds = $&vds"
  echo "{$name}_vdsat = $&vdsat"
  echo "{$name}_margin = $&margin"
end

* MARGINS
* the tail cascode pair against 50 mV, M1, M3 and M2 against 100 mV
let tail_margin = 10
let core_margin = 10
foreach name mtbp mtcp mtbn mtcn
  let margin = @n.xdut.xtail.x{$name}.nsg13_lv_nmos[vds] - @n.xdut.xtail.x{$name}.nsg13_lv_nmos[vdss]
  let tail_margin = tail_margin + (margin - tail_margin)*(margin lt tail_margin)
end
foreach name m1p m1n m3p m3n
  let margin = @n.xdut.xcore.x{$name}.nsg13_lv_nmos[vds] - @n.xdut.xcore.x{$name}.nsg13_lv_nmos[vdss]
  let core_margin = core_margin + (margin - core_margin)*(margin lt core_margin)
end
foreach name m2p m2n
  let margin = @n.xdut.xcore.x{$name}.nsg13_lv_pmos[vds] - @n.xdut.xcore.x{$name}.nsg13_lv_pmos[vdss]
  let core_margin = core_margin + (margin - core_margin)*(margin lt core_margin)
end
let tail_margin_min_mv = 1000*tail_margin
let core_margin_min_mv = 1000*core_margin
echo "tail_margin_min_mv = $&tail_margin_min_mv"
echo "core_margin_min_mv = $&core_margin_min_mv"

* NODES
let v_inp = v(inp)
let v_inn = v(inn)
let v_v3p = v(xdut.xcore.v3p)
let v_v3n = v(xdut.xcore.v3n)
let v_outp = v(outp)
let v_outn = v(outn)
let v_vcm = (v(outp) + v(outn))/2
let v_vg1 = v(xdut.vg1)
let v_vbias = v(xdut.vbias)
let v_vbp = v(xdut.vbp)
let v_vb = v(xdut.xtail.vb)
let v_iref = v(iref)
let v_idac = v(xdut.idac)
let v_sense = v(xdut.sense)
echo "v_inp = $&v_inp"
echo "v_inn = $&v_inn"
echo "v_v3p = $&v_v3p"
echo "v_v3n = $&v_v3n"
echo "v_outp = $&v_outp"
echo "v_outn = $&v_outn"
echo "v_vcm = $&v_vcm"
echo "v_vg1 = $&v_vg1"
echo "v_vbias = $&v_vbias"
echo "v_vbp = $&v_vbp"
echo "v_vb = $&v_vb"
echo "v_iref = $&v_iref"
echo "v_idac = $&v_idac"
echo "v_sense = $&v_sense"
.endc
.end
