set root [pwd]
source [file join $root scripts rawfile.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build cosim]
}
file mkdir $dir

proc fail {message} {
    puts stderr "cosim: $message"
    exit 1
}

foreach tool {ngspice verilator openvaf make} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set vlnggen /usr/local/share/ngspice/scripts/vlnggen
if {[info exists env(VLNGGEN)]} {
    set vlnggen $env(VLNGGEN)
}
if {![file isfile $vlnggen]} {
    fail "no vlnggen script at $vlnggen"
}

# MODEL
set osdi [file join $dir katcgboost.osdi]
if {[catch {exec openvaf [file join $root model katcgboost.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed\n$message"
}

# ngspice reads .spiceinit from its working folder, the run folder here, before the deck, which
# is when the model must be loaded
set chan [open [file join $dir .spiceinit] w]
puts $chan "set num_threads=1"
puts $chan "osdi $osdi"
close $chan

# LOGIC
# vlnggen names the library after the first Verilog file and builds it in the current folder.
set library [file join $dir sar_cal_cosim.so]
file delete -force $library [file join $dir sar_cal_cosim_obj_dir]
cd $dir
set built [catch {exec ngspice $vlnggen -- --top-module sar_cal_cosim \
    [file join $root benches cosim sar_cal_cosim.v] [file join $root rtl sar_cal.sv] \
    </dev/null >vlnggen.log 2>@1}]
if {$built != 0 || ![file isfile $library]} {
    fail "the Verilator build failed, see [file join $dir vlnggen.log]"
}

# CASES
# The needed code is where the model's common mode plus the comparator offset meets vcm_ref, and
# the code found must lie within one code of it. Needed codes beyond either end must give exactly
# 0 or 31.
set period 250e-9
set release 2.03e-6
set stop [expr {$release + 40 * $period}]
set reference 0.6

set table [file join $root tests cases cosim_cases.txt]
if {[catch {open $table} chan]} {
    fail "cannot read $table"
}
set cases {}
set line_number 0
foreach line [split [read $chan] \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]
            || [lindex $line 1] >= 0} {
        fail "$table line $line_number is not a needed code, a negative step and an offset"
    }
    lappend cases $line
}
close $chan
if {![llength $cases]} {
    fail "$table holds no case"
}

# PLANNED DECISIONS
# The comparator sees only the sign of the error, and the code lowers the common mode, so the
# five decisions are the bits of the needed code rounded down. Only cases beyond the ends may
# repeat a sequence (that of code 0 or 31). Any other repeat adds nothing the logic can see, so
# the table is refused.
proc bits {code} {
    set text ""
    foreach bit {4 3 2 1 0} {
        append text [expr {($code >> $bit) & 1}]
    }
    return $text
}

set planned {}
set owner {}
set number 0
foreach case $cases {
    incr number
    set needed [lindex $case 0]
    set code [expr {int(floor($needed))}]
    set clamped [expr {$code < 0 || $code > 31}]
    set code [expr {min(max($code, 0), 31)}]
    set sequence [bits $code]
    lappend planned $sequence
    if {!$clamped} {
        if {[dict exists $owner $sequence]} {
            fail [format "case%02d repeats the decisions %s of case%02d" $number $sequence \
                [dict get $owner $sequence]]
        }
        dict set owner $sequence $number
    }
}

proc level {value} {
    expr {$value > 0.6}
}

proc codeAt {vectors index} {
    set code 0
    foreach bit {4 3 2 1 0} {
        set code [expr {2 * $code + [level [lindex [dict get $vectors code$bit] $index]]}]
    }
    return $code
}

set chan [open [file join $root benches cosim cosim.cir]]
set template [read $chan]
close $chan

set failures 0
set decisions {}
set number 0
foreach case $cases {
    lassign $case needed step offset
    incr number
    set name [format case%02d $number]
    set middle [expr {$reference - $offset - $step * ($needed - 16)}]
    set raw [file join $dir $name.raw]
    set deck [string map [list @CM_MID@ $middle @CM_STEP@ $step @CMP_OFFSET@ $offset \
        @RELEASE@ $release @RELEASE_END@ [expr {$release + 1e-9}] @LIBRARY@ $library @STOP@ $stop @RAW@ $raw] $template]
    set path [file join $dir $name.cir]
    set chan [open $path w]
    puts -nonewline $chan $deck
    close $chan

    # SIMULATE
    file delete $raw
    if {[catch {exec ngspice -b $path >$name.log 2>@1}] || ![file isfile $raw]} {
        fail "$name: ngspice failed, see [file join $dir $name.log]"
    }
    set plot [rawfile::plot [rawfile::read $raw] "Transient*"]
    set vectors [dict create time [rawfile::vector $plot time]]
    foreach bit {4 3 2 1 0} {
        dict set vectors code$bit [rawfile::vector $plot v(code$bit)]
    }
    dict set vectors done [rawfile::vector $plot v(done)]
    dict set vectors cmp_clk [rawfile::vector $plot v(cmp_clk)]
    set times [dict get $vectors time]
    if {[lindex $times end] < $stop * 0.999} {
        fail "$name: the transient ended at [lindex $times end] s"
    }

    # DONE
    set misses {}
    set observed none
    set done_index -1
    set index 0
    foreach time $times value [dict get $vectors done] {
        if {$time > $release && [level $value]} {
            set done_index $index
            break
        }
        incr index
    }
    if {$done_index < 0} {
        lappend misses "done never rises"
    } else {
        set done_at [lindex $times $done_index]
        set cycles [expr {($done_at - $release) / $period}]
        if {$cycles > 32} {
            lappend misses [format "done rises %.1f cycles after release" $cycles]
        }
        if {[lindex $times end] - $done_at < 8 * $period} {
            lappend misses "fewer than 8 cycles follow done"
        }

        # HELD CODE
        # judged from 5 ns after done, once the bridges have switched
        set found -1
        set index 0
        foreach time $times done [dict get $vectors done] clock [dict get $vectors cmp_clk] {
            if {$time >= $done_at + 5e-9} {
                set code [codeAt $vectors $index]
                if {$found < 0} {
                    set found $code
                } elseif {$code != $found} {
                    lappend misses [format "code moves from %d to %d at %.3f us after done" \
                        $found $code [expr {$time * 1e6}]]
                    break
                }
                if {![level $done]} {
                    lappend misses [format "done falls at %.3f us" [expr {$time * 1e6}]]
                    break
                }
                if {[level $clock]} {
                    lappend misses [format "cmp_clk pulses at %.3f us after done" [expr {$time * 1e6}]]
                    break
                }
            }
            incr index
        }

        # DECISIONS
        # The code at each rising edge of cmp_clk is the one being tried, and whether its trial bit
        # (the lowest set bit) survives into the next code is the decision.
        set tried {}
        set previous 0
        set index 0
        foreach time $times clock [dict get $vectors cmp_clk] {
            set high [level $clock]
            if {$time > $release && $time < $done_at && $high && !$previous} {
                lappend tried [codeAt $vectors $index]
            }
            set previous $high
            incr index
        }
        if {$found >= 0} {
            set sequence ""
            foreach code $tried next [concat [lrange $tried 1 end] $found] {
                set trial [expr {$code & -$code}]
                if {$trial == 0} {
                    append sequence ?
                } else {
                    append sequence [expr {($next & $trial) != 0}]
                }
            }
            set observed $sequence
        }

        if {$found < 0} {
            lappend misses "no sample after done"
        } elseif {($needed < 0 && $found != 0) || ($needed > 31 && $found != 31)
                || ($needed >= 0 && $needed <= 31 && abs($found - $needed) > 1)} {
            lappend misses "code $found for a needed code of $needed"
        }
    }

    if {[llength $misses]} {
        incr failures
        puts "$name needed $needed step $step offset $offset: [join $misses {; }]"
    }
    lappend decisions [list $name $needed $step $offset [lindex $planned $number-1] $observed]
}

# DECISION TABLE
# Kept beside the runs. A sequence other than the planned one is no failure by itself, since a
# code one step away is allowed, but a repeat of another case's sequence is printed.
set chan [open [file join $dir decisions.txt] w]
puts $chan [format "%-7s %7s %8s %8s %8s %8s" case needed step offset planned observed]
set seen {}
set repeats {}
foreach row $decisions {
    lassign $row name needed step offset plan observed
    puts $chan [format "%-7s %7s %8s %8s %8s %8s" $name $needed $step $offset $plan $observed]
    if {$needed < 0 || $needed >= 32 || $observed eq "none"} {
        continue
    }
    if {[dict exists $seen $observed]} {
        lappend repeats "$name repeats [dict get $seen $observed] ($observed)"
    } else {
        dict set seen $observed $name
    }
}
close $chan
if {[llength $repeats]} {
    puts "decisions repeated within codes 0 to 31: [join $repeats {, }]"
}

puts "failures = $failures"
