namespace eval modelfit {
    variable pi 3.14159265358979323846
}

# LINEAR ALGEBRA
# Gaussian elimination with partial pivoting; rows is a list of rows, right a list
proc modelfit::solve {rows right} {
    set size [llength $right]
    for {set row 0} {$row < $size} {incr row} {
        lset rows $row [concat [lindex $rows $row] [lindex $right $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0.0} {
            return -code error "modelfit: singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
        }
        set head [lindex $rows $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $head $column]}]
            set updated {}
            foreach a [lindex $rows $row] b $head {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $row $updated
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $solution
}

# least squares through the normal equations, with damping added to the diagonal
proc modelfit::leastSquares {design values {damping 0.0}} {
    set width [llength [lindex $design 0]]
    set normal {}
    set right {}
    for {set i 0} {$i < $width} {incr i} {
        set row {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach line $design {
                set sum [expr {$sum + [lindex $line $i] * [lindex $line $j]}]
            }
            if {$i == $j} {
                set sum [expr {$sum * (1.0 + $damping)}]
            }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach line $design value $values {
            set sum [expr {$sum + [lindex $line $i] * $value}]
        }
        lappend right $sum
    }
    solve $normal $right
}

# POLYNOMIAL
# Coefficients c0 to c(order) of y against x. The abscissa is scaled to the unit interval first,
# since x^5 of a 0.1 V sweep is otherwise lost beside the constant column.
proc modelfit::polynomial {xs ys order} {
    Check $xs $ys [expr {$order + 1}] polynomial
    set span 0.0
    foreach x $xs {
        set span [expr {max($span, abs($x))}]
    }
    if {$span == 0.0} {
        return -code error "modelfit: polynomial over a single point"
    }
    set design {}
    foreach x $xs {
        set line {}
        for {set power 0} {$power <= $order} {incr power} {
            lappend line [expr {($x / $span) ** $power}]
        }
        lappend design $line
    }
    set scaled [leastSquares $design $ys]
    set coefficients {}
    for {set power 0} {$power <= $order} {incr power} {
        lappend coefficients [expr {[lindex $scaled $power] / $span ** $power}]
    }
    return $coefficients
}

# gain and cubic term of the input, y = gain (x + a3 x^3), from a transfer sweep
proc modelfit::cubic {xs ys {order 5}} {
    set c [polynomial $xs $ys $order]
    set gain [lindex $c 1]
    if {$gain == 0.0} {
        return -code error "modelfit: transfer sweep has no linear term"
    }
    dict create gain $gain a3 [expr {[lindex $c 3] / $gain}] offset [lindex $c 0]
}

# DAC
# the sweep must hold every code of the five bits, 0 to 31 in order
proc modelfit::fullSweep {codes levels} {
    Check $codes $levels 1 "DAC sweep"
    if {[llength $codes] != 32} {
        return -code error "modelfit: DAC sweep holds [llength $codes] codes, not 32"
    }
    set expected 0
    foreach code $codes {
        if {$code != $expected} {
            return -code error "modelfit: DAC sweep has code $code where $expected belongs"
        }
        incr expected
    }
}

# vocm = mid + step (code - 16) + bend (code - 16)^2, and the worst residual in volts
proc modelfit::dac {codes levels {bend 1}} {
    set xs [lmap code $codes {expr {$code - 16.0}}]
    set c [polynomial $xs $levels [expr {$bend ? 2 : 1}]]
    if {!$bend} {
        lappend c 0.0
    }
    lassign $c mid step curve
    set worst 0.0
    foreach x $xs level $levels {
        set worst [expr {max($worst, abs($mid + $step * $x + $curve * $x * $x - $level))}]
    }
    dict create mid $mid step $step bend $curve residual $worst
}

# RESPONSE
# H(f) = gain (1 + j f/fz) / (1 - (f/f0)^2 + j f/(q f0)), with fz = 0 for no zero and a negative
# fz for a right-half-plane zero. A q of 0.5 or less is a pair of real poles, above it a complex
# pair.
proc modelfit::response {gain f0 q fz f} {
    set zero [expr {$fz == 0 ? 0.0 : $f / $fz}]
    set x [expr {$f / $f0}]
    set denRe [expr {1.0 - $x * $x}]
    set denIm [expr {$x / $q}]
    set norm [expr {$denRe * $denRe + $denIm * $denIm}]
    list [expr {$gain * ($denRe + $zero * $denIm) / $norm}] \
        [expr {$gain * ($zero * $denRe - $denIm) / $norm}]
}

# f0 and q of two real poles
proc modelfit::pair {fp1 fp2} {
    set f0 [expr {sqrt($fp1 * $fp2)}]
    list $f0 [expr {$f0 / ($fp1 + $fp2)}]
}

# the two real poles of a pair, lower first; a complex pair has none
proc modelfit::realPoles {f0 q} {
    set discriminant [expr {1.0 - 4.0 * $q * $q}]
    if {$discriminant < 0} {
        return -code error "modelfit: a pair with q = $q > 0.5 is complex"
    }
    set root [expr {sqrt($discriminant)}]
    list [expr {$f0 * 2.0 * $q / (1.0 + $root)}] [expr {$f0 * (1.0 + $root) / (2.0 * $q)}]
}

# Levenberg-Marquardt on gain, ln f0, ln q and 1/fz (per GHz), with every point's error relative
# to its own magnitude. The pair is fitted through f0 and q, not through two poles, so equal poles
# and a complex pair lie inside the search rather than on its edge. Several starts, so a zero of
# either sign is not missed. A fit whose relative rms error exceeds limit is an error.
proc modelfit::poles {freqs values limit} {
    Check $freqs $values 4 poles
    set data {}
    foreach f $freqs value $values {
        lassign $value re im
        if {$im eq ""} {
            set im 0.0
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0 || $f <= 0} {
            return -code error "modelfit: response of zero or at a frequency of $f Hz"
        }
        lappend data [list $f $re $im $magnitude]
    }
    set data [lsort -real -index 0 $data]

    lassign [lindex $data 0] fLow reLow imLow magnitudeLow
    set gain [expr {$reLow < 0 ? -$magnitudeLow : $magnitudeLow}]
    set corner [lindex $data end 0]
    foreach point $data {
        if {[lindex $point 3] < $magnitudeLow / sqrt(2.0)} {
            set corner [lindex $point 0]
            break
        }
    }

    set best {}
    foreach {ratio q} {1.0 0.7 1.6 0.45 4.0 0.2} {
        foreach zeroStart {0.0 0.2 -0.2} {
            set start [list $gain [expr {log($corner * $ratio)}] [expr {log($q)}] \
                [expr {$zeroStart * 1e9 / $corner}]]
            set result [Marquardt $data $start]
            if {![llength $best] || [lindex $result 1] < [lindex $best 1]} {
                set best $result
            }
        }
    }
    lassign $best parameters cost
    lassign $parameters gain lnF0 lnQ inverseZero
    set fz [expr {abs($inverseZero) < 1e-9 ? 0.0 : 1e9 / $inverseZero}]
    set rms [expr {sqrt($cost / [llength $data])}]
    if {!($rms <= $limit)} {
        return -code error [format "modelfit: pole fit misses the response by %.4g rms, over\
            the limit of %.4g" $rms $limit]
    }
    dict create gain $gain f0 [expr {exp($lnF0)}] q [expr {exp($lnQ)}] fz $fz rms $rms
}

proc modelfit::Residuals {data parameters} {
    lassign $parameters gain lnF0 lnQ inverseZero
    set fz [expr {$inverseZero == 0.0 ? 0.0 : 1e9 / $inverseZero}]
    set f0 [expr {exp($lnF0)}]
    set q [expr {exp($lnQ)}]
    set result {}
    foreach point $data {
        lassign $point f re im magnitude
        lassign [response $gain $f0 $q $fz $f] modelRe modelIm
        lappend result [expr {($modelRe - $re) / $magnitude}] [expr {($modelIm - $im) / $magnitude}]
    }
    return $result
}

proc modelfit::Cost {residuals} {
    set sum 0.0
    foreach r $residuals {
        set sum [expr {$sum + $r * $r}]
    }
    return $sum
}

proc modelfit::Marquardt {data parameters} {
    set residuals [Residuals $data $parameters]
    set cost [Cost $residuals]
    set lambda 1e-3
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set columns {}
        for {set k 0} {$k < 4} {incr k} {
            set value [lindex $parameters $k]
            set delta [expr {$k == 3 ? 1e-6 : 1e-6 * max(abs($value), 1.0)}]
            set plus $parameters
            set minus $parameters
            lset plus $k [expr {$value + $delta}]
            lset minus $k [expr {$value - $delta}]
            set column {}
            foreach a [Residuals $data $plus] b [Residuals $data $minus] {
                lappend column [expr {($a - $b) / (2.0 * $delta)}]
            }
            lappend columns $column
        }
        set design {}
        for {set row 0} {$row < [llength $residuals]} {incr row} {
            lappend design [lmap column $columns {lindex $column $row}]
        }
        set target [lmap r $residuals {expr {-$r}}]
        set improved 0
        while {$lambda < 1e12} {
            if {[catch {leastSquares $design $target $lambda} step]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set trial [lmap p $parameters s $step {expr {$p + $s}}]
            # a step that overflows a pole is refused like one that raises the cost
            if {[catch {Cost [set trialResiduals [Residuals $data $trial]]} trialCost]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            if {$trialCost == $trialCost && $trialCost < $cost} {
                set improved [expr {($cost - $trialCost) > 1e-15 * max($cost, 1e-30)}]
                set parameters $trial
                set residuals $trialResiduals
                set cost $trialCost
                set lambda [expr {max($lambda / 10.0, 1e-12)}]
                break
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$improved || $cost < 1e-24} {
            break
        }
    }
    list $parameters $cost
}

# READING THE BLOCK RUNS
# vectors of one plot of a raw file, by name; a missing file, plot or vector is an error
proc modelfit::vectors {path pattern names} {
    if {[catch {rawfile::read $path} plots]} {
        return -code error "modelfit: $plots"
    }
    if {[catch {rawfile::plot $plots $pattern} plot]} {
        return -code error "modelfit: $plot"
    }
    set result {}
    foreach name $names {
        if {[catch {rawfile::vector $plot $name} vector]} {
            return -code error "modelfit: $vector"
        }
        lappend result $vector
    }
    return $result
}

# "name = number" from a log; absent or unparsed is an error
proc modelfit::figure {text name} {
    if {![regexp -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text -> value]
            || ![string is double -strict $value] || $value != $value} {
        return -code error "modelfit: no number for $name"
    }
    return $value
}

# HELPERS
proc modelfit::Check {xs ys least what} {
    if {[llength $xs] != [llength $ys]} {
        return -code error "modelfit: $what needs as many values as abscissae\
            ([llength $ys] and [llength $xs])"
    }
    if {[llength $xs] < $least} {
        return -code error "modelfit: $what needs at least $least points, got [llength $xs]"
    }
    foreach value [concat $xs $ys] {
        foreach part $value {
            if {![string is double -strict $part] || $part != $part} {
                return -code error "modelfit: \"$value\" is not a number"
            }
        }
    }
}

# TONES
# Phasors {re im} of the given frequencies in a uniformly sampled record, over window seconds from
# start, with phases taken from the first sample in the window. The window must hold a whole number
# of periods of every frequency.
proc modelfit::phasors {times values start window freqs} {
    variable pi
    Check $times $values 2 tones
    set samples {}
    foreach t $times value $values {
        if {$t >= $start - 1e-15 && $t < $start + $window - 1e-15} {
            lappend samples $value
            set last $t
        }
        if {$t >= $start - 1e-15 && ![info exists first]} {
            set first $t
        }
    }
    set count [llength $samples]
    if {$count < 2 * [llength $freqs]} {
        return -code error "modelfit: $count samples in the window"
    }
    set spacing [expr {$window / $count}]
    if {abs($first - $start) > 0.01 * $spacing} {
        return -code error "modelfit: record does not start at $start s (first sample at $first s)"
    }
    if {abs($last + $spacing - $start - $window) > 0.01 * $spacing} {
        return -code error "modelfit: $count samples up to $last s do not fill the window to\
            [expr {$start + $window}] s evenly"
    }
    set result {}
    foreach f $freqs {
        set re 0.0
        set im 0.0
        set phase [expr {2 * $pi * $f * $spacing}]
        set index 0
        foreach value $samples {
            set angle [expr {$phase * $index}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr index
        }
        lappend result [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
    }
    return $result
}

proc modelfit::tones {times values start window freqs} {
    lmap phasor [phasors $times $values $start $window $freqs] {
        expr {hypot([lindex $phasor 0], [lindex $phasor 1])}
    }
}

# Cubic term of the input from one tone: with vid = Re(P e^jwt) and the output filtered by the
# linear response H, the third harmonic of the output is H(3w) (vid3 + a3 P^3 / 4).
proc modelfit::thirdHarmonic {input input3 output3 response3} {
    lassign $input re im
    set cube [list [expr {$re ** 3 - 3 * $re * $im ** 2}] [expr {3 * $re ** 2 * $im - $im ** 3}]]
    lassign $output3 outRe outIm
    lassign $response3 hRe hIm
    set norm [expr {$hRe ** 2 + $hIm ** 2}]
    set referredRe [expr {($outRe * $hRe + $outIm * $hIm) / $norm - [lindex $input3 0]}]
    set referredIm [expr {($outIm * $hRe - $outRe * $hIm) / $norm - [lindex $input3 1]}]
    lassign $cube cubeRe cubeIm
    set cubeNorm [expr {$cubeRe ** 2 + $cubeIm ** 2}]
    if {$cubeNorm == 0.0} {
        return -code error "modelfit: no input tone"
    }
    expr {4.0 * ($referredRe * $cubeRe + $referredIm * $cubeIm) / $cubeNorm}
}

# INPUT ADMITTANCE
# gin, its roll-off fin and cin that give y exactly at f: a capacitive y is gin parallel to cin,
# an inductive one a gin that rolls off at fin
proc modelfit::admittance {y f} {
    variable pi
    lassign $y re im
    if {$im eq ""} {
        set im 0.0
    }
    if {$re <= 0} {
        return -code error "modelfit: input admittance $re + j$im S has no positive conductance"
    }
    if {$im >= 0} {
        return [dict create gin $re fin 0.0 cin [expr {$im / (2 * $pi * $f)}]]
    }
    set norm [expr {$re * $re + $im * $im}]
    set gin [expr {$norm / $re}]
    set ratio [expr {-$im / $re}]
    dict create gin $gin fin [expr {$f / $ratio}] cin 0.0
}
