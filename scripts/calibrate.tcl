namespace eval calibrate {}

proc calibrate::readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc calibrate::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Fails on anything in the log that makes the run worthless, since ngspice's exit code is not reliable.
proc calibrate::ngspice {bench deck} {
    set log [file rootname $deck].log
    catch {exec ngspice -b $deck >& $log}
    set text [readFile $log]
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal)\M}
        {Warning from checkvalid}
        {Timestep too small}
        {simulation\(s\) aborted}
        {(?i)transient op}
        {no data saved}
    } {
        if {[regexp -- $pattern $text line]} {
            puts stderr "$bench: $deck: [string trim $line] (see $log)"
            exit 1
        }
    }
    return $text
}

# Runs the whole circuit from the supply ramp through reset release until done, and returns the
# held bits, most significant first. common holds the header, netlist, cell and vdd lines, and
# maxStep limits the transient's time step.
proc calibrate::bits {bench dir root common vdd {maxStep 10n}} {
    set deck "* $bench calibration transient\n$common"
    append deck [format {.include "%s/spice/katcgboost.sp"
.param tclk=250n
.param trel=8.0625u
.include "%s/benches/stimulus.inc"
clp outp 0 50f
cln outn 0 50f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cdone done 0 5f
xdut vdd 0 inp inn outp outn iref vcm_ref clk rst_n done code4 code3 code2 code1 code0 katcgboost
.control
save v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 11.6u 0 %s
meas tran done_end find v(done) at=11.5u
meas tran code4_end find v(code4) at=11.5u
meas tran code3_end find v(code3) at=11.5u
meas tran code2_end find v(code2) at=11.5u
meas tran code1_end find v(code1) at=11.5u
meas tran code0_end find v(code0) at=11.5u
echo "calibration_done $&done_end"
echo "calibration_bits $&code4_end $&code3_end $&code2_end $&code1_end $&code0_end"
.endc
.end
} $root $root $maxStep]
    writeFile [file join $dir calibration.sp] $deck
    set log [ngspice $bench [file join $dir calibration.sp]]
    if {![regexp {calibration_done (\S+)} $log -> done] || $done < $vdd / 2} {
        puts stderr "$bench: the calibration never raised done"
        exit 1
    }
    if {![regexp {calibration_bits (\S+) (\S+) (\S+) (\S+) (\S+)} $log -> b4 b3 b2 b1 b0]} {
        puts stderr "$bench: no code in [file join $dir calibration.log]"
        exit 1
    }
    set bits {}
    foreach level [list $b4 $b3 $b2 $b1 $b0] {
        lappend bits [expr {$level > $vdd / 2}]
    }
    return $bits
}

proc calibrate::code {bits} {
    set code 0
    foreach bit $bits {
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

# tie cells hold the code found, and cmp_clk is held low so the comparator idles
proc calibrate::ties {bits} {
    set ties {}
    foreach bit $bits index {4 3 2 1 0} {
        append ties "xtie$index code$index vdd 0 sg13g2_tie[expr {$bit ? {hi} : {lo}}]\n"
    }
    append ties "xtieclk cmp_clk vdd 0 sg13g2_tielo\n"
    return $ties
}
