set root [pwd]
source [file join $root scripts calibrate.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "cm_loop_gain: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)

# CUT IN CC
# Each Cc plate on a boost node is moved onto a break node of its own. Extracted devices are
# renumbered, so Cc is found by its nodes, in the schematic and the extracted core alike.
set out {}
set inside 0
set cuts 0
foreach line [split [calibrate::readFile $env(SIGNOFF_NETLIST)] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+cgab_core\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
        set inside 0
    } elseif {$inside && [regexp -nocase {^(\s*x\S+)\s+(\S+)\s+(\S+)\s+(cap_cmim\s.*)$} $line -> name a b rest]} {
        # with resistance extracted a net's pieces are NET__*, which count as the net
        regsub {__.*$} $a {} netA
        regsub {__.*$} $b {} netB
        foreach {boost gate side} {v3p g1n p v3n g1p n} {
            if {$netA eq $boost && $netB eq $gate} {
                set line "$name ccbreak$side $b $rest"
                incr cuts
            } elseif {$netA eq $gate && $netB eq $boost} {
                set line "$name $a ccbreak$side $rest"
                incr cuts
            }
        }
    }
    append out $line \n
}
if {$cuts != 2} {
    puts stderr "cm_loop_gain: found $cuts MIMs from a boost node to an M1 gate in the core, not 2"
    exit 1
}
set netlist [file join $dir netlist_cut.sp]
calibrate::writeFile $netlist $out

# DOUBLE INJECTION
# A series voltage source and a shunt current source at each break, both sides driven alike so
# that only the common mode is excited. Middlebrook: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), with
# T positive for negative feedback.
set deck [format {* katcgboost common-mode loop gain, broken in both Cc
.include "%s"
.include "%s"
.include "%s"
.include "%s/spice/katcgboost.sp"
.param vdd=%s
.include "%s/benches/held_bias.inc"
.include "%s/benches/code16.inc"

xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog

vinjp xdut.xcore.ccbreakp xdut.xcore.v3p dc 0 ac 1
vinjn xdut.xcore.ccbreakn xdut.xcore.v3n dc 0 ac 1
iinjp 0 xdut.xcore.v3p dc 0 ac 0
iinjn 0 xdut.xcore.v3n dc 0 ac 0

.control
save v(xdut.xcore.v3p) v(xdut.xcore.v3n) v(xdut.xcore.ccbreakp) v(xdut.xcore.ccbreakn)
+ i(vinjp) i(vinjn)
op

* VOLTAGE INJECTION
ac dec 40 1k 30g
let tv = -(v(xdut.xcore.v3p) + v(xdut.xcore.v3n))/(v(xdut.xcore.ccbreakp) + v(xdut.xcore.ccbreakn))
let cc_current = maximum(mag(i(vinjp))) + maximum(mag(i(vinjn))) - abs(maximum(mag(i(vinjp))) - maximum(mag(i(vinjn))))
echo "cc_current_a = $&cc_current"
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
} $env(SIGNOFF_HEADER) $netlist \
    $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
    $root $env(SIGNOFF_VDD) $root $root]
calibrate::writeFile [file join $dir loop.sp] $deck
set log [calibrate::ngspice cm_loop_gain [file join $dir loop.sp]]

# a break that is not in the Cc branch carries no current
if {![regexp {cc_current_a = (\S+)} $log -> current] || ![string is double -strict $current]
        || $current < 2e-6} {
    puts stderr "cm_loop_gain: no AC current through the breaks (see [file join $dir loop.log])"
    exit 1
}
foreach name {cm_loop_gain cm_loop_gain_hz cm_loop_phase_deg loop_gain_1meg loop_gain_2p45g} {
    if {![regexp "(?n)^$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        puts stderr "cm_loop_gain: $name missing (see [file join $dir loop.log])"
        exit 1
    }
    puts "$name = $value"
}
