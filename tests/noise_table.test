package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts noise_table.tcl]
set case [file join $root tests cases noise_table.txt]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] katcgboost-noise-table-[pid]]
file mkdir $work

# HELPERS
proc noise_table {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args} output options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            return "exit [lindex [dict get $options -errorcode] 2]: $output"
        }
        return -options $options $output
    }
    return $output
}

proc read_case {} {
    set channel [open $::case]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc without {pattern} {
    join [lsearch -all -inline -not -regexp [split [read_case] \n] $pattern] \n
}

# TABLES
test noise_table-1.1 {shares and F-1 of the hand-written budget} -body {
    noise_table $case
} -result {device             noise %        F-1
xcore.r3             36.00     2.0000
xcore.m3             28.00     1.5556
rload                 9.00     0.5000
xbias.rdown           9.00     0.5000
source (rsp rsn)     18.00
total               100.00     4.5556

onoise_total 1.0000e-05 V rms, F 5.5556 (7.447 dB)}

test noise_table-1.2 {the smallest rows folded into one} -body {
    noise_table $case --top 2
} -result {device             noise %        F-1
xcore.r3             36.00     2.0000
xcore.m3             28.00     1.5556
others (2)           18.00     1.0000
source (rsp rsn)     18.00
total               100.00     4.5556

onoise_total 1.0000e-05 V rms, F 5.5556 (7.447 dB)}

test noise_table-1.3 {another source, so rsp and rsn become one row} -body {
    noise_table --source rload $case
} -result {device           noise %        F-1
xcore.r3           36.00     4.0000
xcore.m3           28.00     3.1111
rs                 18.00     2.0000
xbias.rdown         9.00     1.0000
source (rload)      9.00
total             100.00    10.1111

onoise_total 1.0000e-05 V rms, F 11.1111 (10.458 dB)}

test noise_table-1.4 {a device named like a part of another keeps its own row} -body {
    noise_table [write_case extended.txt [join {
        {onoise_total = 1.000000e-05}
        {onoise_total_rx = 6.000000e-06}
        {onoise_total_rx_a = 6.782330e-06}
        {onoise_total_rx_a_thermal = 6.782330e-06}
        {onoise_total_rsp = 3.000000e-06}
        {onoise_total_rsp_thermal = 3.000000e-06}
        {onoise_total_rsn = 3.000000e-06}
        {onoise_total_rsn_thermal = 3.000000e-06}
    } \n]]
} -match glob -result {device * F-1
rx_a * 46.00 * 2.5556
rx * 36.00 * 2.0000
source (rsp rsn) * 18.00
total * 100.00 * 4.5556*}

test noise_table-1.5 {extracted fingers named by their nets, the two sides on one row, strips in series on one row} -body {
    set netlist [write_case extracted.spice [join {
        {.subckt cgab_core vdd vss inp inn outp outn}
        {X1 outp g1p inp vss sg13_lv_nmos w=2.5u l=0.13u}
        {X2 inn g1n outn vss sg13_lv_nmos w=2.5u l=0.13u}
        {X3 net_4_1 outp vss rppd l=9u w=1u}
        {X4 vdd net_4_1 vss rppd l=9u w=1u}
        {.ends}
    } \n]]
    set table [write_case extracted.txt [join {
        {onoise_total = 1.000000e-05}
        {onoise_total_n.xdut.xcore.x1.nsg13_lv_nmos_idid = 4.000000e-06}
        {onoise_total_n.xdut.xcore.x2.nsg13_lv_nmos_idid = 4.000000e-06}
        {onoise_total_n.xdut.xcore.x3.nr1 = 3.741657e-06}
        {onoise_total_n.xdut.xcore.x4.nr1 = 2.000000e-06}
        {onoise_total_rsp = 5.000000e-06}
        {onoise_total_rsn = 5.000000e-06}
    } \n]]
    noise_table $table --netlist $netlist --cell cgab_core
} -match glob -result {device * F-1
xcore.sg13_lv_nmos in/out/g1 * 32.00 * 0.6400
xcore.rppd out/vdd * 18.00 * 0.3600
source (rsp rsn) * 50.00
total * 100.00 * 1.0000*}

# FAILURES
test noise_table-2.1 {missing file} -body {
    noise_table [file join $work absent.txt]
} -result "exit 1: noise_table: [file join $work absent.txt]: no such file"

test noise_table-2.2 {file without onoise_total} -body {
    noise_table [write_case no_total.txt [without {^onoise_total = }]]
} -match glob -result {exit 1: noise_table: *no_total.txt: no onoise_total line, so this is not the integrated noise plot}

test noise_table-2.3 {line that cannot be parsed} -body {
    noise_table [write_case garbled.txt [string map {"rload_1overf = " "rload_1overf : "} [read_case]]]
} -match glob -result {exit 1: noise_table: *garbled.txt:41: cannot parse "onoise_total_rload_1overf : 0.000000e+00", expected NAME = VALUE as printed by print all in the integrated noise plot}

test noise_table-2.4 {spectrum table printed from the wrong plot} -body {
    noise_table [write_case spectrum.txt [join {
        {kit noise budget case}
        {Noise Spectral Density Curves  Wed Dec 23 04:00:00  2026}
        --------------------------------------------------------------------------------
        {Index   frequency       inoise_spectrum onoise_r.xdut.r}
        --------------------------------------------------------------------------------
        "0\t2.400000e+09\t4.130007e-09\t1.684844e-10"
    } \n]]
} -match glob -result {exit 1: noise_table: *spectrum.txt:3: cannot parse "-----*}

test noise_table-2.5 {value that is not a number} -body {
    noise_table [write_case value.txt [string map {"rload = 3.000000e-06" "rload = n/a"} [read_case]]]
} -match glob -result {exit 1: noise_table: *value.txt:40: "n/a" is not a noise voltage}

test noise_table-2.6 {only the totals, as left by a deck that restricts saving} -body {
    noise_table [write_case totals.txt "inoise_total = 4.083416e-05\nonoise_total = 7.813807e-06\n"]
} -match glob -result {exit 1: noise_table: *totals.txt: no onoise_total_<device> lines, which ngspice leaves out when the deck restricts the saved vectors}

test noise_table-2.7 {a device missing from the file} -body {
    noise_table [write_case incomplete.txt [without {rdown}]]
} -match glob -result {exit 1: noise_table: *incomplete.txt: the devices add up to 91.000 % of onoise_total squared, so some are missing or counted twice}

test noise_table-2.8 {two budgets in one file} -body {
    noise_table [write_case twice.txt "[read_case]\n[read_case]"]
} -match glob -result {exit 1: noise_table: *twice.txt:*: cannot parse "kit noise budget case"*}

test noise_table-2.9 {source that is not in the file} -body {
    noise_table $case --source {rsp rsx}
} -match glob -result {exit 1: noise_table: *noise_table.txt: no device rsx for the source (given with --source)}

test noise_table-2.10 {bad arguments} -body {
    list [noise_table $case --top 0] [noise_table $case --top] [noise_table] [noise_table $case $case]
} -result {{exit 1: noise_table: --top needs a positive whole number, not "0"} {exit 1: noise_table: usage: tclsh noise_table.tcl FILE [--top N] [--source NAMES]} {exit 1: noise_table: usage: tclsh noise_table.tcl FILE [--top N] [--source NAMES]} {exit 1: noise_table: usage: tclsh noise_table.tcl FILE [--top N] [--source NAMES]}}

file delete -force $work
cleanupTests
