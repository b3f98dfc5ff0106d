#!/usr/bin/env tclsh
package require json

proc fail {message} {
  puts stderr "spice_netlist: error: $message"
  exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
  fail "usage: spice_netlist.tcl NETLIST.json OUT.sp \[TOP\]"
}
lassign $argv json_path spice_path top
if {$top eq ""} { set top sar_cal }
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set cell_library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# KIT CELL PORTS
# Continuation lines are joined first, because a long .subckt line may be split.
if {[catch {open $cell_library} channel]} { fail "cannot read $cell_library" }
set text [string map [list "\r" ""] [read $channel]]
close $channel
regsub -all {\n\+} $text " " text
array set cell_pins {}
array set cell_devices {}
set current ""
foreach line [split $text "\n"] {
  set words [regexp -all -inline {\S+} $line]
  if {[llength $words] == 0} continue
  set keyword [string tolower [lindex $words 0]]
  if {$keyword eq ".subckt"} {
    set current [lindex $words 1]
    set cell_pins($current) [lrange $words 2 end]
    set cell_devices($current) 0
  } elseif {$keyword eq ".ends"} {
    set current ""
  } elseif {$current ne "" && [string match {[xXmM]*} $keyword]} {
    incr cell_devices($current)
  }
}
if {[array size cell_pins] == 0} { fail "no .subckt found in $cell_library" }

# NETLIST
if {[catch {open $json_path} channel]} { fail "cannot read $json_path" }
set design [json::json2dict [read $channel]]
close $channel
if {![dict exists $design modules $top]} { fail "module $top not found in $json_path" }
set module [dict get $design modules $top]

# Yosys numbers every net bit from 2 up and writes constants as the strings 0, 1, x and z.
proc is_net {bit} {
  return [expr {[string is integer -strict $bit] && $bit >= 2}]
}

