package require tcltest 2.5
package require math::complexnumbers
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rawfile.tcl]
source [file join $root scripts rfmeas.tcl]
set deck [file join $root tests cases rcnet.cir]
set bench_deck [file join $root tests cases rcnet_bench.cir]
set noise_table [file join $root scripts noise_table.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] katcgboost-rcnet-[pid]]
file mkdir $work
file mkdir [file join $work bench]

set frequencies {10e6 2.45e9}
set tolerance_db 0.05
set tolerance_deg 0.3
set caught_db 1.0

# HAND VALUES
namespace eval hand {
    namespace import ::math::complexnumbers::*
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable z0 100.0
}

proc hand::branch {resistance capacitance f} {
    complex [expr {1.0 / $resistance}] [expr {2 * acos(-1) * $f * $capacitance}]
}

proc hand::inverse {z} {
    / [complex 1 0] $z
}

proc hand::magnitude_db {z} {
    expr {20 * log10([mod $z])}
}

# Differential pi model of rcnet: ya across port 1, yb in series (two legs of 40 ohm
# and 0.5 pF, so half of one leg), yc across port 2 (150 ohm and 1.2 pF to ground on
# each side, so half of one side).
proc hand::network {f} {
    list [branch 200 0.4e-12 $f] \
        [* [branch 40 0.5e-12 $f] [complex 0.5 0]] \
        [* [branch 150 1.2e-12 $f] [complex 0.5 0]]
}

# Both ports terminated in z0. Looking into port 1:
#   zin = 1 / (ya + yb (yc + yt) / (yb + yc + yt)), gain = v2/v1 = yb / (yb + yc + yt)
#   s11 = (zin - z0) / (zin + z0), s21 = 2 v2/vs = 2 gain zin / (zin + z0)
# and likewise from port 2 with ya and yc exchanged.
proc hand::figures {f} {
    variable z0
    lassign [network $f] ya yb yc
    set yt [complex [expr {1.0 / $z0}] 0]
    set zt [complex $z0 0]

    set zin [inverse [+ $ya [/ [* $yb [+ $yc $yt]] [+ $yb [+ $yc $yt]]]]]
    set gain [/ $yb [+ $yb [+ $yc $yt]]]
    set s11 [/ [- $zin $zt] [+ $zin $zt]]
    set s21 [/ [* [complex 2 0] [* $gain $zin]] [+ $zin $zt]]

    set zout [inverse [+ $yc [/ [* $yb [+ $ya $yt]] [+ $yb [+ $ya $yt]]]]]
    set reverse [/ $yb [+ $yb [+ $ya $yt]]]
    set s22 [/ [- $zout $zt] [+ $zout $zt]]
    set s12 [/ [* [complex 2 0] [* $reverse $zout]] [+ $zout $zt]]

    set determinant [- [* $s11 $s22] [* $s12 $s21]]
    set k [expr {(1 - [mod $s11]**2 - [mod $s22]**2 + [mod $determinant]**2)
        / (2 * [mod [* $s12 $s21]])}]
    dict create zin $zin gain $gain s11 $s11 s12 $s12 s21 $s21 s22 $s22 k $k zout $zout
}

# Input noise (V^2/Hz) referred to the source EMF, network and load at t_network, source
# resistors at t_source. With everything at one temperature T the open-circuit noise
# across the output pins is 4kT Re(zport), zport being the output impedance in parallel
# with the load. The source's share, 4kT z0 |vout/vs|^2, is then moved to t_source.
proc hand::inoise {f t_network t_source} {
    variable boltzmann
    variable z0
    set figures [figures $f]
    set zport [inverse [+ [inverse [dict get $figures zout]] [complex [expr {1.0 / $z0}] 0]]]
    set transfer [expr {([mod [dict get $figures s21]] / 2)**2}]
    set onoise [expr {4 * $boltzmann * ($t_network * [real $zport]
        + ($t_source - $t_network) * $z0 * $transfer)}]
    expr {$onoise / $transfer}
}

proc hand::nf_db {f t_network} {
    variable boltzmann
    variable t0
    variable z0
    expr {10 * log10([inoise $f $t_network $t0] / (4 * $boltzmann * $t0 * $z0))}
}

