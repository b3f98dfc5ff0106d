proc fail {message} {
    puts stderr "noise_table: $message"
    exit 1
}

proc accumulate {dictVar key amount} {
    upvar 1 $dictVar dictionary
    if {[dict exists $dictionary $key]} {
        set amount [expr {[dict get $dictionary $key] + $amount}]
    }
    dict set dictionary $key $amount
}

proc usage {} {
    fail "usage: tclsh noise_table.tcl FILE \[--top N\] \[--source NAMES\]"
}

# READING
# Returns onoise_total and a dict from each name after onoise_total_ to its values. A name
# can be listed more than once because ngspice 45 names two of PSP's sources flicker.
proc read_table {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set total ""
    set entries [dict create]
    set header 0
    set number 0
    set data 0
    foreach line $lines {
        incr number
        set line [string trim $line " \t\r\f"]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(onoise_total|inoise_total)(?:_(.+?))?\s+=\s+(\S+)$} $line -> kind name value]} {
            # print can put the title and the plot name above the first line
            if {!$data && [incr header] <= 2} {
                continue
            }
            fail "$path:$number: cannot parse \"$line\", expected NAME = VALUE\
                as printed by print all in the integrated noise plot"
        }
        set data 1
        if {![string is double -strict $value] || $value != $value || $value < 0} {
            fail "$path:$number: \"$value\" is not a noise voltage"
        }
        if {$kind eq "inoise_total"} {
            continue
        }
        if {$name eq ""} {
            if {$total ne ""} {
                fail "$path:$number: onoise_total is listed twice"
            }
            set total [expr {double($value)}]
        } else {
            dict lappend entries $name [expr {double($value)}]
        }
    }

    if {$total eq ""} {
        fail "$path: no onoise_total line, so this is not the integrated noise plot"
    }
    if {$total <= 0} {
        fail "$path: onoise_total is zero"
    }
    if {![dict size $entries]} {
        fail "$path: no onoise_total_<device> lines, which ngspice leaves out when\
            the deck restricts the saved vectors"
    }
    list $total $entries
}

# DEVICES
# A name is a part of the longest other name that it extends by _<part>, unless names
# extend it in turn, so a device called r1_a is not taken for a part of r1.
proc device_powers {path entries} {
    set parent [dict create]
    set extended [dict create]
    foreach name [dict keys $entries] {
        set best ""
        set start 0
        while {[set cut [string first _ $name $start]] >= 0} {
            set prefix [string range $name 0 $cut-1]
            if {[dict exists $entries $prefix]} {
                set best $prefix
            }
            set start [expr {$cut + 1}]
        }
        if {$best ne ""} {
            dict set parent $name $best
            dict set extended $best 1
        }
    }

    # ngspice 45 writes a wrong integrated total for OSDI devices (PSP, r3_cmc), larger
    # than onoise_total itself, so a device with parts is given the sum of its parts.
    set from_parts [dict create]
    set totals [dict create]
    dict for {name values} $entries {
        if {[dict exists $parent $name] && ![dict exists $extended $name]} {
            foreach value $values {
                accumulate from_parts [dict get $parent $name] [expr {$value * $value}]
            }
        } elseif {[llength $values] > 1} {
            fail "$path: onoise_total_$name is listed twice"
        } else {
            dict set totals $name [expr {[lindex $values 0] ** 2}]
        }
    }
    dict merge $totals $from_parts
}

# Instance path of a device: ngspice's device letter in front is dropped, and a kit model
# instance (nsg13_lv_nmos in xm3p) is replaced by its subcircuit instance without the x.
proc instance_path {name} {
    set parts [split $name .]
    if {[llength $parts] > 1 && [string length [lindex $parts 0]] == 1
            && [string index [lindex $parts end] 0] eq [lindex $parts 0]} {
        set parts [lrange $parts 1 end]
    }
    if {[llength $parts] > 1 && [string match n* [lindex $parts end]]
            && [string match x* [lindex $parts end-1]]} {
        set parts [lrange $parts 0 end-1]
        lset parts end [string range [lindex $parts end] 1 end]
    }
    join $parts .
}