proc spice_name {name} {
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

# Bit index of position i in a net, honouring the offset and upto attributes.
proc bit_index {net i} {
  set width [llength [dict get $net bits]]
  set offset [expr {[dict exists $net offset] ? [dict get $net offset] : 0}]
  set upto [expr {[dict exists $net upto] ? [dict get $net upto] : 0}]
  if {$upto} { return [expr {$offset + $width - 1 - $i}] }
  return [expr {$offset + $i}]
}

# PORT NETS
array set net_name {}
array set used_name {vdd 1 vss 1}
set subckt_ports {vdd vss}
array set port_direction {}
dict for {port info} [dict get $module ports] {
  set bits [dict get $info bits]
  set width [llength $bits]
  set names {}
  for {set i 0} {$i < $width} {incr i} {
    set bit [lindex $bits $i]
    if {![is_net $bit]} { fail "port $port is tied to constant $bit" }
    set name [spice_name $port]
    if {$width > 1} { append name [bit_index $info $i] }
    if {[info exists net_name($bit)]} { fail "ports $net_name($bit) and $name share one net" }
    if {[info exists used_name($name)]} { fail "port name $name is not unique" }
    set net_name($bit) $name
    set used_name($name) 1
    set port_direction($bit) [dict get $info direction]
    lappend names $name
  }
  lappend subckt_ports {*}[lreverse $names]
}

# INTERNAL NETS
# Named wires are preferred over generated ones, in a fixed order, so reruns give the same file.
set named {}
set hidden {}
dict for {name info} [dict get $module netnames] {
  if {[dict get $info hide_name]} { lappend hidden [list $name $info] } else { lappend named [list $name $info] }
}
set serial 0
foreach entry [concat [lsort -index 0 $named] [lsort -index 0 $hidden]] {
  lassign $entry name info
  set bits [dict get $info bits]
  set width [llength $bits]
  for {set i 0} {$i < $width} {incr i} {
    set bit [lindex $bits $i]
    if {![is_net $bit] || [info exists net_name($bit)]} continue
    if {[dict get $info hide_name]} {
      set candidate n$bit
    } else {
      set candidate [spice_name $name]
      if {$width > 1} { append candidate _[bit_index $info $i] }
    }
    while {[info exists used_name($candidate)]} { set candidate [spice_name $name]_[incr serial] }
    set net_name($bit) $candidate
    set used_name($candidate) 1
  }
}

# CELLS
array set driver {}
array set reader {}
array set count {}
set instances {}
set devices 0
dict for {cell info} [dict get $module cells] {
  set type [dict get $info type]
  if {![info exists cell_pins($type)]} { fail "cell $cell of type $type has no subcircuit in $cell_library" }
  set connections [dict get $info connections]
  set directions [expr {[dict exists $info port_directions] ? [dict get $info port_directions] : {}}]
  dict for {pin bits} $connections {
    if {$pin in {VDD VSS}} { fail "cell $cell connects its supply pin $pin in the netlist" }
    if {$pin ni $cell_pins($type)} { fail "cell $cell ($type) has pin $pin, which its subcircuit lacks" }
    if {[llength $bits] != 1} { fail "cell $cell pin $pin is [llength $bits] bits wide" }
    if {![is_net $bits]} { fail "cell $cell pin $pin is tied to constant $bits, a tie cell is needed" }
    if {![info exists net_name($bits)]} { fail "cell $cell pin $pin is on net bit $bits, which no wire holds" }
    if {![dict exists $directions $pin]} { fail "cell $cell ($type) pin $pin has no direction, read the Liberty with read_liberty -lib" }
  }
  set instance X[spice_name $cell]
  if {[info exists used_instance($instance)]} { set instance X[spice_name $cell]_[incr serial] }
  set used_instance($instance) 1
  set nodes {}
  foreach pin $cell_pins($type) {
    if {$pin eq "VDD"} { lappend nodes vdd; continue }
    if {$pin eq "VSS"} { lappend nodes vss; continue }
    if {[dict exists $connections $pin]} {
      set bit [dict get $connections $pin]
      set direction [dict get $directions $pin]
      if {$direction eq "output"} {
        if {[info exists driver($bit)]} { fail "net $net_name($bit) is driven by $driver($bit) and $cell" }
        set driver($bit) $cell
      } elseif {$direction eq "input"} {
        lappend reader($bit) $cell
      } else {
        fail "cell $cell ($type) pin $pin has direction $direction"
      }
      lappend nodes $net_name($bit)
    } elseif {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
      lappend nodes nc_[string range $instance 1 end]_[spice_name $pin]
    } else {
      fail "cell $cell ($type) leaves pin $pin unconnected"
    }
  }
  lappend instances "$instance [join $nodes] $type"
  incr count($type)
  incr devices $cell_devices($type)
}
if {[llength $instances] == 0} { fail "module $top has no cells" }

# CONNECTIVITY
foreach bit [array names reader] {
  if {![info exists driver($bit)] && !([info exists port_direction($bit)] && $port_direction($bit) eq "input")} {
    fail "net $net_name($bit) is read by [lindex $reader($bit) 0] but never driven"
  }
}
foreach bit [array names port_direction] {
  if {$port_direction($bit) eq "output" && ![info exists driver($bit)]} { fail "output $net_name($bit) is not driven by a cell" }
  if {$port_direction($bit) eq "input" && [info exists driver($bit)]} { fail "input $net_name($bit) is driven by $driver($bit)" }
}

# WRITE
if {[catch {open $spice_path w} channel]} { fail "cannot write $spice_path" }
puts $channel "* $top gate netlist on the sg13g2 standard cells, generated from [file tail $json_path]"
set summary {}
foreach type [lsort [array names count]] { lappend summary "$type $count($type)" }
puts $channel "* [llength $instances] cells, $devices transistors: [join $summary {, }]"
puts $channel ".subckt $top [join $subckt_ports]"
foreach line [lsort -dictionary $instances] { puts $channel $line }
puts $channel ".ends $top"
close $channel
puts "spice_netlist: $spice_path: [llength $instances] cells, $devices transistors"