# Source share of the band noise, integrated by Simpson's rule.
proc hand::source_share {low high} {
    variable boltzmann
    variable t0
    variable z0
    set steps 20
    set source 0.0
    set total 0.0
    for {set step 0} {$step <= $steps} {incr step} {
        set f [expr {$low + ($high - $low) * $step / $steps}]
        set weight [expr {($step == 0 || $step == $steps) ? 1 : ($step % 2 ? 4 : 2)}]
        set transfer [expr {([mod [dict get [figures $f] s21]] / 2)**2}]
        set source [expr {$source + $weight * 4 * $boltzmann * $t0 * $z0 * $transfer}]
        set total [expr {$total + $weight * [inoise $f 298.15 $t0] * $transfer}]
    }
    expr {$source / $total}
}

# SIMULATION
proc run_ngspice {} {
    set here [pwd]
    cd $::work
    try {
        set log [exec ngspice -b $::deck 2>@1]
    } finally {
        cd $here
    }
    set errors [regexp -all -inline -line {^.*(?:Error|Warning).*$} $log]
    if {[llength $errors]} {
        return -code error "ngspice: [join $errors {; }]"
    }
    set ::ac [rawfile::plot [rawfile::read [file join $::work rcnet_25c.raw]] AC*]
    foreach {name file} {noise_25 rcnet_25c noise_125 rcnet_125c noise_125_temp rcnet_125c_temp} {
        set ::$name [rawfile::plot [rawfile::read [file join $::work $file.raw]] Noise*]
    }
}

proc sim {name f} {
    rfmeas::at_frequency [rawfile::vector $::ac frequency] [rawfile::vector $::ac $name] $f
}

proc sim_across {plus minus f} {
    rfmeas::sub [sim $plus $f] [sim $minus $f]
}

# ngspice counts a source's current into its + pin, so the port current is its negative.
proc sim_y {f} {
    lmap source {vy1 vy2short vy1short vy2} {
        rfmeas::mul -1 [sim i($source) $f]
    }
}

proc sim_z {f} {
    list [sim_across v(z1p) v(z1n) $f] [sim_across v(z2p) v(z2n) $f] \
        [sim_across v(z1op) v(z1on) $f] [sim_across v(z2op) v(z2on) $f]
}

proc sim_inoise {plot f} {
    expr {[rfmeas::at_frequency [rawfile::vector $plot frequency] \
        [rawfile::vector $plot inoise_spectrum] $f]**2}
}

proc run_bench {} {
    set here [pwd]
    cd [file join $::work bench]
    try {
        set log [exec ngspice -b $::bench_deck 2>@1]
    } finally {
        cd $here
    }
    set errors [regexp -all -inline -line {^.*(?:Error|Warning|aborted).*$} $log]
    if {[llength $errors]} {
        return -code error "ngspice: [join $errors {; }]"
    }
    foreach name {a b} {
        set ::run_$name [rawfile::plot [rawfile::read [file join $::work bench rcnet_run_$name.raw]] AC*]
    }
}

proc bench_value {plot name f} {
    rfmeas::at_frequency [rawfile::vector $plot frequency] [rawfile::vector $plot $name] $f
}

# Port voltages and currents into the ports, in the order y_from_runs takes them.
proc bench_port {plot f} {
    list [rfmeas::sub [bench_value $plot v(inp) $f] [bench_value $plot v(inn) $f]] \
        [rfmeas::sub [bench_value $plot v(outp) $f] [bench_value $plot v(outn) $f]] \
        [rfmeas::mul -1 [bench_value $plot i(vrf) $f]] \
        [rfmeas::mul -1 [bench_value $plot i(vp2) $f]]
}

proc bench_s {f} {
    rfmeas::y_to_s {*}[rfmeas::y_from_runs {*}[bench_port $::run_a $f] {*}[bench_port $::run_b $f]] 100
}

# COMPARISON
proc error_db {measured expected} {
    expr {[rfmeas::db20 $measured] - [hand::magnitude_db $expected]}
}

