namespace eval rawfile {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc rawfile::read {path} {
    if {![file isfile $path]} {
        return -code error "rawfile: $path: no such file"
    }
    set channel [open $path rb]
    try {
        set bytes [::read $channel]
    } finally {
        close $channel
    }

    set plots {}
    set position 0
    set length [string length $bytes]
    while {1} {
        while {$position < $length && [string is space [string index $bytes $position]]} {
            incr position
        }
        if {$position >= $length} {
            break
        }
        set plot [Header $path $bytes position]
        if {[dict get $plot format] eq "binary"} {
            set values [Binary $path $bytes position $plot]
        } else {
            set values [Ascii $path $bytes position $plot]
        }
        dict set plot data [Columns $values [dict get $plot variables] [dict get $plot flags]]
        dict unset plot format
        lappend plots $plot
    }
    if {![llength $plots]} {
        Fail $path "holds no plot"
    }
    return $plots
}

proc rawfile::vector {plot name} {
    set key [string tolower $name]
    if {![dict exists $plot data $key]} {
        return -code error "rawfile: [dict get $plot file]: plot\
            \"[dict get $plot plotname]\" has no vector \"$name\"\
            (it has [join [dict get $plot variables] {, }])"
    }
    return [dict get $plot data $key]
}

proc rawfile::plot {plots pattern} {
    set names {}
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            return $plot
        }
        lappend names "\"[dict get $plot plotname]\""
    }
    set where [expr {[llength $plots] ? "[dict get [lindex $plots 0] file]: " : ""}]
    return -code error "rawfile: ${where}no plot matches \"$pattern\"\
        (plots: [join $names {, }])"
}

# HEADER
proc rawfile::Header {path bytes positionVar} {
    upvar 1 $positionVar position
    set plot [dict create file $path title "" plotname "" flags "" variables {} points 0]
    set seen {}
    while {1} {
        if {![NextLine $bytes position line]} {
            Fail $path "header ends before its Binary: or Values: line"
        }
        set line [encoding convertfrom utf-8 $line]
        if {[regexp {^\s+\d+\s} $line]} {
            Fail $path "variable line \"[string trim $line]\" outside a Variables: list"
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*?)\s*$} $line -> key value]} {
            Fail $path "garbled header line \"$line\""
        }
        set key [string tolower $key]
        if {![llength $seen] && $key ne "title"} {
            Fail $path "plot header starts with \"$line\" instead of Title:"
        }
        lappend seen $key
        switch -- $key {
            title - plotname {
                dict set plot $key $value
            }
            date - command - option - dimensions {}
            flags {
                dict set plot flags [Flags $path $value]
            }
            "no. variables" {
                set count [Count $path $line $value]
            }
            "no. points" {
                dict set plot points [Count $path $line $value]
            }
            variables {
                if {![info exists count]} {
                    Fail $path "Variables: comes before No. Variables:"
                }
                dict set plot variables [Variables $path $bytes position $count $value]
            }
            binary - values {
                if {$value ne ""} {
                    Fail $path "garbled header line \"$line\""
                }
                dict set plot format $key
                break
            }
            default {
                Fail $path "unknown header line \"$line\""
            }
        }
    }

    foreach key {plotname flags "no. variables" "no. points" variables} {
        if {$key ni $seen} {
            Fail $path "plot \"[dict get $plot title]\" has no \"$key\" line"
        }
    }
    return $plot
}

proc rawfile::Flags {path value} {
    set kind ""
    foreach word [string tolower $value] {
        switch -- $word {
            real - complex {
                if {$kind ne ""} {
                    Fail $path "Flags: \"$value\" names two kinds of data"
                }
                set kind $word
            }
            padded {}
            default {
                Fail $path "unknown flag \"$word\" in Flags: \"$value\""
            }
        }
    }
    if {$kind eq ""} {
        Fail $path "Flags: \"$value\" says neither real nor complex"
    }
    return $kind
}

proc rawfile::Count {path line value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
        Fail $path "bad count in \"$line\""
    }
    return [scan $value %d]
}

