katcgboost operating point: devices of the core and the tail mirror at code 16, with headroom margins

.include spice/katcgboost.sp
.include benches/held_bias.inc
.include benches/code16.inc

xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog

* CORNER
* the run's temperature as a voltage, which picks the slow hot floor of M2
btemp celsius 0 v=temper

* Device parameters are read by instance name, so under the sign-off tool this bench needs
* --schematic, because extracted netlists renumber the devices.
.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(iref) i(vsup) v(xdut.xcore.v3p) v(xdut.xcore.v3n)
+ v(xdut.xcore.s2p) v(xdut.xcore.s2n) v(xdut.xcore.vg4) v(xdut.vg1) v(xdut.vbias) v(xdut.vbp)
+ v(xdut.vb) v(xdut.xtail.vmid) v(xdut.outr) v(xdut.xtail.nr) v(xdut.xtail.v3r)
+ v(xdut.idac) v(xdut.sense) v(celsius)
op

* DEVICES
* PSP gives PMOS values with the polarity taken out, so a biased device reads positive throughout
foreach name xcore.xm1p xcore.xm1n xcore.xm3p xcore.xm3n xtail.xmtbp xtail.xmtbn xtail.xmtcp xtail.xmtcn xtail.xmtr xtail.xmtcr xtail.xm1r xtail.xm3r xtail.xmrb xtail.xmrc1 xtail.xmrc2 xtail.xmqb xtail.xmqc1 xtail.xmqc2 xtail.xmcv xtail.xmcf xamp.xmat xamp.xmaa xamp.xmab xamp.xmne xamp.xmnf xamp.xmvc xtail.xm1v xtail.xmmid
  let ids = @n.xdut.{$name}.nsg13_lv_nmos[ids]
  let vgs = @n.xdut.{$name}.nsg13_lv_nmos[vgs]
  let vds = @n.xdut.{$name}.nsg13_lv_nmos[vds]
  let vdsat = @n.xdut.{$name}.nsg13_lv_nmos[vdss]
  let margin = vds - vdsat
  echo "{$name}_ids = $&ids"
  echo "{$name}_vgs = $&vgs"
  echo "{$name}_vds = $&vds"
  echo "{$name}_vdsat = $&vdsat"
  echo "{$name}_margin = $&margin"
end
foreach name xcore.xm2p xcore.xm2n xcore.xm4p xcore.xm4n xtail.xm4r xtail.xm2r xamp.xmla xamp.xmlb xamp.xmlc xamp.xmld xamp.xmpd xtail.xmqd xtail.xmgd xtail.xmdf xtail.xmcb xtail.xmcp xtail.xmcu xtail.xmci
  let ids = @n.xdut.{$name}.nsg13_lv_pmos[ids]
  let vgs = @n.xdut.{$name}.nsg13_lv_pmos[vgs]
  let vds = @n.xdut.{$name}.nsg13_lv_pmos[vds]
  let vdsat = @n.xdut.{$name}.nsg13_lv_pmos[vdss]
  let margin = vds - vdsat
  echo "{$name}_ids = $&ids"
  echo "{$name}_vgs = $&vgs"
  echo "{$name}_vds = $&vds"
  echo "{$name}_vdsat = $&vdsat"
  echo "{$name}_margin = $&margin"
end

* MARGINS
* Each reads in millivolts above its floor, so a negative value is a miss: the tails' upper
* devices 50 mV above vdss (the lower ones sit in triode by design), M1 and M3 100 mV, M2 100 mV
* (50 mV at slow hot), the vg1 feed saturated with vg1 at least 150 mV below vdd, the boost
* nodes above 0.5 V and every replica and amplifier device saturated.
let tail_margin = 10
foreach name xmtcp xmtcn
  let margin = @n.xdut.xtail.{$name}.nsg13_lv_nmos[vds] - @n.xdut.xtail.{$name}.nsg13_lv_nmos[vdss] - 0.05
  let tail_margin = tail_margin + (margin - tail_margin)*(margin lt tail_margin)
end
let m1_margin = 10
foreach name xm1p xm1n
  let margin = @n.xdut.xcore.{$name}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$name}.nsg13_lv_nmos[vdss] - 0.1
  let m1_margin = m1_margin + (margin - m1_margin)*(margin lt m1_margin)