proc mismatch {label measured expected} {
    set db [error_db $measured $expected]
    set degrees [expr {[hand::arg [hand::/ $measured $expected]] * 180 / acos(-1)}]
    if {abs($db) > $::tolerance_db || abs($degrees) > $::tolerance_deg} {
        return [list [format "%s: %+.3f dB %+.2f deg" $label $db $degrees]]
    }
    return {}
}

proc mismatch_nf {label measured expected} {
    if {abs($measured - $expected) > $::tolerance_db} {
        return [list [format "%s: %.3f dB against %.3f dB" $label $measured $expected]]
    }
    return {}
}

# RUN
test rcnet-1.1 {ngspice runs the deck} -body {
    run_ngspice
    lsort [glob -tails -directory $work *.raw]
} -result {rcnet_125c.raw rcnet_125c_temp.raw rcnet_25c.raw rcnet_25c_ascii.raw}

test rcnet-1.2 {binary and ascii raw files of one run agree} -body {
    set binary [rawfile::read [file join $work rcnet_25c.raw]]
    set ascii [rawfile::read [file join $work rcnet_25c_ascii.raw]]
    set differences {}
    foreach first $binary second $ascii {
        foreach name [dict get $first variables] {
            foreach a [join [rawfile::vector $first $name]] b [join [rawfile::vector $second $name]] {
                if {abs($a - $b) > 1e-13 * max(abs($a), 1e-30)} {
                    lappend differences "[dict get $first plotname] $name $a $b"
                }
            }
        }
    }
    list [lmap plot $binary {dict get $plot points}] [lrange $differences 0 4]
} -result {{246 246 1} {}}

# S-PARAMETERS
test rcnet-2.1 {S11 from the port-1 input impedance} -body {
    set found {}
    foreach f $frequencies {
        set zin [rfmeas::div [sim_across v(inp) v(inn) $f] [rfmeas::mul -1 [sim i(vs) $f]]]
        lappend found {*}[mismatch "s11 $f" [rfmeas::s11_from_zin $zin 100] [dict get [hand::figures $f] s11]]
    }
    set found
} -result {}

test rcnet-2.2 {S-parameters from Y parameters} -body {
    set found {}
    foreach f $frequencies {
        set hand [hand::figures $f]
        foreach name {s11 s12 s21 s22} s [rfmeas::y_to_s {*}[sim_y $f] 100] {
            lappend found {*}[mismatch "$name $f" $s [dict get $hand $name]]
        }
    }
    set found
} -result {}

test rcnet-2.3 {S-parameters from Z parameters} -body {
    set found {}
    foreach f $frequencies {
        set hand [hand::figures $f]
        foreach name {s11 s12 s21 s22} s [rfmeas::z_to_s {*}[sim_z $f] 100] {
            lappend found {*}[mismatch "$name $f" $s [dict get $hand $name]]
        }
    }
    set found
} -result {}

test rcnet-2.4 {S21 and voltage gain of the terminated bench} -body {
    set found {}
    foreach f $frequencies {
        set hand [hand::figures $f]
        set output [sim_across v(outp) v(outn) $f]
        set s21 [rfmeas::div [rfmeas::mul 2 $output] [sim_across v(srcp) v(srcn) $f]]
        set gain [rfmeas::div $output [sim_across v(inp) v(inn) $f]]
        lappend found {*}[mismatch "s21 $f" $s21 [dict get $hand s21]] \
            {*}[mismatch "gain $f" $gain [dict get $hand gain]]
    }
    set found
} -result {}

test rcnet-2.5 {Rollett k within 1%} -body {
    set found {}
    foreach f $frequencies {
        set k [rfmeas::rollett {*}[rfmeas::y_to_s {*}[sim_y $f] 100]]
        set expected [dict get [hand::figures $f] k]
        if {abs($k / $expected - 1) > 0.01} {
            lappend found "k $f: $k against $expected"
        }
    }
    set found
} -result {}

test rcnet-2.6 {the capacitors matter at 2.45 GHz} -body {
    set low [hand::figures 10e6]
    set high [hand::figures 2.45e9]
    lmap {name change} {s11 10 s21 1 s22 10} {
        expr {abs([hand::magnitude_db [dict get $high $name]]
            - [hand::magnitude_db [dict get $low $name]]) > $change}
    }
} -result {1 1 1}

