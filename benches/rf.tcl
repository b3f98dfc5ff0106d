set root [pwd]
source [file join $root scripts rawfile.tcl]
source [file join $root scripts rfmeas.tcl]
source [file join $root scripts calibrate.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CAP} {
    if {![info exists env($name)]} {
        puts stderr "rf: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)

# C4 AT THE CORNER
# c is C4 at the corner, so the fixed multiples of nominal are scaled back by the corner's MIM factor
set capFactors {typ 1.0 wcs 1.1 bcs 0.9}
if {![dict exists $capFactors $env(SIGNOFF_CAP)]} {
    puts stderr "rf: unknown cap corner $env(SIGNOFF_CAP)"
    exit 1
}
set capFactor [dict get $capFactors $env(SIGNOFF_CAP)]
set c4Scales [list [expr {0.72 / $capFactor}] 0.8 1.0 1.2 [expr {1.32 / $capFactor}]]

set common [format {.include "%s"
.include "%s"
.include "%s"
.param vdd=%s
} $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $vdd]

# C4 BY ITS NODES
# Extracted devices are renumbered, so the two MIMs are found by their nodes (boost node and the
# in-phase output) inside cgab_core, in the schematic and the extracted netlist alike. With
# resistance extracted a net's pieces are NET__*, which count as the net.
proc c4Instances {netlist} {
    set found {}
    set inside 0
    foreach line [split [calibrate::readFile $netlist] \n] {
        set fields [string tolower [string trim $line]]
        if {[string match ".subckt cgab_core *" $fields]} {
            set inside 1
        } elseif {[string match ".ends*" $fields]} {
            set inside 0
        } elseif {$inside && [llength $fields] >= 4 && [lindex $fields 3] eq "cap_cmim"} {
            set nodes {}
            foreach node [lrange $fields 1 2] {
                regsub {__.*$} $node {} node
                lappend nodes $node
            }
            set nodes [lsort $nodes]
            if {$nodes eq {outp v3p} || $nodes eq {outn v3n}} {
                lappend found [lindex $fields 0]
            }
        }
    }
    return $found
}
set c4Names [c4Instances $env(SIGNOFF_NETLIST)]
if {[llength $c4Names] != 2} {
    puts stderr "rf: found [llength $c4Names] C4 MIMs in $env(SIGNOFF_NETLIST), not two: $c4Names"
    exit 1
}

# CALIBRATION AND HELD CODE
# the same 2 ns step limit as the core bench, with which the cold corners finish
set bits [calibrate::bits rf $dir $root $common $vdd 2n]
set code [calibrate::code $bits]
set ties [calibrate::ties $bits]

# SOURCE AND BIAS
# port 1 is a floating 100 ohm source whose resistors are held at 290 K
proc sourceDeck {root ties temp dtemp} {
    return [format {.include "%s/spice/katcgboost.sp"
%s
vsup vdd 0 {vdd}
iref vdd iref {10u*(%s+273.15)/298.15}
vvcm vcm_ref 0 0.6
vrf sp sn dc 0 ac 1
rsp sp ap 50 dtemp=%s
rsn sn an 50 dtemp=%s
rfp sp 0 1g noisy=0
rfn sn 0 1g noisy=0
ccp ap inp 10p
ccn an inn 10p
} $root $ties $temp $dtemp $dtemp]
}

# SMALL-SIGNAL SESSION
set source_dtemp [expr {16.85 - $temp}]
set small "* rf small-signal session\n$common"
append small [sourceDeck $root $ties $temp $source_dtemp]
append small [format {* port 2: opened for gain, S11 and noise, 100 ohm for the two-port runs
vp2 qp qn dc 0 ac 0
rqp qp bp 1e12 noisy=0
rqn qn bn 1e12 noisy=0
rfq qp 0 1g noisy=0
rfr qn 0 1g noisy=0
cqp bp outp 10p
cqn bn outn 10p
clp outp 0 50f
cln outn 0 50f
xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog
.control
op
ac lin 11 2.40e9 2.50e9
write %s v(inp) v(inn) v(outp) v(outn) i(vrf)
noise v(outp,outn) vrf lin 3 2.40e9 2.50e9 1
setplot noise1
write %s inoise_spectrum onoise_spectrum
setplot noise2
print all > %s
ac dec 20 1e8 1e10
write %s v(inp) v(inn) v(outp) v(outn) i(vrf)
noise v(outp,outn) vrf dec 20 1e9 5e9 1
setplot noise3
write %s inoise_spectrum onoise_spectrum
noise v(outp,outn) vrf lin 3 0.75e9 0.85e9 1
setplot noise5
write %s inoise_spectrum onoise_spectrum
setplot noise6
print all > %s
} [file join $dir band.raw] [file join $dir noise.raw] [file join $dir noise_table.txt] \
    [file join $dir wide.raw] [file join $dir noise_wide.raw] [file join $dir noise_0g8.raw] \
    [file join $dir noise_table_0g8.txt]]
set index 0
foreach scale $c4Scales {
    foreach name $c4Names {
        append small [format "alter @c.xdut.xcore.%s.c1\[m\] = %s\n" $name $scale]
    }
    append small [format {alter rqp = 50
alter rqn = 50
alter vrf acmag = 1
alter vp2 acmag = 0
ac dec 20 1e8 1e10
write %s v(inp) v(inn) v(outp) v(outn) i(vrf) i(vp2)
alter vrf acmag = 0
alter vp2 acmag = 1
ac dec 20 1e8 1e10
write %s v(inp) v(inn) v(outp) v(outn) i(vrf) i(vp2)
} [file join $dir port_a$index.raw] [file join $dir port_b$index.raw]]
    incr index
}
append small ".endc\n.end\n"
calibrate::writeFile [file join $dir small.sp] $small
calibrate::ngspice rf [file join $dir small.sp]

# MID-SCALE CODE
# gain and noise figure with code 16 held, as before calibration
set midTies [calibrate::ties {1 0 0 0 0}]
set mid "* rf at mid-scale code\n$common"
append mid [sourceDeck $root $midTies $temp $source_dtemp]
append mid [format {clp outp 0 50f
cln outn 0 50f
xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog
.control
op
ac lin 11 2.40e9 2.50e9
write %s v(inp) v(inn) v(outp) v(outn)
noise v(outp,outn) vrf lin 3 2.40e9 2.50e9 1
setplot noise1
write %s inoise_spectrum onoise_spectrum
.endc
.end
} [file join $dir mid_band.raw] \
    [file join $dir mid_noise.raw]]
calibrate::writeFile [file join $dir mid.sp] $mid
calibrate::ngspice rf [file join $dir mid.sp]

# GAIN AND S11
proc difference {plot plus minus} {
    set result {}
    foreach a [rawfile::vector $plot $plus] b [rawfile::vector $plot $minus] {
        lappend result [rfmeas::sub $a $b]
    }
    return $result
}

proc frequencies {plot} {
    set result {}
    foreach value [rawfile::vector $plot frequency] {
        lappend result [lindex $value 0]
    }
    return $result
}

set band [rawfile::plot [rawfile::read [file join $dir band.raw]] "AC*"]
set freqs [frequencies $band]
set vin [difference $band v(inp) v(inn)]
set vout [difference $band v(outp) v(outn)]
set s11 {}
foreach v1 $vin v2 $vout current [rawfile::vector $band i(vrf)] {
    set zin [rfmeas::div $v1 [rfmeas::mul -1 $current]]
    lappend s11 [rfmeas::db20 [rfmeas::s11_from_zin $zin 100.0]]
}
set gains {}
foreach v1 $vin v2 $vout {
    lappend gains [rfmeas::db20 [rfmeas::div $v2 $v1]]
}
set gain [rfmeas::at_frequency $freqs $gains 2.45e9]
set s11Worst [rfmeas::worst $s11 max]

# MID-SCALE FIGURES
set midBand [rawfile::plot [rawfile::read [file join $dir mid_band.raw]] "AC*"]
set midGains {}
foreach v1 [difference $midBand v(inp) v(inn)] v2 [difference $midBand v(outp) v(outn)] {
    lappend midGains [rfmeas::db20 [rfmeas::div $v2 $v1]]
}
set gainMid [rfmeas::at_frequency [frequencies $midBand] $midGains 2.45e9]
set midNoise [rawfile::plot [rawfile::read [file join $dir mid_noise.raw]] "*noise*"]
set inoiseMid [rfmeas::at_frequency [frequencies $midNoise] [rawfile::vector $midNoise inoise_spectrum] 2.45e9]
set nfMid [rfmeas::nf_db [expr {[lindex $inoiseMid 0] ** 2}] 100.0 290.0]

# NOISE FIGURE
set noise [rawfile::plot [rawfile::read [file join $dir noise.raw]] "*noise*"]
set inoise [rfmeas::at_frequency [frequencies $noise] [rawfile::vector $noise inoise_spectrum] 2.45e9]
set nf [rfmeas::nf_db [expr {[lindex $inoise 0] ** 2}] 100.0 290.0]
set noiseLow [rawfile::plot [rawfile::read [file join $dir noise_0g8.raw]] "*noise*"]
set inoiseLow [rfmeas::at_frequency [frequencies $noiseLow] [rawfile::vector $noiseLow inoise_spectrum] 0.8e9]
set nfLow [rfmeas::nf_db [expr {[lindex $inoiseLow 0] ** 2}] 100.0 290.0]

# ROLLETT K
set kValues {}
for {set index 0} {$index < [llength $c4Scales]} {incr index} {
    set runA [rawfile::plot [rawfile::read [file join $dir port_a$index.raw]] "AC*"]
    set runB [rawfile::plot [rawfile::read [file join $dir port_b$index.raw]] "AC*"]
    set kLeast {}
    foreach v1a [difference $runA v(inp) v(inn)] v2a [difference $runA v(outp) v(outn)] \
            i1a [rawfile::vector $runA i(vrf)] i2a [rawfile::vector $runA i(vp2)] \
            v1b [difference $runB v(inp) v(inn)] v2b [difference $runB v(outp) v(outn)] \
            i1b [rawfile::vector $runB i(vrf)] i2b [rawfile::vector $runB i(vp2)] {
        set y [rfmeas::y_from_runs $v1a $v2a [rfmeas::mul -1 $i1a] [rfmeas::mul -1 $i2a] \
            $v1b $v2b [rfmeas::mul -1 $i1b] [rfmeas::mul -1 $i2b]]
        lappend kLeast [rfmeas::rollett {*}[rfmeas::y_to_s {*}$y 100.0]]
    }
    lappend kValues [rfmeas::worst $kLeast min]
    puts [format "k_c4_%d = %.4f" $index [lindex $kValues end]]
}

# CURVES
# gain, S11 and noise figure against frequency, for the datasheet's plots
set wide [rawfile::plot [rawfile::read [file join $dir wide.raw]] "AC*"]
set noiseWide [rawfile::plot [rawfile::read [file join $dir noise_wide.raw]] "*noise*"]
set noiseFreqs [frequencies $noiseWide]
set noiseValues [rawfile::vector $noiseWide inoise_spectrum]
set curves [open [file join $dir curves.csv] w]
puts $curves "frequency_hz,gain_db,s11_db,nf_db"
foreach f [frequencies $wide] v1 [difference $wide v(inp) v(inn)] \
        v2 [difference $wide v(outp) v(outn)] current [rawfile::vector $wide i(vrf)] {
    set zin [rfmeas::div $v1 [rfmeas::mul -1 $current]]
    set nfText ""
    if {$f >= [lindex $noiseFreqs 0] && $f <= [lindex $noiseFreqs end]} {
        set inoiseHere [rfmeas::at_frequency $noiseFreqs $noiseValues $f]
        set nfText [format %.4f [rfmeas::nf_db [expr {[lindex $inoiseHere 0] ** 2}] 100.0 290.0]]
    }
    puts $curves [format "%.6g,%.4f,%.4f,%s" $f [rfmeas::db20 [rfmeas::div $v2 $v1]] \
        [rfmeas::db20 [rfmeas::s11_from_zin $zin 100.0]] $nfText]
}
close $curves

puts "code = $code"
puts [format "gain_db = %.3f" $gain]
puts [format "nf_db = %.3f" $nf]
puts [format "s11_db = %.3f" $s11Worst]
puts [format "k_min = %.4f" [rfmeas::worst $kValues min]]
puts [format "nf_db_0g8 = %.3f" $nfLow]
puts [format "gain_db_mid = %.3f" $gainMid]
puts [format "nf_db_mid = %.3f" $nfMid]