# The p and n halves of a pair share a row. A path ending in p or n without its other
# half keeps its name. The bench's instance of the design is left out of the label.
proc group_labels {names} {
    set paths [dict create]
    foreach name $names {
        dict set paths $name [instance_path $name]
    }
    set known [dict values $paths]

    set groups [dict create]
    dict for {name path} $paths {
        set side [string index $path end]
        set other [string range $path 0 end-1][string map {p n n p} $side]
        if {$side in {p n} && $other in $known} {
            set path [string range $path 0 end-1]
        }
        dict set groups $name $path
    }

    set labels [dict create]
    set owners [dict create]
    foreach group [lsort -unique [dict values $groups]] {
        set parts [split $group .]
        set label $group
        if {[llength $parts] > 1 && [string match x* [lindex $parts 0]]} {
            set label [join [lrange $parts 1 end] .]
        }
        dict set labels $group $label
        dict lappend owners $label $group
    }
    dict for {label owned} $owners {
        if {[llength $owned] > 1} {
            foreach group $owned {
                dict set labels $group $group
            }
        }
    }

    set result [dict create]
    dict for {name group} $groups {
        dict set result $name [dict get $labels $group]
    }
    return $result
}

# EXTRACTED DEVICES
# An extracted cell numbers its devices one finger or strip at a time. With --netlist, such a
# device is named by its model and nets instead, with the side letter dropped where both sides
# exist, so the fingers of a pair share a row. A resistor drawn as strips in series is named by
# the nets at the two ends of the chain, since the nets between strips (net_*) are made up.
proc extracted_roles {path cell} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set devices [dict create]
    set known [dict create]
    set inside 0
    foreach line $lines {
        set fields [string tolower [string trim $line]]
        if {[string match ".subckt $cell *" $fields]} {
            set inside 1
        } elseif {[string match ".ends*" $fields]} {
            set inside 0
        } elseif {$inside && [regexp {^x(\d+)\s} $fields -> number]} {
            set nets {}
            foreach word [lrange [regexp -inline -all {\S+} $fields] 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                regsub {__.*$} $word {} word
                lappend nets $word
            }
            set model [lindex $nets end]
            set nets [lrange $nets 0 end-1]
            if {[string match sg13_lv_* $model]} {
                lassign $nets drain gate source
                set nets [list {*}[lsort [list $drain $source]] $gate]
            } else {
                set nets [lrange $nets 0 1]
            }
            dict set devices $number [list $model $nets]
            foreach net $nets {
                dict set known $net 1
            }
        }
    }
    if {![dict size $devices]} {
        fail "$path: no numbered devices in cell $cell"
    }

    # strips that meet on a made-up net belong to one resistor
    set ends [dict create]
    dict for {number device} $devices {
        lassign $device model nets
        if {![string match sg13_lv_* $model]} {
            foreach net $nets {
                if {[string match net_* $net]} {
                    dict lappend ends $net $number
                }
            }
        }
    }
    set roles [dict create]
    dict for {number device} $devices {
        lassign $device model nets
        if {![string match sg13_lv_* $model]} {
            set seen [list $number]
            set queue [list $number]
            set outer {}
            while {[llength $queue]} {
                set queue [lassign $queue current]
                foreach net [lindex [dict get $devices $current] 1] {
                    if {![string match net_* $net]} {
                        lappend outer $net
                    } elseif {[dict exists $ends $net]} {
                        foreach other [dict get $ends $net] {
                            if {$other ni $seen} {
                                lappend seen $other
                                lappend queue $other
                            }
                        }
                    }
                }
            }
            set nets [lsort -unique $outer]
        }
        set named {}
        foreach net $nets {
            if {[string match net_* $net]} {
                continue
            }
            if {[regexp {^(.+)([pn])$} $net -> stem side]
                    && [dict exists $known $stem[string map {p n n p} $side]]} {
                set net $stem
            }
            lappend named $net
        }
        if {![string match sg13_lv_* $model]} {
            set named [lsort $named]
        }
        dict set roles $number "$model [join $named /]"
    }
    return $roles
}

