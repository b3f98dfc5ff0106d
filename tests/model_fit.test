package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rawfile.tcl]
source [file join $root scripts modelfit.tcl]
set cases [file join $root tests cases]

# HELPERS
proc relative {found expected} {
    expr {abs($found - $expected) / abs($expected)}
}

proc within {tolerance args} {
    foreach {found expected} $args {
        if {[relative $found $expected] > $tolerance} {
            return "$found is not within $tolerance of $expected"
        }
    }
    return ok
}

proc sweep {gain f0 q fz} {
    set freqs {}
    set values {}
    for {set index 0} {$index <= 40} {incr index} {
        set f [expr {3e8 * (10e9 / 3e8) ** ($index / 40.0)}]
        lappend freqs $f
        lappend values [modelfit::response $gain $f0 $q $fz $f]
    }
    list $freqs $values
}

proc fitted {gain fp1 fp2 fz} {
    modelfit::poles {*}[sweep $gain {*}[modelfit::pair $fp1 $fp2] $fz] 1e-6
}

proc realFit {fit} {
    modelfit::realPoles [dict get $fit f0] [dict get $fit q]
}

# worst relative error of a fit against the response it was fitted to
proc worstError {fit freqs values} {
    set worst 0.0
    foreach f $freqs value $values {
        lassign [modelfit::response [dict get $fit gain] [dict get $fit f0] [dict get $fit q] \
            [dict get $fit fz] $f] re im
        lassign $value expectedRe expectedIm
        set worst [expr {max($worst, hypot($re - $expectedRe, $im - $expectedIm) \
            / hypot($expectedRe, $expectedIm))}]
    }
    return $worst
}

# CUBIC TERM
test model_fit-1.1 {known cubic with an offset and a fifth-order term} -body {
    set xs {}
    set ys {}
    for {set index -30} {$index <= 30} {incr index} {
        set x [expr {$index * 4e-3}]
        lappend xs $x
        lappend ys [expr {0.013 + 3.7 * ($x - 2.4 * $x ** 3) + 40.0 * $x ** 5}]
    }
    set fit [modelfit::cubic $xs $ys]
    within 1e-6 [dict get $fit gain] 3.7 [dict get $fit a3] -2.4 [dict get $fit offset] 0.013
} -result ok

test model_fit-1.2 {expansive cubic keeps its sign} -body {
    set xs {}
    set ys {}
    for {set index -10} {$index <= 10} {incr index} {
        set x [expr {$index * 0.01}]
        lappend xs $x
        lappend ys [expr {2.0 * ($x + 0.8 * $x ** 3)}]
    }
    within 1e-6 [dict get [modelfit::cubic $xs $ys] a3] 0.8
} -result ok

test model_fit-1.3 {too few points} -body {
    modelfit::cubic {0 0.1 0.2} {0 1 2}
} -returnCodes error -result {modelfit: polynomial needs at least 6 points, got 3}

# POLES AND ZERO
test model_fit-2.1 {known poles and zero} -body {
    set fit [fitted 6.8 3.1e9 11e9 24e9]
    lassign [realFit $fit] fp1 fp2
    within 1e-4 [dict get $fit gain] 6.8 $fp1 3.1e9 $fp2 11e9 [dict get $fit fz] 24e9
} -result ok

test model_fit-2.2 {lower pole first in the data} -body {
    set fit [fitted 5.0 2e9 9e9 0]
    lassign [realFit $fit] fp1 fp2
    list [within 1e-4 $fp1 2e9 $fp2 9e9] \
        [expr {abs(1e9 / [dict get $fit fz]) < 1e-3 || [dict get $fit fz] == 0}]
} -result {ok 1}

test model_fit-2.3 {lower pole second in the data} -body {
    lassign [realFit [fitted 5.0 9e9 2e9 0]] fp1 fp2
    within 1e-4 $fp1 2e9 $fp2 9e9
} -result ok

test model_fit-2.4 {right-half-plane zero} -body {
    set fit [fitted 4.0 3e9 7e9 -15e9]
    lassign [realFit $fit] fp1 fp2
    within 1e-4 $fp1 3e9 $fp2 7e9 [dict get $fit fz] -15e9
} -result ok

test model_fit-2.5 {response of zero} -body {
    modelfit::poles {1e9 2e9 3e9 4e9} {{1 0} {0 0} {1 0} {1 0}} 0.03
} -returnCodes error -result {modelfit: response of zero or at a frequency of 2e9 Hz}

