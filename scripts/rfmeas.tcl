namespace eval rfmeas {
    variable boltzmann 1.380649e-23
    variable t0 290.0
}

# COMPLEX ARITHMETIC
proc rfmeas::add {a b} {
    lassign [Complex $a] ar ai
    lassign [Complex $b] br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc rfmeas::sub {a b} {
    lassign [Complex $a] ar ai
    lassign [Complex $b] br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc rfmeas::mul {a b} {
    lassign [Complex $a] ar ai
    lassign [Complex $b] br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc rfmeas::div {a b} {
    lassign [Complex $a] ar ai
    lassign [Complex $b] br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        return -code error "rfmeas: division of {$a} by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc rfmeas::abs {z} {
    lassign [Complex $z] re im
    expr {hypot($re, $im)}
}

proc rfmeas::db20 {z} {
    set magnitude [abs $z]
    if {$magnitude == 0.0} {
        return -code error "rfmeas: db20 of zero"
    }
    expr {20.0 * log10($magnitude)}
}

# TWO-PORT PARAMETERS
proc rfmeas::y_to_s {y11 y12 y21 y22 z0} {
    Reference $z0
    set y11n [mul $y11 $z0]
    set y12n [mul $y12 $z0]
    set y21n [mul $y21 $z0]
    set y22n [mul $y22 $z0]
    set cross [mul $y12n $y21n]
    set delta [sub [mul [add 1 $y11n] [add 1 $y22n]] $cross]
    list \
        [div [add [mul [sub 1 $y11n] [add 1 $y22n]] $cross] $delta] \
        [div [mul -2 $y12n] $delta] \
        [div [mul -2 $y21n] $delta] \
        [div [add [mul [add 1 $y11n] [sub 1 $y22n]] $cross] $delta]
}

proc rfmeas::z_to_s {z11 z12 z21 z22 z0} {
    Reference $z0
    set z11n [div $z11 $z0]
    set z12n [div $z12 $z0]
    set z21n [div $z21 $z0]
    set z22n [div $z22 $z0]
    set cross [mul $z12n $z21n]
    set delta [sub [mul [add $z11n 1] [add $z22n 1]] $cross]
    list \
        [div [sub [mul [sub $z11n 1] [add $z22n 1]] $cross] $delta] \
        [div [mul 2 $z12n] $delta] \
        [div [mul 2 $z21n] $delta] \
        [div [sub [mul [add $z11n 1] [sub $z22n 1]] $cross] $delta]
}

# Y = I V^-1, with the two runs as the columns of V and I. The terminations need not be
# known because only the port voltages and currents enter.
proc rfmeas::y_from_runs {v1a v2a i1a i2a v1b v2b i1b i2b} {
    set determinant [sub [mul $v1a $v2b] [mul $v1b $v2a]]
    set scale [expr {hypot([abs $v1a], [abs $v2a]) * hypot([abs $v1b], [abs $v2b])}]
    if {$scale == 0.0 || [abs $determinant] < 1e-6 * $scale} {
        set ratio [expr {$scale == 0.0 ? 0.0 : [abs $determinant] / $scale}]
        return -code error [format "rfmeas: runs A and B are not independent\
            (|det V| is %.3g of |Va| |Vb|)" $ratio]
    }
    list \
        [div [sub [mul $i1a $v2b] [mul $i1b $v2a]] $determinant] \
        [div [sub [mul $i1b $v1a] [mul $i1a $v1b]] $determinant] \
        [div [sub [mul $i2a $v2b] [mul $i2b $v2a]] $determinant] \
        [div [sub [mul $i2b $v1a] [mul $i2a $v1b]] $determinant]
}

proc rfmeas::rollett {s11 s12 s21 s22} {
    set loop [abs [mul $s12 $s21]]
    if {$loop == 0.0} {
        return -code error "rfmeas: Rollett k is undefined for a unilateral two-port (s12 s21 = 0)"
    }
    set determinant [abs [sub [mul $s11 $s22] [mul $s12 $s21]]]
    set s11abs [abs $s11]
    set s22abs [abs $s22]
    expr {(1.0 - $s11abs**2 - $s22abs**2 + $determinant**2) / (2.0 * $loop)}
}

proc rfmeas::s11_from_zin {zin z0} {
    Reference $z0
    div [sub $zin $z0] [add $zin $z0]
}

# NOISE
# The source's own noise at t_source_kelvin is replaced by that of a source at 290 K,
# so the figure stays the standard one whatever temperature the bench gave its source.
proc rfmeas::nf_db {inoise_v2_per_hz rs t_source_kelvin} {
    variable boltzmann
    variable t0
    foreach {name value} [list inoise $inoise_v2_per_hz rs $rs t_source $t_source_kelvin] {
        if {![Real $value] || $value <= 0} {
            return -code error "rfmeas: nf_db needs a positive $name, not \"$value\""
        }
    }
    set source [expr {4.0 * $boltzmann * $rs}]
    set factor [expr {1.0 + ($inoise_v2_per_hz - $source * $t_source_kelvin) / ($source * $t0)}]
    if {$factor < 1.0 - 1e-9} {
        return -code error "rfmeas: input noise $inoise_v2_per_hz V^2/Hz is below that of\
            the $rs ohm source at $t_source_kelvin K alone"
    }
    expr {10.0 * log10(max($factor, 1.0))}
}

# SWEEPS
proc rfmeas::worst {values mode} {
    if {![llength $values]} {
        return -code error "rfmeas: worst of an empty list"
    }
    foreach value $values {
        if {![Real $value]} {
            return -code error "rfmeas: worst: \"$value\" is not a number"
        }
    }
    switch -- $mode {
        max {
            return [tcl::mathfunc::max {*}$values]
        }
        min {
            return [tcl::mathfunc::min {*}$values]
        }
        default {
            return -code error "rfmeas: worst mode must be max or min, not \"$mode\""
        }
    }
}

proc rfmeas::at_frequency {freqs values f} {
    set count [llength $freqs]
    if {$count == 0 || $count != [llength $values]} {
        return -code error "rfmeas: at_frequency needs as many values as frequencies\
            ([llength $values] and $count)"
    }
    if {![Real $f]} {
        return -code error "rfmeas: frequency \"$f\" is not a number"
    }

    # Complex plots carry the frequency as {f 0}.
    set grid {}
    foreach point $freqs {
        lassign [Complex $point] re im
        if {$im != 0.0 || ([llength $grid] && $re <= [lindex $grid end])} {
            return -code error "rfmeas: frequencies must be real and rising, \"$point\" is not"
        }
        lappend grid $re
    }
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    if {$f < $low - $slack || $f > $high + $slack} {
        return -code error "rfmeas: $f Hz is outside the swept $low to $high Hz"
    }
    if {$count == 1} {
        return [lindex $values 0]
    }

    set below 0
    set above [expr {$count - 1}]
    while {$above - $below > 1} {
        set middle [expr {($below + $above) / 2}]
        if {[lindex $grid $middle] <= $f} {
            set below $middle
        } else {
            set above $middle
        }
    }
    set weight [expr {($f - [lindex $grid $below]) / ([lindex $grid $above] - [lindex $grid $below])}]
    set weight [expr {min(max($weight, 0.0), 1.0)}]
    set first [lindex $values $below]
    set second [lindex $values $above]
    lassign [Complex $first] first_re first_im
    lassign [Complex $second] second_re second_im
    set re [expr {$first_re + $weight * ($second_re - $first_re)}]
    if {[llength $first] == 1 && [llength $second] == 1} {
        return $re
    }
    list $re [expr {$first_im + $weight * ($second_im - $first_im)}]
}

# HELPERS
proc rfmeas::Real {value} {
    expr {[string is double -strict $value] && $value == $value}
}

proc rfmeas::Complex {z} {
    if {[llength $z] == 1 && [Real $z]} {
        return [list [expr {double($z)}] 0.0]
    }
    if {[llength $z] == 2 && [Real [lindex $z 0]] && [Real [lindex $z 1]]} {
        return [list [expr {double([lindex $z 0])}] [expr {double([lindex $z 1])}]]
    }
    return -code error "rfmeas: \"$z\" is not a real or complex number"
}

proc rfmeas::Reference {z0} {
    if {![Real $z0] || $z0 <= 0} {
        return -code error "rfmeas: reference impedance must be a positive real, not \"$z0\""
    }
}
