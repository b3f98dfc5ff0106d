lassign $argv work
set base [file join $work %s ihp-sg13g2 sar_cal base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc readFile {path} {
    if {![file isfile $path]} {
        fail "missing report $path"
    }
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

# ROUTING
# The router's own count after its last iteration, and the antenna check that follows it
set route [readFile [file join [format $base logs] 5_2_route.json]]
readFile [file join [format $base reports] 5_route_drc.rpt]
if {![regexp {"detailedroute__route__drc_errors": *(\d+)} $route -> drc]} {
    fail "no DRC count in 5_2_route.json"
}
if {![regexp {"detailedroute__antenna__violating__nets": *(\d+)} $route -> antenna]} {
    fail "no antenna count in 5_2_route.json"
}

# SLACK
# The derates must have reached the final constraints, or the slack is not the one asked for.
set sdc [readFile [file join [format $base results] 6_final.sdc]]
if {![regexp -line {^set_timing_derate -early 0\.95} $sdc]
        || ![regexp -line {^set_timing_derate -late 1\.05} $sdc]} {
    fail "6_final.sdc lacks the 5% early and late derates"
}
set corners [readFile [file join [format $base reports] 6_corners.rpt]]
foreach corner {slow fast} {
    if {![regexp -line "^corner $corner setup_ns (\\S+) hold_ns (\\S+)$" $corners -> setup hold]
            || ![string is double -strict $setup] || ![string is double -strict $hold]} {
        fail "no slack of corner $corner in 6_corners.rpt"
    }
    # OpenSTA gives 1e30 where no path is timed
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "corner $corner has no timed setup or hold path"
    }
    set slack($corner) [expr {min($setup, $hold)}]
}

puts "violations = [expr {$drc + $antenna}]"
puts [format "slack_slow_ns = %.4f" $slack(slow)]
puts [format "slack_fast_ns = %.4f" $slack(fast)]