# Equal poles sit at q = 0.5 exactly, where a fit through two real poles has its edge.
test model_fit-2.6 {two equal poles} -body {
    lassign [sweep 31.8 1.3e9 0.5 20e9] freqs values
    set fit [modelfit::poles $freqs $values 1e-6]
    list [within 1e-5 [dict get $fit gain] 31.8 [dict get $fit f0] 1.3e9 [dict get $fit q] 0.5 \
        [dict get $fit fz] 20e9] [expr {[worstError $fit $freqs $values] < 1e-6}]
} -result {ok 1}

test model_fit-2.7 {complex pair of q 0.7} -body {
    lassign [sweep 31.8 1.4e9 0.7 20e9] freqs values
    set fit [modelfit::poles $freqs $values 1e-6]
    list [within 1e-5 [dict get $fit gain] 31.8 [dict get $fit f0] 1.4e9 [dict get $fit q] 0.7 \
        [dict get $fit fz] 20e9] [expr {[worstError $fit $freqs $values] < 1e-6}]
} -result {ok 1}

test model_fit-2.8 {complex pair with a right-half-plane zero} -body {
    lassign [sweep 12.0 2.2e9 0.9 -12e9] freqs values
    set fit [modelfit::poles $freqs $values 1e-6]
    within 1e-5 [dict get $fit f0] 2.2e9 [dict get $fit q] 0.9 [dict get $fit fz] -12e9
} -result ok

test model_fit-2.9 {a complex pair has no real poles} -body {
    modelfit::realPoles 1.4e9 0.7
} -returnCodes error -result {modelfit: a pair with q = 0.7 > 0.5 is complex}

# A third pole at 3 GHz is beyond a pair and a zero, and the fit must say so.
test model_fit-2.10 {fit over its limit} -body {
    lassign [sweep 31.8 1.4e9 0.7 0] freqs values
    set values [lmap f $freqs value $values {
        lassign $value re im
        set x [expr {$f / 3e9}]
        list [expr {($re + $im * $x) / (1 + $x * $x)}] [expr {($im - $re * $x) / (1 + $x * $x)}]
    }]
    modelfit::poles $freqs $values 0.03
} -returnCodes error -match glob -result {modelfit: pole fit misses the response by * rms, over the limit of 0.03}

# DAC TRANSFER
test model_fit-3.1 {mid-scale level, step and bend} -body {
    set codes {}
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
        lappend levels [expr {0.61 - 7.5e-3 * ($code - 16) + 4e-5 * ($code - 16) ** 2}]
    }
    set fit [modelfit::dac $codes $levels]
    list [within 1e-6 [dict get $fit mid] 0.61 [dict get $fit step] -7.5e-3 [dict get $fit bend] 4e-5] \
        [expr {[dict get $fit residual] < 1e-9}]
} -result {ok 1}

# The line through codes 8, 16 and 24 keeps the slope, and its worst miss is 128 bend / 3 at code 16.
test model_fit-3.2 {straight line leaves the bend as its residual} -body {
    set codes {8 16 24}
    set levels [lmap code $codes {expr {0.6 - 8e-3 * ($code - 16) + 1e-4 * ($code - 16) ** 2}}]
    format %.4f [expr {1e3 * [dict get [modelfit::dac $codes $levels 0] residual]}]
} -result 4.2667

# TONES
test model_fit-4.1 {amplitudes of two tones and their third-order products} -body {
    set times {}
    set values {}
    set step 4e-12
    for {set index 0} {$index < 50000} {incr index} {
        set t [expr {20e-9 + $index * $step}]
        lappend times $t
        lappend values [expr {0.3 * cos(2 * $modelfit::pi * 2.45e9 * $t) \
            + 0.3 * sin(2 * $modelfit::pi * 2.455e9 * $t) \
            + 3e-4 * cos(2 * $modelfit::pi * 2.445e9 * $t + 1.0)}]
    }
    lmap amplitude [modelfit::tones $times $values 20e-9 200e-9 {2.445e9 2.45e9 2.455e9 2.46e9}] {
        format %.6f $amplitude
    }
} -result {0.000300 0.300000 0.300000 0.000000}

test model_fit-4.2 {cubic term from the third harmonic behind a known filter} -body {
    # vid = 0.02 cos(wt + 0.4) through x + a3 x^3 with a3 = -150, then H(3w) = 2 - 3j
    set a3 -150.0
    set amplitude 0.02
    set phase 0.4
    set input [list [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]]
    set third [expr {$a3 * $amplitude ** 3 / 4}]
    set shaped [list [expr {$third * cos(3 * $phase)}] [expr {$third * sin(3 * $phase)}]]
    set output3 [list [expr {2 * [lindex $shaped 0] + 3 * [lindex $shaped 1]}] \
        [expr {2 * [lindex $shaped 1] - 3 * [lindex $shaped 0]}]]
    within 1e-9 [modelfit::thirdHarmonic $input {0 0} $output3 {2 -3}] $a3
} -result ok