test rcnet-2.7 {S11 between grid points} -body {
    set f 2.455e9
    set zin [rfmeas::div [sim_across v(inp) v(inn) $f] [rfmeas::mul -1 [sim i(vs) $f]]]
    mismatch "s11 $f" [rfmeas::s11_from_zin $zin 100] [dict get [hand::figures $f] s11]
} -result {}

# NOISE FIGURE
test rcnet-3.1 {noise figure at 25 C with the source at 290 K} -body {
    set found {}
    foreach f $frequencies {
        lappend found {*}[mismatch_nf "nf $f" [rfmeas::nf_db [sim_inoise $noise_25 $f] 100 290.0] \
            [hand::nf_db $f 298.15]]
    }
    set found
} -result {}

test rcnet-3.2 {noise figure at 125 C with the source held at 290 K by dtemp} -body {
    set found {}
    foreach f $frequencies {
        lappend found {*}[mismatch_nf "nf $f" [rfmeas::nf_db [sim_inoise $noise_125 $f] 100 290.0] \
            [hand::nf_db $f 398.15]]
    }
    set found
} -result {}

# The source temperature that ngspice used follows from the input noise, which rises by
# 4k z0 for every kelvin of source temperature.
test rcnet-3.3 {source noise temperature with dtemp=-108.15 and with temp=16.85 at 125 C} -body {
    set temperatures {}
    foreach plot [list $noise_125 $noise_125_temp] {
        foreach f $frequencies {
            set excess [expr {[sim_inoise $plot $f] - [hand::inoise $f 398.15 290.0]}]
            lappend temperatures [format %.2f [expr {290.0 + $excess / (4 * $hand::boltzmann * 100)}]]
        }
    }
    set temperatures
} -result {290.00 290.00 317.00 317.00}

test rcnet-3.4 {nf_db puts a source simulated at 317 K back to 290 K} -body {
    set found {}
    foreach f $frequencies {
        lappend found {*}[mismatch_nf "nf $f" [rfmeas::nf_db [sim_inoise $noise_125_temp $f] 100 317.0] \
            [hand::nf_db $f 398.15]]
    }
    set found
} -result {}

# MISTAKES THE TOLERANCE CATCHES
test rcnet-4.1 {ports 1 and 2 swapped in y_to_s} -body {
    lmap f $frequencies {
        lassign [sim_y $f] y11 y12 y21 y22
        set s11 [lindex [rfmeas::y_to_s $y22 $y12 $y21 $y11 100] 0]
        expr {abs([error_db $s11 [dict get [hand::figures $f] s11]]) > $caught_db}
    }
} -result {1 1}

test rcnet-4.2 {sign of y21 flipped in y_to_s} -body {
    lmap f $frequencies {
        lassign [sim_y $f] y11 y12 y21 y22
        lassign [rfmeas::y_to_s $y11 $y12 [rfmeas::mul -1 $y21] $y22 100] s11 - s21
        set hand [hand::figures $f]
        expr {abs([error_db $s11 [dict get $hand s11]]) > $caught_db
            && abs([error_db $s21 [dict get $hand s21]]) > $caught_db}
    }
} -result {1 1}

test rcnet-4.3 {2kT instead of 4kT in the noise figure} -body {
    lmap f $frequencies {
        set wrong [expr {10 * log10([sim_inoise $noise_25 $f] / (2 * $hand::boltzmann * 290.0 * 100))}]
        expr {abs($wrong - [hand::nf_db $f 298.15]) > $caught_db}
    }
} -result {1 1}

# TWO-PORT RUNS
test rcnet-5.1 {ngspice runs the bench deck} -body {
    run_bench
    lsort [glob -tails -directory [file join $work bench] rcnet_*]
} -result {rcnet_noise_table.txt rcnet_run_a.raw rcnet_run_b.raw}

proc power_into {v i} {
    lassign $v v_re v_im
    lassign $i i_re i_im
    expr {$v_re * $i_re + $v_im * $i_im}
}

