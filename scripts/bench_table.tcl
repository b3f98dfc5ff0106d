# MARGIN FLOORS
# volts, 50 mV for the tail pair and 100 mV for M1, M2 and M3; other devices are not marked
proc floor_of {name} {
    if {[regexp {^mt[bc][pn]_margin$} $name]} {return 0.050}
    if {[regexp {^m[123][pn]_margin$} $name]} {return 0.100}
    return ""
}

# FIGURES
proc read_figures {path} {
    set figures [dict create]
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    close $handle
    if {[dict size $figures] == 0} {
        error "$path: no figures"
    }
    return $figures
}

# ARGUMENTS
if {[llength $argv] == 0} {
    puts stderr "usage: tclsh scripts/bench_table.tcl CORNER=LOG ..."
    exit 2
}

set corners {}
set names {}
set flagged 0
try {
    foreach argument $argv {
        if {![regexp {^([^=]+)=(.+)$} $argument -> corner path]} {
            error "argument is not CORNER=LOG: $argument"
        }
        lappend corners $corner
        set table($corner) [read_figures $path]
        foreach name [dict keys $table($corner)] {
            if {$name ni $names} {lappend names $name}
        }
    }
} on error message {
    puts stderr $message
    exit 1
}

# TABLE
puts "| figure | [join $corners { | }] |"
puts "|---[string repeat {|---} [llength $corners]]|"
foreach name $names {
    set row [list $name]
    set floor [floor_of $name]
    foreach corner $corners {
        if {![dict exists $table($corner) $name]} {
            lappend row "missing"
            continue
        }
        set value [dict get $table($corner) $name]
        if {$floor ne "" && $value < $floor} {
            lappend row "$value *"
            incr flagged
        } else {
            lappend row $value
        }
    }
    puts "| [join $row { | }] |"
}
if {$flagged > 0} {
    puts "\n$flagged margins under their floor (marked *)"
}
