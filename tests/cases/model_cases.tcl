# Writes the model_*.raw block runs that tests/model_fit.test expects to fail.
# Run from anywhere: tclsh tests/cases/model_cases.tcl

set here [file dirname [file normalize [info script]]]
set pi 3.14159265358979323846

proc writeRaw {path title plotname names rows {points ""}} {
    if {$points eq ""} {
        set points [llength $rows]
    }
    set channel [open $path w]
    puts $channel "Title: $title"
    puts $channel "Plotname: $plotname"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [expr {[llength $names] / 2}]"
    puts $channel "No. Points: $points"
    puts $channel "Variables:"
    set index 0
    foreach {name type} $names {
        puts $channel "\t$index\t$name\t$type"
        incr index
    }
    puts $channel "Values:"
    set point 0
    foreach row $rows {
        puts -nonewline $channel " $point"
        foreach value $row {
            puts $channel [format "\t%.15e" $value]
        }
        puts $channel ""
        incr point
    }
    close $channel
}

# HARMONIC TRANSIENT
# A 17 mV tone at 100 MHz through a gain of 32 with a little third harmonic, sampled every 0.5 ns.
proc harmonicRows {start stop} {
    global pi
    set rows {}
    for {set index 0} {$start + $index * 0.5e-9 <= $stop + 1e-15} {incr index} {
        set t [expr {$start + $index * 0.5e-9}]
        set vid [expr {0.017 * cos(2 * $pi * 100e6 * $t)}]
        set vod [expr {32.0 * ($vid - 240.0 * $vid ** 3)}]
        lappend rows [list $t [expr {0.248 + $vid / 2}] [expr {0.248 - $vid / 2}] \
            [expr {0.6 + $vod / 2}] [expr {0.6 - $vod / 2}]]
    }
    return $rows
}
set names {time time v(inp) voltage v(inn) voltage v(outp) voltage v(outn) voltage}

# the run stopped 30 ns into the 50 ns window, and the file is whole
writeRaw [file join $here model_harmonic_short.raw] \
    "model case: harmonic run ended early, written by tests/cases/model_cases.tcl" \
    "Transient Analysis (linearized)" $names [harmonicRows 200e-9 230e-9]

# the file ends after 40 of its 101 points
writeRaw [file join $here model_harmonic_cut.raw] \
    "model case: harmonic file cut short, written by tests/cases/model_cases.tcl" \
    "Transient Analysis (linearized)" $names [lrange [harmonicRows 200e-9 250e-9] 0 39] 101

# DAC SWEEP
# codes 0 to 30, one short of the five-bit range
set rows {}
for {set code 0} {$code < 31} {incr code} {
    lappend rows [list 1.0 $code [expr {0.589 - 7.63e-3 * ($code - 16)}]]
}
writeRaw [file join $here model_dac_31.raw] \
    "model case: DAC sweep of 31 codes, written by tests/cases/model_cases.tcl" \
    constants {yes notype codes notype vocm notype} $rows