end
let m3_margin = 10
foreach name xm3p xm3n
  let margin = @n.xdut.xcore.{$name}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$name}.nsg13_lv_nmos[vdss] - 0.1
  let m3_margin = m3_margin + (margin - m3_margin)*(margin lt m3_margin)
end
* M2 takes the slow hot relief as overdrive, so its floor is 50 mV at 1.08 V and 125 C
let m2_floor = 0.1 - 0.05*(v(vdd) lt 1.1)*(v(celsius) gt 100)
let m2_margin = 10
foreach name xm2p xm2n
  let margin = @n.xdut.xcore.{$name}.nsg13_lv_pmos[vds] - @n.xdut.xcore.{$name}.nsg13_lv_pmos[vdss] - m2_floor
  let m2_margin = m2_margin + (margin - m2_margin)*(margin lt m2_margin)
end
let m4_margin = 10
foreach name xm4p xm4n
  let margin = @n.xdut.xcore.{$name}.nsg13_lv_pmos[vds] - @n.xdut.xcore.{$name}.nsg13_lv_pmos[vdss]
  let m4_margin = m4_margin + (margin - m4_margin)*(margin lt m4_margin)
end
let replica_margin = 10
foreach name xtail.xmtcr xtail.xm1r xtail.xm3r xamp.xmaa xamp.xmab xamp.xmat xamp.xmnf xamp.xmvc
  let margin = @n.xdut.{$name}.nsg13_lv_nmos[vds] - @n.xdut.{$name}.nsg13_lv_nmos[vdss]
  let replica_margin = replica_margin + (margin - replica_margin)*(margin lt replica_margin)
end
foreach name xtail.xm2r xamp.xmlc xamp.xmld xamp.xmpd xtail.xmdf xtail.xmcu xtail.xmci
  let margin = @n.xdut.{$name}.nsg13_lv_pmos[vds] - @n.xdut.{$name}.nsg13_lv_pmos[vdss]
  let replica_margin = replica_margin + (margin - replica_margin)*(margin lt replica_margin)
end
let feed_margin = @n.xdut.xtail.xmgd.nsg13_lv_pmos[vds] - @n.xdut.xtail.xmgd.nsg13_lv_pmos[vdss]
let vg1_margin = v(vdd) - v(xdut.vg1) - 0.15
let boost_margin = v(xdut.xcore.v3p) - 0.5
let boost_margin = boost_margin + (v(xdut.xcore.v3n) - 0.5 - boost_margin)*(v(xdut.xcore.v3n) - 0.5 lt boost_margin)
let m2_degeneration_mv = 1000*(v(vdd) - (v(xdut.xcore.s2p) + v(xdut.xcore.s2n))/2)
let m2_vdsat_mv = 1000*@n.xdut.xcore.xm2p.nsg13_lv_pmos[vdss]
let tail_margin_mv = 1000*tail_margin
let tail_lower_vds_mv = 1000*@n.xdut.xtail.xmtbp.nsg13_lv_nmos[vds]
let m1_margin_mv = 1000*m1_margin
let m3_margin_mv = 1000*m3_margin
let m2_margin_mv = 1000*m2_margin
let m4_margin_mv = 1000*m4_margin
let replica_margin_mv = 1000*replica_margin
let feed_margin_mv = 1000*feed_margin
let vg1_margin_mv = 1000*vg1_margin
let boost_margin_mv = 1000*boost_margin
let core_margin = tail_margin
foreach name m1_margin m3_margin m2_margin m4_margin replica_margin feed_margin vg1_margin boost_margin
  let core_margin = core_margin + ({$name} - core_margin)*({$name} lt core_margin)
end
let margin_min_mv = 1000*core_margin
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_lower_vds_mv = $&tail_lower_vds_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m3_margin_mv = $&m3_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "m2_degeneration_mv = $&m2_degeneration_mv"
echo "m2_vdsat_mv = $&m2_vdsat_mv"
echo "m4_margin_mv = $&m4_margin_mv"
echo "replica_margin_mv = $&replica_margin_mv"
echo "feed_margin_mv = $&feed_margin_mv"
echo "vg1_margin_mv = $&vg1_margin_mv"
echo "boost_margin_mv = $&boost_margin_mv"
echo "margin_min_mv = $&margin_min_mv"

