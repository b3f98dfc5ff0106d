set root [pwd]
source [file join $root scripts calibrate.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "core: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)

# the bias blocks stay schematic: only the core comes from the layout, through SIGNOFF_NETLIST
set common [format {.include "%s"
.include "%s"
.include "%s"
.include "%s/spice/tail_mirror.sp"
.include "%s/spice/vbp_amplifier.sp"
.include "%s/spice/bias_dac.sp"
.include "%s/spice/cm_comparator.sp"
.param vdd=%s
} $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
    $root $root $root $root $vdd]

# CALIBRATION AND HELD CODE
# A 2 ns step limit: with the extracted core and 10 ns, the transient stopped on 'timestep too
# small' at node iref at both cold corners, a few clock edges after reset release.
set bits [calibrate::bits core $dir $root $common $vdd 2n]
set code [calibrate::code $bits]

# GAIN AT THE TONE
set deck "* core gain at the calibrated code\n$common"
append deck [format {.include "%s/spice/katcgboost.sp"
%s
vsup vdd 0 {vdd}
iref vdd iref {10u*(%s+273.15)/298.15}
vvcm vcm_ref 0 0.6
vrf sp sn dc 0 ac 1
rsp sp ap 50
rsn sn an 50
rfp sp 0 1g
rfn sn 0 1g
ccp ap inp 10p
ccn an inn 10p
clp outp 0 50f
cln outn 0 50f
xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog
.control
op
ac lin 1 2.45e9 2.45e9
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
echo "core_gain_db $&gain"
.endc
.end
} $root [calibrate::ties $bits] $temp]
calibrate::writeFile [file join $dir gain.sp] $deck
set log [calibrate::ngspice core [file join $dir gain.sp]]
if {![regexp {core_gain_db (\S+)} $log -> gain] || ![string is double -strict $gain]} {
    puts stderr "core: no gain in [file join $dir gain.log]"
    exit 1
}

puts "code = $code"
puts [format "gain_db = %.3f" $gain]
