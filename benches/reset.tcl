set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build reset]
}
file mkdir $dir

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "reset: $tool is not on PATH"
        exit 1
    }
}

# COMPILE
set sources [list rtl/sar_cal.sv benches/reset/reset_case.sv benches/reset/reset_tb.sv]
set image [file join $dir reset_tb.vvp]
# sar_cal has no timescale of its own and no delays, so Icarus's warning about it is expected.
set compile_log [file join $dir iverilog.log]
if {[catch {exec iverilog -g2012 -Wall -s reset_tb -o $image {*}$sources >$compile_log 2>@1}]} {
    puts stderr "reset: iverilog failed, see $compile_log"
    exit 1
}

# SIMULATE
# vvp returns 0 after $finish and also after some runtime errors, so the transcript must end with
# the summary for the run to count.
set log [file join $dir reset.log]
if {[catch {exec vvp -n $image >$log 2>@1} message]} {
    puts stderr "reset: vvp failed\n$message"
    exit 1
}
set chan [open $log]
set transcript [read $chan]
close $chan

set misses [regexp -all -inline -line {^reset_case .*$} $transcript]
foreach line [lrange $misses 0 19] {
    puts $line
}
if {![regexp -line {^cases = (\d+)$} $transcript -> cases]
        || ![regexp -line {^failures = (\d+)$} $transcript -> failures]
        || ![regexp -line {\$finish called} $transcript]} {
    puts stderr "reset: the simulation ended without its summary, see $log"
    exit 1
}
if {$cases == 0} {
    puts stderr "reset: no case ran"
    exit 1
}
puts "failures = $failures"