# ARGUMENTS
set path ""
set top ""
set sources {rsp rsn}
set netlist ""
set cell ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        --netlist - --cell {
            if {[incr index] >= [llength $argv]} {
                usage
            }
            set [string range $argument 2 end] [lindex $argv $index]
        }
        --top - --source {
            if {[incr index] >= [llength $argv]} {
                usage
            }
            set value [lindex $argv $index]
            if {$argument eq "--top"} {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "--top needs a positive whole number, not \"$value\""
                }
                set top $value
            } else {
                set sources [string tolower $value]
                if {![llength $sources]} {
                    fail "--source needs at least one device name"
                }
            }
        }
        default {
            if {[string match -* $argument] || $path ne ""} {
                usage
            }
            set path $argument
        }
    }
}
if {$path eq "" || ($netlist eq "") != ($cell eq "")} {
    usage
}

# SHARES
lassign [read_table $path] total entries
set powers [device_powers $path $entries]
set total_power [expr {$total * $total}]
set sum [tcl::mathop::+ {*}[dict values $powers]]
if {abs($sum / $total_power - 1.0) > 1e-3} {
    fail [format "%s: the devices add up to %.3f %% of onoise_total squared, so some are\
        missing or counted twice" $path [expr {100.0 * $sum / $total_power}]]
}

set source_power 0.0
set matched {}
set rows [dict create]
set labels [group_labels [dict keys $powers]]
dict for {name power} $powers {
    set names [list $name [instance_path $name]]
    set hit [lsearch -inline -exact -all $sources [lindex $names 0]]
    lappend hit {*}[lsearch -inline -exact -all $sources [lindex $names 1]]
    if {[llength $hit]} {
        lappend matched {*}$hit
        set source_power [expr {$source_power + $power}]
    } else {
        set label [dict get $labels $name]
        if {$netlist ne "" && [regexp {^(.*\.)?(\d+)$} $label -> prefix number]} {
            if {![info exists roles]} {
                set roles [extracted_roles $netlist [string tolower $cell]]
            }
            if {[dict exists $roles $number]} {
                set label "$prefix[dict get $roles $number]"
            }
        }
        accumulate rows $label $power
    }
}
foreach source $sources {
    if {$source ni $matched} {
        fail "$path: no device $source for the source (given with --source)"
    }
}
if {$source_power <= 0} {
    fail "$path: the source [join $sources { and }] has no noise, so F is undefined"
}

# TABLE
set order [lsort -stride 2 -index 0 -ascii [dict get $rows]]
set order [lsort -stride 2 -index 1 -real -decreasing $order]
if {$top ne "" && [llength $order] / 2 > $top} {
    set rest 0.0
    foreach {label power} [lrange $order [expr {2 * $top}] end] {
        set rest [expr {$rest + $power}]
    }
    set count [expr {[llength $order] / 2 - $top}]
    set order [list {*}[lrange $order 0 [expr {2 * $top - 1}]] "others ($count)" $rest]
}

set source_label "source ([join $sources { }])"
set width [string length $source_label]
foreach {label power} $order {
    set width [expr {max($width, [string length $label])}]
}

set excess 0.0
puts [format "%-*s  %8s  %9s" $width device "noise %" F-1]
foreach {label power} $order {
    set contribution [expr {$power / $source_power}]
    set excess [expr {$excess + $contribution}]
    puts [format "%-*s  %8.2f  %9.4f" $width $label [expr {100.0 * $power / $total_power}] $contribution]
}
puts [format "%-*s  %8.2f" $width $source_label [expr {100.0 * $source_power / $total_power}]]
puts [format "%-*s  %8.2f  %9.4f" $width total [expr {100.0 * $sum / $total_power}] $excess]
puts ""
puts [format "onoise_total %.4e V rms, F %.4f (%.3f dB)" $total [expr {1.0 + $excess}] \
    [expr {10.0 * log10(1.0 + $excess)}]]
