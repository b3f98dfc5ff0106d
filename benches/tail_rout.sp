katcgboost tail mirror: output resistance and margin of the self-cascode tails against a single device

.include spice/katcgboost.sp

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
biref vdd iref i={10u*(temper+273.15)/298.15}
vvcm vcm_ref 0 0.6

* CODE 16
vb4 b4 0 {vdd}
vb4n b4n 0 0
vb3 b3 0 0
vb3n b3n 0 {vdd}
vb2 b2 0 0
vb2n b2n 0 {vdd}
vb1 b1 0 0
vb1n b1n 0 {vdd}
vb0 b0 0 0
vb0n b0n 0 {vdd}

* BLOCKS
* The tails are held at the replica's input node, which the bench copies in after a first op.
xtail vdd 0 iref tailp tailn vg1 vbp idac vb outr tail_mirror
xamp vdd 0 vb outr vcm_ref vbp vbp_amplifier
xdac vdd 0 idac vg1 vbias b4 b3 b2 b1 b0 b4n b3n b2n b1n b0n bias_dac
vtp tailp 0 0.25
vtn tailn 0 0.25

* SINGLE DEVICE
* The former tail, a 128/0.5 um device on a 2/0.5 um diode, from a copy of iref
.subckt single_tail vdd vss iref tail
xmrb iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xrin iref vb vss rppd w=1u l=4u b=0
xmtb tail vb vss vss sg13_lv_nmos w=128u l=0.5u ng=32
.ends single_tail
bisingle vdd irefs i={10u*(temper+273.15)/298.15}
xsingle vdd 0 irefs tails single_tail
vts tails 0 0.25

.control
save all

* Every op opens a plot of its own, so values are carried across in variables.
op
let vin = v(xtail.nr)
set vin = "$&vin"
alter vtp dc = $vin
alter vtn dc = $vin
alter vts dc = $vin
op
let tail_ua = -1e6*i(vtp)
let single_ua = -1e6*i(vts)
let tail_margin_mv = 1000*(@n.xtail.xmtcp.nsg13_lv_nmos[vds] - @n.xtail.xmtcp.nsg13_lv_nmos[vdss])
let lower_vds_mv = 1000*@n.xtail.xmtbp.nsg13_lv_nmos[vds]
let lower_triode_mv = 1000*(@n.xtail.xmtbp.nsg13_lv_nmos[vdss] - @n.xtail.xmtbp.nsg13_lv_nmos[vds])
let single_margin_mv = 1000*(@n.xsingle.xmtb.nsg13_lv_nmos[vds] - @n.xsingle.xmtb.nsg13_lv_nmos[vdss])
let input_node_v = v(tailp)
echo "input_node_v = $&input_node_v"
echo "tail_ua = $&tail_ua"
echo "single_ua = $&single_ua"
echo "tail_margin_mv = $&tail_margin_mv"
echo "single_margin_mv = $&single_margin_mv"
echo "lower_vds_mv = $&lower_vds_mv"
echo "lower_triode_mv = $&lower_triode_mv"
set tail_ua = "$&tail_ua"
set single_ua = "$&single_ua"

* OUTPUT RESISTANCE
* from a 10 mV step of the drains
let vstep = v(tailp) + 0.01
set vstep = "$&vstep"
alter vtp dc = $vstep
alter vtn dc = $vstep
alter vts dc = $vstep
op
let tail_rout_kohm = 10/(-1e6*i(vtp) - $tail_ua)
let single_rout_kohm = 10/(-1e6*i(vts) - $single_ua)
let rout_ratio = tail_rout_kohm/single_rout_kohm
echo "tail_rout_kohm = $&tail_rout_kohm"
echo "single_rout_kohm = $&single_rout_kohm"
echo "rout_ratio = $&rout_ratio"
.endc
.end