proc rawfile::Variables {path bytes positionVar count first} {
    upvar 1 $positionVar position
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index == 0 && $first ne ""} {
            set line $first
        } elseif {![NextLine $bytes position line]} {
            Fail $path "header ends inside the list of $count variables"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
            Fail $path "garbled variable line \"[string trim $line]\",\
                expected variable $index of $count"
        }
        set name [string tolower [lindex $fields 1]]
        if {$name in $names} {
            Fail $path "variable \"$name\" is listed twice"
        }
        lappend names $name
    }
    return $names
}

# DATA
proc rawfile::Binary {path bytes positionVar plot} {
    upvar 1 $positionVar position
    set width [expr {[dict get $plot flags] eq "complex" ? 2 : 1}]
    set count [expr {[dict get $plot points] * [llength [dict get $plot variables]] * $width}]
    set size [expr {8 * $count}]
    set left [expr {[string length $bytes] - $position}]
    if {$size > $left} {
        Fail $path "binary data of plot \"[dict get $plot plotname]\" is truncated\
            ($left of $size bytes)"
    }

    # Raw files are written in the byte order of the host, which is little-endian here.
    binary scan $bytes @${position}q$count values
    set position [expr {$position + $size}]
    set next [string range $bytes $position $position+5]
    if {$next ne "" && ![string equal -nocase $next "Title:"]
            && ![string is space [string range $bytes $position end]]} {
        Fail $path "binary data of plot \"[dict get $plot plotname]\" runs on past its\
            [dict get $plot points] points (No. Points: is wrong)"
    }

    set bad [lsearch -regexp $values {[NI]}]
    if {$bad >= 0} {
        Fail $path "[Where $plot $bad $width] is not a finite number"
    }
    return $values
}

proc rawfile::Ascii {path bytes positionVar plot} {
    variable number
    upvar 1 $positionVar position
    set names [dict get $plot variables]
    set points [dict get $plot points]
    set complex [expr {[dict get $plot flags] eq "complex"}]
    set wanted [expr {[llength $names] + 1}]
    set values {}
    for {set point 0} {$point < $points} {incr point} {
        set tokens {}
        while {[llength $tokens] < $wanted} {
            if {![NextLine $bytes position line]} {
                Fail $path "values of plot \"[dict get $plot plotname]\" are truncated\
                    at point $point of $points"
            }
            lappend tokens {*}[regexp -all -inline {\S+} $line]
        }
        if {[llength $tokens] > $wanted || [lindex $tokens 0] ne $point} {
            Fail $path "garbled values of plot \"[dict get $plot plotname]\" at point $point"
        }
        foreach token [lrange $tokens 1 end] name $names {
            set parts [split $token ,]
            if {[llength $parts] != ($complex ? 2 : 1)} {
                Fail $path "value \"$token\" of $name at point $point does not fit\
                    a [dict get $plot flags] plot"
            }
            foreach part $parts {
                if {![regexp $number $part]} {
                    Fail $path "value \"$token\" of $name at point $point is not a number"
                }
                lappend values [expr {double($part)}]
            }
        }
    }
    return $values
}

proc rawfile::Columns {values names flags} {
    set width [expr {$flags eq "complex" ? 2 : 1}]
    set stride [expr {[llength $names] * $width}]
    set total [llength $values]
    set data [dict create]
    set offset 0
    foreach name $names {
        set column {}
        if {$width == 1} {
            for {set index $offset} {$index < $total} {incr index $stride} {
                lappend column [lindex $values $index]
            }
        } else {
            for {set index $offset} {$index < $total} {incr index $stride} {
                lappend column [lrange $values $index $index+1]
            }
        }
        dict set data $name $column
        incr offset $width
    }
    return $data
}

# HELPERS
proc rawfile::NextLine {bytes positionVar lineVar} {
    upvar 1 $positionVar position $lineVar line
    set end [string first \n $bytes $position]
    if {$end < 0} {
        return 0
    }
    set line [string trimright [string range $bytes $position $end-1] \r]
    set position [expr {$end + 1}]
    return 1
}

proc rawfile::Where {plot index width} {
    set names [dict get $plot variables]
    set slot [expr {$index / $width}]
    set name [lindex $names [expr {$slot % [llength $names]}]]
    set point [expr {$slot / [llength $names]}]
    return "value of $name at point $point of plot \"[dict get $plot plotname]\""
}

proc rawfile::Fail {path message} {
    return -code error -errorcode {RAWFILE FORMAT} "rawfile: $path: $message"
}
