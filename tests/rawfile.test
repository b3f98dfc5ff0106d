package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rawfile.tcl]
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] katcgboost-rawfile-[pid]]
file mkdir $work

# HELPERS
proc write_bytes {name bytes} {
    set path [file join $::work $name]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

proc binary_raw {plotname flags names points values} {
    set header "Title: rawfile reader case\nPlotname: $plotname\nFlags: $flags\n"
    append header "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        append header "\t$index\t$name\tvoltage\n"
        incr index
    }
    return "${header}Binary:\n[binary format q* $values]"
}

proc read_error {path} {
    if {[catch {rawfile::read $path} message]} {
        return $message
    }
    return "read without error"
}

# READING
test rawfile-1.1 {ascii file with a real and a complex plot} -body {
    set plots [rawfile::read [file join $cases two_plots_ascii.raw]]
    set transient [lindex $plots 0]
    set ac [lindex $plots 1]
    list [llength $plots] \
        [dict get $transient plotname] [dict get $transient flags] [dict get $transient points] \
        [dict get $transient variables] [rawfile::vector $transient V(OUT)] \
        [dict get $ac title] [dict get $ac flags] [rawfile::vector $ac frequency] \
        [rawfile::vector $ac v(out)]
} -result [list 2 \
    "Transient Analysis" real 3 {time v(out) i(vdd)} {1.2 1.15 -0.3} \
    "rawfile reader case" complex {{1000000.0 0.0} {2450000000.0 0.0}} {{0.5 -0.25} {-0.001 7.5}}]

test rawfile-1.2 {binary file with a real and a complex plot} -body {
    set bytes [binary_raw "Transient Analysis" real {time v(out)} 2 {0 1.25 1e-9 -3.5}]
    append bytes [binary_raw "AC Analysis" complex {frequency v(out)} 1 {2.45e9 0 0.5 -0.125}]
    set plots [rawfile::read [write_bytes both.raw $bytes]]
    list [llength $plots] \
        [rawfile::vector [lindex $plots 0] time] [rawfile::vector [lindex $plots 0] v(out)] \
        [rawfile::vector [lindex $plots 1] frequency] [rawfile::vector [lindex $plots 1] v(out)]
} -result {2 {0.0 1e-9} {1.25 -3.5} {{2450000000.0 0.0}} {{0.5 -0.125}}}

test rawfile-1.3 {plot picks the first plot whose name matches} -body {
    set plots [rawfile::read [file join $cases two_plots_ascii.raw]]
    list [dict get [rawfile::plot $plots ac*] plotname] [dict get [rawfile::plot $plots *] plotname]
} -result {{AC Analysis} {Transient Analysis}}

test rawfile-1.4 {missing vector names the vector and the file} -body {
    rawfile::vector [lindex [rawfile::read [file join $cases two_plots_ascii.raw]] 0] v(in)
} -returnCodes error -match glob -result {rawfile: */two_plots_ascii.raw: plot "Transient Analysis" has no vector "v(in)"*}

test rawfile-1.5 {no matching plot is an error} -body {
    rawfile::plot [rawfile::read [file join $cases two_plots_ascii.raw]] Noise*
} -returnCodes error -match glob -result {rawfile: *no plot matches "Noise*"*}

# BROKEN FILES
test rawfile-2.1 {missing file} -body {
    read_error [file join $work absent.raw]
} -match glob -result {rawfile: */absent.raw: no such file}

test rawfile-2.2 {header without Variables:} -body {
    read_error [file join $cases garbled_no_variables.raw]
} -match glob -result {rawfile: *garbled_no_variables.raw: variable line "0*time*time" outside a Variables: list}

test rawfile-2.3 {more variables announced than listed} -body {
    read_error [file join $cases garbled_count.raw]
} -match glob -result {rawfile: *garbled variable line "Values:", expected variable 2 of 3}

test rawfile-2.4 {unknown flag} -body {
    read_error [file join $cases garbled_flags.raw]
} -match glob -result {rawfile: *unknown flag "forward"*}

test rawfile-2.5 {non-numeric ascii value} -body {
    read_error [file join $cases garbled_value.raw]
} -match glob -result {rawfile: *value "1.15O000000000000e+00" of v(out) at point 1 is not a number}

test rawfile-2.6 {truncated ascii values} -body {
    read_error [file join $cases truncated_ascii.raw]
} -match glob -result {rawfile: *values of plot "AC Analysis" are truncated at point 1 of 2}

test rawfile-2.7 {binary data cut short by a few bytes} -body {
    set bytes [binary_raw "AC Analysis" complex {frequency v(out)} 2 {1e6 0 0.5 0 2e6 0 0.25 0}]
    read_error [write_bytes short.raw [string range $bytes 0 end-5]]
} -match glob -result {rawfile: *binary data of plot "AC Analysis" is truncated (59 of 64 bytes)}

test rawfile-2.8 {binary file cut inside its second plot} -body {
    set first [binary_raw "AC Analysis" complex {frequency v(out)} 1 {1e6 0 0.5 0}]
    set second [binary_raw "Noise Spectral Density Curves" real {frequency onoise_spectrum} 4 {1 2 3 4 5 6 7 8}]
    set bytes $first$second
    read_error [write_bytes cut.raw [string range $bytes 0 [expr {[string length $first] + 40}]]]
} -match glob -result {rawfile: *header ends before its Binary: or Values: line}

test rawfile-2.9 {bad point count} -body {
    set bytes [binary_raw "AC Analysis" real {frequency v(out)} many {1 2}]
    read_error [write_bytes count.raw $bytes]
} -match glob -result {rawfile: *bad count in "No. Points: many"}

test rawfile-2.10 {binary value that is not a number} -body {
    set bytes [binary_raw "Transient Analysis" real {time v(out)} 2 {0 1}]
    append bytes [binary format q 1e-9][binary format w 0x7ff8000000000000]
    read_error [write_bytes nan.raw $bytes]
} -match glob -result {rawfile: *value of v(out) at point 1 of plot "Transient Analysis" is not a finite number}

test rawfile-2.11 {garbled header line in a binary file} -body {
    set bytes [binary_raw "AC Analysis" real {frequency v(out)} 1 {1 2}]
    read_error [write_bytes header.raw [string map {"No. Points:" "No Points"} $bytes]]
} -match glob -result {rawfile: *garbled header line "No Points 1"}

test rawfile-2.12 {unpadded data is refused} -body {
    set bytes [binary_raw "AC Analysis" "real unpadded" {frequency v(out)} 1 {1 2}]
    read_error [write_bytes unpadded.raw $bytes]
} -match glob -result {rawfile: *unknown flag "unpadded"*}

test rawfile-2.13 {binary data longer than No. Points: says} -body {
    set bytes [binary_raw "Transient Analysis" real {time v(out)} 1 {0 1 1e-9 2}]
    read_error [write_bytes long.raw $bytes]
} -match glob -result {rawfile: *binary data of plot "Transient Analysis" runs on past its 1 points*}

test rawfile-2.14 {empty file} -body {
    read_error [write_bytes empty.raw ""]
} -match glob -result {rawfile: *empty.raw: holds no plot}

file delete -force $work
cleanupTests
