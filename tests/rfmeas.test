package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rfmeas.tcl]

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

# COMPLEX ARITHMETIC
test rfmeas-1.1 {complex helpers on exact numbers} -body {
    list [rfmeas::add {1 2} {3 -1}] [rfmeas::sub {1 2} {3 -1}] [rfmeas::mul {1 2} {3 -1}] \
        [rfmeas::div {5 5} {3 -1}] [rfmeas::div 1 4] [rfmeas::abs {3 -4}] [rfmeas::db20 {0 10}]
} -result {{4.0 1.0} {-2.0 3.0} {5.0 5.0} {1.0 2.0} {0.25 0.0} 5.0 20.0}

test rfmeas-1.2 {division by zero} -body {
    rfmeas::div {1 1} {0 0}
} -returnCodes error -result {rfmeas: division of {1 1} by zero}

test rfmeas-1.3 {a value that is not a number} -body {
    rfmeas::add {1 x} 2
} -returnCodes error -result {rfmeas: "1 x" is not a real or complex number}

# TWO-PORT PARAMETERS
# Series resistor R between the ports: S11 = S22 = R/(R + 2 z0), S21 = S12 = 2 z0/(R + 2 z0).
test rfmeas-2.1 {series resistor from Y} -body {
    set y [expr {1.0 / 50}]
    rounded [lmap s [rfmeas::y_to_s $y -$y -$y $y 100] {lindex $s 0}]
} -result {0.2 0.8 0.8 0.2}

test rfmeas-2.2 {shunt resistor from Z} -body {
    # Shunt R across the line: S11 = -z0/(2R + z0), S21 = 2R/(2R + z0).
    rounded [lmap s [rfmeas::z_to_s 50 50 50 50 100] {lindex $s 0}]
} -result {-0.5 0.5 0.5 -0.5}

test rfmeas-2.3 {input reflection} -body {
    list [rfmeas::s11_from_zin 100 100] [rfmeas::s11_from_zin 300 100] [rfmeas::s11_from_zin {0 100} 100]
} -result {{0.0 0.0} {0.5 0.0} {0.0 1.0}}

test rfmeas-2.4 {Rollett k of an attenuator and of a unilateral two-port} -body {
    # 6 dB matched pad: s11 = s22 = 0, s21 = s12 = 0.5, so k = (1 + 0.0625)/0.5.
    list [rfmeas::rollett 0 0.5 0.5 0] [catch {rfmeas::rollett 0.1 0 2 0.1} message] $message
} -result {2.125 1 {rfmeas: Rollett k is undefined for a unilateral two-port (s12 s21 = 0)}}

# Y FROM TWO RUNS
set y_made {{2e-3 1e-3} {-1e-4 5e-5} {0.05 -0.02} {3e-3 4e-3}}

proc port_currents {y v1 v2} {
    lassign $y y11 y12 y21 y22
    list [rfmeas::add [rfmeas::mul $y11 $v1] [rfmeas::mul $y12 $v2]] \
        [rfmeas::add [rfmeas::mul $y21 $v1] [rfmeas::mul $y22 $v2]]
}

proc run {y v1 v2} {
    list $v1 $v2 {*}[port_currents $y $v1 $v2]
}

proc largest_error {found expected} {
    set worst 0.0
    foreach a $found b $expected {
        set worst [expr {max($worst, [rfmeas::abs [rfmeas::sub $a $b]] / [rfmeas::abs $b])}]
    }
    return $worst
}

test rfmeas-2.5 {Y back from two arbitrary excitations, in either order} -body {
    set run_a [run $y_made {0.7 0.2} {-0.1 0.45}]
    set run_b [run $y_made {0.05 -0.3} {1.2 0.8}]
    list [expr {[largest_error [rfmeas::y_from_runs {*}$run_a {*}$run_b] $y_made] < 1e-12}] \
        [expr {[largest_error [rfmeas::y_from_runs {*}$run_b {*}$run_a] $y_made] < 1e-12}]
} -result {1 1}