* HEADROOM CHAIN
* vdd = (vdd - vg1) + VGS1 + input node, and the input node is the tail's drain. The slack is what
* is left once the feed and the tail each have their vdss and the tail its 50 mV.
let chain_vdd_mv = 1000*v(vdd)
let chain_feed_vsd_mv = 1000*(v(vdd) - v(xdut.vg1))
let chain_feed_vdsat_mv = 1000*@n.xdut.xtail.xmgd.nsg13_lv_pmos[vdss]
let chain_vgs1_mv = 1000*(v(xdut.vg1) - v(inp))
let chain_input_mv = 1000*v(inp)
* the tail's floor is its stack, the lower device's drop plus the upper one's vdss
let chain_tail_vdsat_mv = 1000*(@n.xdut.xtail.xmtbp.nsg13_lv_nmos[vds] + @n.xdut.xtail.xmtcp.nsg13_lv_nmos[vdss])
let chain_slack_mv = chain_vdd_mv - chain_feed_vdsat_mv - chain_vgs1_mv - chain_tail_vdsat_mv - 50
foreach name chain_vdd_mv chain_feed_vsd_mv chain_feed_vdsat_mv chain_vgs1_mv chain_input_mv chain_tail_vdsat_mv chain_slack_mv
  let value = {$name}
  echo "{$name} = $&value"
end

* M2 CURRENT
let m2_ids_ua = 1e6*@n.xdut.xcore.xm2p.nsg13_lv_pmos[ids]
let m2_headroom_mv = 1000*(@n.xdut.xcore.xm2p.nsg13_lv_pmos[vds] - @n.xdut.xcore.xm2p.nsg13_lv_pmos[vdss])
echo "m2_ids_ua = $&m2_ids_ua"
echo "m2_headroom_mv = $&m2_headroom_mv"

* NODE CAPACITANCE BY DEVICE
* overlap and junction on each drain, and the whole M1 gate, in fF; Miller terms are not included
foreach name xm1p xm3p
  let drain_ff = 1e15*(@n.xdut.xcore.{$name}.nsg13_lv_nmos[cgdol] + @n.xdut.xcore.{$name}.nsg13_lv_nmos[cjd])
  echo "{$name}_drain_ff = $&drain_ff"
end
foreach name xm2p xm4p
  let drain_ff = 1e15*(@n.xdut.xcore.{$name}.nsg13_lv_pmos[cgdol] + @n.xdut.xcore.{$name}.nsg13_lv_pmos[cjd])
  echo "{$name}_drain_ff = $&drain_ff"
end
let m1_gate_ff = 1e15*(@n.xdut.xcore.xm1p.nsg13_lv_nmos[cgg] + @n.xdut.xcore.xm1p.nsg13_lv_nmos[cgsol] + @n.xdut.xcore.xm1p.nsg13_lv_nmos[cgdol])
let m1_gate_drain_ff = 1e15*@n.xdut.xcore.xm1p.nsg13_lv_nmos[cgdol]
echo "xm1p_gate_ff = $&m1_gate_ff"
echo "xm1p_gate_drain_ff = $&m1_gate_drain_ff"

* SUPPLY
* comparator clock held low, so this is the analog part at code 16
let supply_ua = -1e6*i(vsup)
let power_mw = -1e3*i(vsup)*v(vdd)
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"

* NODES
let v_inp = v(inp)
let v_inn = v(inn)
let v_v3p = v(xdut.xcore.v3p)
let v_v3n = v(xdut.xcore.v3n)
let v_vg4 = v(xdut.xcore.vg4)
let v_outp = v(outp)
let v_outn = v(outn)
let v_vcm = (v(outp) + v(outn))/2
let v_vg1 = v(xdut.vg1)
let v_vbias = v(xdut.vbias)
let v_vmid = v(xdut.xtail.vmid)
let v_vbp = v(xdut.vbp)
let v_vb = v(xdut.vb)
let v_outr = v(xdut.outr)
let v_nr = v(xdut.xtail.nr)
let v_v3r = v(xdut.xtail.v3r)
let v_iref = v(iref)
let v_idac = v(xdut.idac)
let v_sense = v(xdut.sense)
foreach name v_inp v_inn v_v3p v_v3n v_vg4 v_outp v_outn v_vcm v_vg1 v_vbias v_vmid v_vbp v_vb v_outr v_nr v_v3r v_iref v_idac v_sense
  let value = {$name}
  echo "{$name} = $&value"
end
.endc
.end