test rcnet-5.2 {power flows into the driven port and out of the terminated one} -body {
    lmap f $frequencies {
        set flows {}
        foreach plot [list $run_a $run_b] {
            lassign [bench_port $plot $f] v1 v2 i1 i2
            lappend flows [expr {[power_into $v1 $i1] > 0}] [expr {[power_into $v2 $i2] > 0}]
        }
        set flows
    }
} -result {{1 0 0 1} {1 0 0 1}}

test rcnet-5.3 {S-parameters from the two runs} -body {
    set found {}
    foreach f $frequencies {
        set hand [hand::figures $f]
        foreach name {s11 s12 s21 s22} s [bench_s $f] {
            lappend found {*}[mismatch "$name $f" $s [dict get $hand $name]]
        }
    }
    set found
} -result {}

test rcnet-5.4 {Rollett k from the two runs within 1%} -body {
    set found {}
    foreach f $frequencies {
        set k [rfmeas::rollett {*}[bench_s $f]]
        set expected [dict get [hand::figures $f] k]
        if {abs($k / $expected - 1) > 0.01} {
            lappend found "k $f: $k against $expected"
        }
    }
    set found
} -result {}

test rcnet-5.5 {the order of the runs does not matter} -body {
    lmap f $frequencies {
        set swapped [rfmeas::y_to_s {*}[rfmeas::y_from_runs {*}[bench_port $run_b $f] \
            {*}[bench_port $run_a $f]] 100]
        set largest 0.0
        foreach a [bench_s $f] b $swapped {
            set largest [expr {max($largest, [rfmeas::abs [rfmeas::sub $a $b]])}]
        }
        expr {$largest < 1e-12}
    }
} -result {1 1}

# MISTAKES THE TWO-RUN TOLERANCE CATCHES
proc caught {f s11 s21} {
    set hand [hand::figures $f]
    expr {abs([error_db $s11 [dict get $hand s11]]) > $::caught_db
        || abs([error_db $s21 [dict get $hand s21]]) > $::caught_db}
}

test rcnet-6.1 {port labels swapped in both runs} -body {
    lmap f $frequencies {
        lassign [bench_port $run_a $f] v1a v2a i1a i2a
        lassign [bench_port $run_b $f] v1b v2b i1b i2b
        lassign [rfmeas::y_to_s {*}[rfmeas::y_from_runs $v2a $v1a $i2a $i1a $v2b $v1b $i2b $i1b] 100] s11 - s21
        caught $f $s11 $s21
    }
} -result {1 1}

test rcnet-6.2 {port labels swapped in run B only} -body {
    lmap f $frequencies {
        lassign [bench_port $run_b $f] v1b v2b i1b i2b
        lassign [rfmeas::y_to_s {*}[rfmeas::y_from_runs {*}[bench_port $run_a $f] \
            $v2b $v1b $i2b $i1b] 100] s11 - s21
        caught $f $s11 $s21
    }
} -result {1 1}

test rcnet-6.3 {source currents taken without the sign change} -body {
    lmap f $frequencies {
        lassign [bench_port $run_a $f] v1a v2a i1a i2a
        lassign [bench_port $run_b $f] v1b v2b i1b i2b
        set y [rfmeas::y_from_runs $v1a $v2a [rfmeas::mul -1 $i1a] [rfmeas::mul -1 $i2a] \
            $v1b $v2b [rfmeas::mul -1 $i1b] [rfmeas::mul -1 $i2b]]
        lassign [rfmeas::y_to_s {*}$y 100] s11 - s21
        caught $f $s11 $s21
    }
} -result {1 1}

# NOISE TABLE
test rcnet-7.1 {noise table of the band noise printed by ngspice} -body {
    set table [exec [info nameofexecutable] $noise_table [file join $work bench rcnet_noise_table.txt]]
    set rows [lmap line [lrange [split $table \n] 1 end-2] {
        regsub {\s+[-0-9.]+(\s+[-0-9.]+)?$} $line {}
    }]
    regexp {F ([0-9.]+) } $table -> factor
    set expected [expr {1 / [hand::source_share 2.4e9 2.5e9]}]
    list $rows [expr {abs(10 * log10($factor / $expected)) < $tolerance_db}]
} -result {{rq rleg r2 r1 {source (rsp rsn)} total} 1}

file delete -force $work
cleanupTests