# INPUT ADMITTANCE
test model_fit-4.3 {capacitive input} -body {
    set fit [modelfit::admittance {0.0125 0.003} 2.45e9]
    within 1e-9 [dict get $fit gin] 0.0125 [dict get $fit cin] [expr {0.003 / (2 * $modelfit::pi * 2.45e9)}]
} -result ok

test model_fit-4.4 {inductive input is a conductance that rolls off} -body {
    # gin = 0.013 rolling off at 60 GHz, seen at 2.45 GHz
    set ratio [expr {2.45e9 / 60e9}]
    set y [list [expr {0.013 / (1 + $ratio ** 2)}] [expr {-0.013 * $ratio / (1 + $ratio ** 2)}]]
    set fit [modelfit::admittance $y 2.45e9]
    list [within 1e-9 [dict get $fit gin] 0.013 [dict get $fit fin] 60e9] [dict get $fit cin]
} -result {ok 0.0}

# BLOCK RUNS THAT FAIL
test model_fit-5.1 {garbled transfer sweep} -body {
    modelfit::vectors [file join $cases model_transfer_garbled.raw] "DC*" {v(inp) v(inn) v(outp) v(outn)}
} -returnCodes error -match glob -result {modelfit: rawfile: *model_transfer_garbled.raw: value "6.OOO*" of v(outn) at point 1 is not a number}

test model_fit-5.2 {missing noise run} -body {
    modelfit::vectors [file join $cases model_noise_absent.raw] "*noise*" {frequency onoise_spectrum}
} -returnCodes error -match glob -result {modelfit: rawfile: *model_noise_absent.raw: no such file}

test model_fit-5.3 {vector missing from a run} -body {
    modelfit::vectors [file join $cases two_plots_ascii.raw] "AC*" {frequency v(outn)}
} -returnCodes error -match glob -result {modelfit: rawfile: *has no vector "v(outn)"*}

test model_fit-5.4 {model run cut short or unparsed} -body {
    set channel [open [file join $cases model_ac_cut.log]]
    set log [read $channel]
    close $channel
    list [modelfit::figure $log model_vocm] \
        [catch {modelfit::figure $log model_gain_db} message] $message \
        [catch {modelfit::figure $log model_divider} message] $message
} -result {0.6039 1 {modelfit: no number for model_gain_db} 1 {modelfit: no number for model_divider}}

test model_fit-5.5 {figure run into a note on the same line} -body {
    modelfit::figure "vocm_2Note: Starting dynamic gmin stepping\n4 = 0.522351\n" vocm_24
} -returnCodes error -result {modelfit: no number for vocm_24}

# The cases are written by tests/cases/model_cases.tcl.
test model_fit-5.6 {harmonic run that ended early} -body {
    lassign [modelfit::vectors [file join $cases model_harmonic_short.raw] "Transient*" \
        {time v(inp) v(inn)}] times inp inn
    modelfit::phasors $times [lmap a $inp b $inn {expr {$a - $b}}] 200e-9 50e-9 {100e6 300e6}
} -returnCodes error -result {modelfit: 61 samples up to 2.3e-7 s do not fill the window to 2.5e-7 s evenly}

test model_fit-5.7 {harmonic file cut short} -body {
    modelfit::vectors [file join $cases model_harmonic_cut.raw] "Transient*" {time v(inp) v(inn)}
} -returnCodes error -match glob -result {modelfit: rawfile: *model_harmonic_cut.raw: values of plot "Transient Analysis (linearized)" are truncated at point 40 of 101}

test model_fit-5.8 {DAC sweep one code short} -body {
    lassign [modelfit::vectors [file join $cases model_dac_31.raw] "*" {codes vocm}] codes levels
    modelfit::fullSweep $codes $levels
} -returnCodes error -result {modelfit: DAC sweep holds 31 codes, not 32}

test model_fit-5.9 {DAC sweep with a code out of order} -body {
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes [expr {$code == 20 ? 21.0 : double($code)}]
    }
    modelfit::fullSweep $codes [lrepeat 32 0.6]
} -returnCodes error -result {modelfit: DAC sweep has code 21.0 where 20 belongs}

test model_fit-5.10 {whole DAC sweep} -body {
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes [expr {double($code)}]
    }
    modelfit::fullSweep $codes [lrepeat 32 0.6]
} -result {}

cleanupTests