test rfmeas-2.6 {runs that are not independent} -body {
    set run_a [run $y_made {0.7 0.2} {-0.1 0.45}]
    set run_b [run $y_made [rfmeas::mul {0.7 0.2} {2 -1}] [rfmeas::mul {-0.1 0.45} {2 -1.000000001}]]
    set quiet [run $y_made 0 0]
    list [catch {rfmeas::y_from_runs {*}$run_a {*}$run_b} first] $first \
        [catch {rfmeas::y_from_runs {*}$run_a {*}$quiet} second] $second
} -match glob -result {1 {rfmeas: runs A and B are not independent (|det V| is * of |Va| |Vb|)} 1 {rfmeas: runs A and B are not independent (|det V| is 0 of |Va| |Vb|)}}

# NOISE
set boltzmann 1.380649e-23

test rfmeas-3.1 {noise figure of a noiseless two-port is 0 dB} -body {
    format %.9f [rfmeas::nf_db [expr {4 * $boltzmann * 290 * 100}] 100 290]
} -result 0.000000000

test rfmeas-3.2 {a source simulated hotter than 290 K is put back to 290 K} -body {
    # 3 dB with the source at 290 K becomes 4kRs (290 + 317) with it at 317 K.
    set at_290 [rfmeas::nf_db [expr {4 * $boltzmann * 100 * 580}] 100 290]
    set at_317 [rfmeas::nf_db [expr {4 * $boltzmann * 100 * 607}] 100 317]
    list [format %.6f $at_290] [format %.6f $at_317]
} -result {3.010300 3.010300}

test rfmeas-3.3 {input noise below the source's own} -body {
    rfmeas::nf_db [expr {4 * $boltzmann * 200 * 100}] 100 290
} -returnCodes error -match glob -result {rfmeas: input noise * is below that of the 100 ohm source at 290 K alone}

# WORST
test rfmeas-4.1 {worst does not depend on the order} -body {
    list [rfmeas::worst {-3.5 -12 0.25 7} max] [rfmeas::worst {7 0.25 -12 -3.5} max] \
        [rfmeas::worst {-3.5 -12 0.25 7} min] [rfmeas::worst {7 0.25 -12 -3.5} min] \
        [rfmeas::worst {-9 -2} max] [rfmeas::worst {-2 -9} max] \
        [rfmeas::worst {1.5 1e3} min] [rfmeas::worst {1e3 1.5} min] [rfmeas::worst {10 9} max]
} -result {7 7 -12 -12 -2 -2 1.5 1.5 10}

test rfmeas-4.2 {worst of nothing} -body {
    rfmeas::worst {} min
} -returnCodes error -result {rfmeas: worst of an empty list}

test rfmeas-4.3 {worst with an item that is not a number} -body {
    list [catch {rfmeas::worst {1 n/a 3} max} first] $first \
        [catch {rfmeas::worst {1 NaN} min} second] $second \
        [catch {rfmeas::worst {1 {2 0}} max} third] $third \
        [catch {rfmeas::worst {1 2} worst} fourth] $fourth
} -result {1 {rfmeas: worst: "n/a" is not a number} 1 {rfmeas: worst: "NaN" is not a number} 1 {rfmeas: worst: "2 0" is not a number} 1 {rfmeas: worst mode must be max or min, not "worst"}}

# INTERPOLATION
test rfmeas-5.1 {real and complex values between and on grid points} -body {
    set freqs {{1e9 0} {2e9 0} {3e9 0}}
    list [rfmeas::at_frequency $freqs {0 10 40} 2.5e9] \
        [rfmeas::at_frequency $freqs {{0 0} {1 -2} {3 4}} 1.25e9] \
        [rfmeas::at_frequency {1e9 2e9 3e9} {5 6 7} 3e9] \
        [rfmeas::at_frequency {1e9 2e9 3e9} {5 6 7} 1e9]
} -result {25.0 {0.25 -0.5} 7.0 5.0}

test rfmeas-5.2 {frequency outside the sweep} -body {
    rfmeas::at_frequency {1e9 2e9} {1 2} 2.1e9
} -returnCodes error -result {rfmeas: 2.1e9 Hz is outside the swept 1000000000.0 to 2000000000.0 Hz}

test rfmeas-5.3 {frequencies that do not rise} -body {
    rfmeas::at_frequency {1e9 3e9 2e9} {1 2 3} 2.5e9
} -returnCodes error -result {rfmeas: frequencies must be real and rising, "2e9" is not}

test rfmeas-5.4 {vectors of different length} -body {
    rfmeas::at_frequency {1e9 2e9} {1 2 3} 1.5e9
} -returnCodes error -match glob -result {rfmeas: at_frequency needs as many values as frequencies*}

cleanupTests
