# SIZES
# Every figure follows spice/cgab_core.sp: total width, length and fingers of each transistor,
# width and length of each resistor, and the MIM sides. unit is the fingers of one drawn cell
# (two cells a side), segments the strips in series that draw one resistor.
set sizes {
    m1   {w 40.0 l 0.13 ng 16 unit 8}
    m3   {w 64.0 l 0.13 ng 32 unit 16}
    m2   {w 26.0 l 0.25 ng 8  unit 4}
    m4   {w 8.0  l 0.13 ng 4  unit 2}
    r3   {w 0.5 l 38.0 segments 2}
    rv   {w 2.0 l 7.7  segments 1}
    rd   {w 4.0 l 2.1  segments 1}
    rd4  {w 2.0 l 3.0  segments 1}
    rl   {w 1.0 l 18.4 segments 1}
    r1   {w 1.0 l 15.0 segments 1}
    rcm  {w 1.0 l 15.0 segments 1}
    rg1  {w 0.5 l 40.0 segments 2}
    rg3  {w 0.5 l 40.0 segments 2}
    rs   {w 0.5 l 90.0 segments 4}
    c2   {w 30.0 l 30.0}
    cc   {w 20.0 l 20.0}
    c4   {w 3.0  l 3.0}
    cs   {w 25.0 l 25.0}
}

# PITCHES (um)
set pitch 0.9           ;# metal3 buses
set rfPitch 1.8         ;# buses of the boost nodes and outputs
set nmosGap 0.25        ;# between NMOS cells
set pmosGap -0.3        ;# PMOS cells overlap in their own n-well margins
set stripGap 0.6        ;# between resistor strips
set groupGap 1.6        ;# between resistor groups
set mimGap 1.0          ;# between MIM bottom plates
set landing 10.3        ;# x of the Cc top plate straps, clear of the PMOS drain stubs
set vLane 3.17          ;# x of the v3p lane, between M4's drain stubs

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc size {device key} {
    return [dict get $::sizes $device $key]
}

proc rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] \
        [expr {max($y1, $y2)}]] {
        lappend coords [snap $value]um
    }
    box {*}$coords
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a wire of the given width from (x1, y1) to (x2, y2), horizontal or vertical, reaching 0.15 um
# past each end for the via end rules
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x1 + $half}] \
            [expr {max($y1, $y2) + 0.15}]
    } else {
        rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + 0.15}] [expr {$y1 + $half}]
    }
}

proc portLabel {net x y layer} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um \
        [snap [expr {$y + 0.1}]]um
    label $net c $layer
}

# DEVICE CELLS
# Each distinct device is generated once in a scratch cell, which records its bounding box, the
# x of its diffusion strips (or its two heads) and its gate pads, all from the cell's origin.
load scratch -silent
set generated {}

proc generate {key generator params} {
    load scratch -silent
    set offset [expr {100 * [dict size $::generated]}]
    box ${offset}um 0 ${offset}um 0
    magic::gencell sg13g2::$generator x$key {*}$params
    set def [instance list celldef x$key]
    load $def -silent
    select top cell
    set cell [dict create def $def bbox [box values]]
    switch $generator {
        sg13_lv_nmos - sg13_lv_pmos {
            set nf [dict get $params nf]
            if {$nf == 1} {
                findlabel D
                set first [lrange [box values] 0 1]
                findlabel S
                set second [lrange [box values] 0 1]
                findlabel G
                set gates [list [lrange [box values] 0 1]]
            } else {
                findlabel D0
                set first [lrange [box values] 0 1]
                findlabel S1
                set second [lrange [box values] 0 1]
                set gates {}
                for {set k 0} {$k < $nf} {incr k} {
                    findlabel G$k
                    lappend gates [lrange [box values] 0 1]
                }
            }
            set step [expr {[lindex $second 0] - [lindex $first 0]}]
            set strips {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend strips [expr {[lindex $first 0] + $k * $step}]
            }
            dict set cell strips $strips
            dict set cell middle [lindex $first 1]
            dict set cell gates $gates
        }
        rppd {
            findlabel R1
            dict set cell top [lindex [box values] 1]
            findlabel R2
            dict set cell bottom [lindex [box values] 1]
        }
    }
    dict set ::generated $key $cell
}

proc cell {key field} {
    return [dict get $::generated $key $field]
}

proc cellWidth {key} {
    lassign [cell $key bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# places a generated cell with its origin at (x, y)
proc place {key name x y} {
    lassign [cell $key bbox] x1 y1 x2 y2
    set x [snap [expr {$x + $x1}]]
    set y [snap [expr {$y + $y1}]]
    box ${x}um ${y}um ${x}um ${y}um
    getcell [cell $key def]
    identify $name
}

foreach {device generator} {m1 sg13_lv_nmos m3 sg13_lv_nmos m2 sg13_lv_pmos m4 sg13_lv_pmos} {
    if {[size $device ng] != 2 * [size $device unit]} {
        error "$device: the rows hold two cells of [size $device unit] fingers a side"
    }
    set finger [expr {[size $device w] / [size $device ng]}]
    # One contact row in the middle of each finger keeps the metal1 that faces the
    # neighbouring strip short, since that is the largest coupling from drain to source.
    set common [list w $finger l [size $device l] guard 0 botc 0 topc 1 viasrc 0 viadrn 0 \
        viagate 0 diffcov 20 full_metal 0]
    generate $device $generator [concat [list nf [size $device unit]] $common]
    generate ${device}dummy $generator [concat [list nf 1] $common]
}
foreach device {r3 rv rd rd4 rl r1 rcm rg1 rg3 rs} {
    set length [expr {[size $device l] / [size $device segments]}]
    generate $device rppd [list w [size $device w] l $length bar 0 guard 0]
}
foreach device {c2 cc c4 cs} {
    generate $device cap_cmim [list w [size $device w] l [size $device l]]
}
load cgab_core -silent

# TRANSISTOR CELLS
# A cell is placed with its strips' middle at height y, upside down if flip (gates below).
# Strips alternate source and drain from the left. Sources join on a metal3 strap on the gates'
# side of the middle and drains on a metal2 strap on the other side, 1.1 um apart, and the gate
# pads on one metal1 bar with a single via. Returns the strap heights, the strips of each net
# and the gate via, in the top cell's coordinates.
proc transistor {key name left y flip source drain gate} {
    lassign [cell $key bbox] x1 y1 x2 y2
    set middle [cell $key middle]
    set sign [expr {$flip ? -1 : 1}]
    set originX [expr {$left - $x1}]
    set originY [expr {$y - $middle}]
    if {$flip} {
        set originY [expr {$y + $middle - $y2 - $y1}]
    }
    place $key $name $originX $originY
    if {$flip} {
        upsidedown
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set wanted [expr {$y + $middle - $y2}]
        if {abs($bx1 - [snap $left]) > 0.001 || abs($by1 - [snap $wanted]) > 0.001} {
            error "$name moved to $bx1 $by1 when flipped"
        }
    }
    set dummy [string match *dummy $key]
    set sourceY [expr {$y + $sign * 0.55}]
    set drainY [expr {$y - $sign * 0.55}]
    set sources {}
    set drains {}
    set index 0
    foreach sx [cell $key strips] {
        set x [expr {$originX + $sx}]
        set out [expr {($index % 2 == 0 ? 1 : -1) * $sign * 0.7}]
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $out}]
        if {$index % 2 == 0} {
            lappend sources $x
            via via1 $x $sourceY
            if {!$dummy} {
                rect metal2 [expr {$x - 0.13}] [expr {$sourceY + $sign * 0.15}] \
                    [expr {$x + 0.13}] [expr {$sourceY - $sign * 0.41}]
                via via2 $x $sourceY
            }
        } else {
            lappend drains $x
            via via1 $x $drainY
        }
        incr index
    }
    set sourceLayer [expr {$dummy ? "metal2" : "metal3"}]
    rect $sourceLayer [expr {[lindex $sources 0] - 0.15}] [expr {$sourceY - 0.1}] \
        [expr {[lindex $sources end] + 0.15}] [expr {$sourceY + 0.1}]
    rect metal2 [expr {[lindex $drains 0] - 0.15}] [expr {$drainY - 0.1}] \
        [expr {[lindex $drains end] + 0.15}] [expr {$drainY + 0.1}]

    # The generator leaves the metal1 pads of neighbouring gates closer than M1.b, so they are
    # joined in one metal1 bar, with one via at the middle pad.
    set pads [cell $key gates]
    set gateY [expr {$y + $sign * ([lindex $pads 0 1] - $middle)}]
    set first [expr {$originX + [lindex $pads 0 0]}]
    set last [expr {$originX + [lindex $pads end 0]}]
    set gateX [expr {$originX + [lindex $pads [expr {[llength $pads] / 2}] 0]}]
    rect metal1 [expr {$gateX - 0.24}] [expr {$gateY - 0.13}] [expr {$gateX + 0.24}] \
        [expr {$gateY + 0.13}]
    if {[llength $pads] > 1} {
        rect metal1 [expr {$first - 0.1}] [expr {$gateY - 0.105}] [expr {$last + 0.1}] \
            [expr {$gateY + 0.105}]
    }
    via via1 $gateX $gateY
    if {$dummy} {
        # every terminal of a dummy on one metal2 bar
        rect metal2 [expr {min($gateX, [lindex $sources 0], [lindex $drains 0]) - 0.13}] \
            [expr {min($sourceY, $drainY, $gateY) - 0.1}] \
            [expr {max($gateX, [lindex $sources end], [lindex $drains end]) + 0.13}] \
            [expr {max($sourceY, $drainY, $gateY) + 0.1}]
    }
    return [dict create source $source drain $drain gate $gate sourceY $sourceY \
        drainY $drainY sources $sources drains $drains gateX $gateX gateY $gateY \
        left $left right [expr {$left + $x2 - $x1}]]
}

# Places a row of cells from the left; units is a list of {key name source drain gate}.
proc row {units left y flip gap} {
    set cells {}
    set x $left
    foreach unit $units {
        lassign $unit key name source drain gate
        lappend cells [transistor $key $name $x $y $flip $source $drain $gate]
        set x [expr {$x + [cellWidth $key] + $gap}]
    }
    return $cells
}

proc rowWidth {units gap} {
    set width [expr {-$gap}]
    foreach unit $units {
        set width [expr {$width + [cellWidth [lindex $unit 0]] + $gap}]
    }
    return $width
}

# FLOORPLAN
# The axis of symmetry is x = 0. From the bottom: C2 and Cc mirrored about the axis (C2 outside),
# channel A with the inputs and the NMOS gates, the NMOS row upside down, channel G with the
# drains and both taps, the PMOS row, channel C with the PMOS sources and gates, and the bank.
# The gate bias resistors stand at the left of the rows, the output resistors over the right of
# channel G with the sense capacitor above them. Each transistor row holds its inner device in the middle (M3, M4) and
# the outer one split over both ends (M1, M2), ABBA in both.
set nmosRow [list \
    {m1dummy xdn0 vss vss vss} {m1 xm1p_1 inp outp g1p} {m1 xm1n_1 inn outn g1n} \
    {m3 xm3p_1 inp v3p g3p} {m3 xm3n_1 inn v3n g3n} {m3 xm3n_2 inn v3n g3n} \
    {m3 xm3p_2 inp v3p g3p} {m1 xm1n_2 inn outn g1n} {m1 xm1p_2 inp outp g1p} \
    {m1dummy xdn1 vss vss vss}]
set pmosRow [list \
    {m2dummy xdp0 vdd vdd vdd} {m2 xm2p_1 s2p outp vbp} {m2 xm2n_1 s2n outn vbp} \
    {m4 xm4p_1 s4p v3p vg4} {m4 xm4n_1 s4n v3n vg4} {m4 xm4n_2 s4n v3n vg4} \
    {m4 xm4p_2 s4p v3p vg4} {m2 xm2n_2 s2n outn vbp} {m2 xm2p_2 s2p outp vbp} \
    {m2dummy xdp1 vdd vdd vdd}]

proc mimSide {key} {
    lassign [cell $key bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}
set ccSide [mimSide cc]
set c2Side [mimSide c2]
set mimTop [expr {max($ccSide, $c2Side)}]

# channel A levels, from the NMOS row down; a blank keeps the two phases of the halves apart
set channelA {inp g3n g1n {} g1p g3p inn}
set channelG {v3p outp {} outn v3n}
# Stacks the levels of a channel upwards from y, a blank adding half a step; returns the
# height one step over the last level.
set levelY {}
proc stack {channel nets y step} {
    foreach net $nets {
        if {$net eq ""} {
            set y [expr {$y + $step / 2.0}]
            continue
        }
        dict set ::levelY $channel,$net $y
        set y [expr {$y + $step}]
    }
    return $y
}
set y [stack A [lreverse $channelA] [expr {$mimTop + 1.4}] $pitch]
set nmosY [expr {$y + 1.2}]

# NMOS ROW AND CHANNEL G
set nmosLeft [expr {-[rowWidth $nmosRow $nmosGap] / 2.0}]
set nmosCells [row $nmosRow $nmosLeft $nmosY 1 $nmosGap]
set nmosRight [expr {-$nmosLeft}]
set ptapY [expr {$nmosY + 2.0}]
set y [stack G $channelG [expr {$ptapY + 0.6 + 1.6}] $rfPitch]
set ntapY [expr {$y - $rfPitch + 1.0}]
set pmosY [expr {$ntapY + 0.6 + 0.4 + 1.6}]
set pmosLeft [expr {-[rowWidth $pmosRow $pmosGap] / 2.0}]
set pmosCells [row $pmosRow $pmosLeft $pmosY 0 $pmosGap]
set pmosRight [expr {-$pmosLeft}]
set pmosTop [expr {$pmosY + 1.7}]

# channel C over the PMOS row, then the resistor bank
set y [stack C {s4p s4n s2p s2n vbp vg4} [expr {$pmosTop + 0.6}] $pitch]
set y [stack C {v3p {} v3n} [expr {$y - $pitch + $rfPitch}] $rfPitch]
set bankY [expr {$y - $rfPitch + 2.0}]

proc level {channel net} {
    return [dict get $::levelY $channel,$net]
}

# TAPS
# Each tap is a strip along its row, tied at both ends outside the row.
proc tap {diffusion contact x1 y x2} {
    set middle [expr {$y + 0.3}]
    rect $diffusion $x1 $y $x2 [expr {$y + 0.6}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$middle - 0.15}] [expr {$x2 - 0.05}] \
        [expr {$middle + 0.15}]
    rect $contact [expr {$x1 + 0.15}] [expr {$middle - 0.08}] [expr {$x2 - 0.15}] \
        [expr {$middle + 0.08}]
    return $middle
}
set ptapMiddle [tap psd psc [expr {$nmosLeft - 1.2}] $ptapY [expr {$nmosRight + 1.2}]]
set ntapMiddle [tap nsd nsc [expr {$pmosLeft - 1.2}] $ntapY [expr {$pmosRight + 1.2}]]
rect nwell [expr {$pmosLeft - 1.6}] [expr {$ntapY - 0.4}] [expr {$pmosRight + 1.6}] \
    [expr {$pmosTop + 0.2}]

# dummies tie to the taps over their own metal2 bar
foreach cell [concat $nmosCells $pmosCells] {
    if {[dict get $cell gate] ni {vss vdd}} {
        continue
    }
    set x [dict get $cell gateX]
    set tapY [expr {[dict get $cell gate] eq "vss" ? $ptapMiddle : $ntapMiddle}]
    wire metal2 $x [dict get $cell drainY] $x $tapY 0.26
    via via1 $x $tapY
}

# STUBS
# Every net runs on a metal3 bus at its level from its leftmost to its rightmost connection,
# drawn last; the stubs and lanes record its reach.
set reach {}
proc reach {key x} {
    if {[dict exists $::reach $key]} {
        lassign [dict get $::reach $key] low high
        dict set ::reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::reach $key [list $x $x]
    }
}

# a metal2 stub from a pin at (x, y) to the net's bus, with its via2
proc drop {channel net x y} {
    set bus [level $channel $net]
    wire metal2 $x $y $x $bus
    via via2 $x $bus
    reach $channel,$net $x
}

# a metal4 lane from (x, y) to the net's bus, with its via3
proc lane {channel net x y} {
    set bus [level $channel $net]
    wire metal4 $x $y $x $bus 0.3
    via via3 $x $bus
    reach $channel,$net $x
}

# The source strap carries a cell's current, so one stub a cell leaves from a source strip a
# quarter of the way in, clear of the gate stub and of the next cell's stub.
proc sourceStub {cell} {
    set sources [dict get $cell sources]
    return [lindex $sources [expr {max(0, [llength $sources] / 4)}]]
}

# NMOS sources and gates down to channel A, drains up to channel G from each cell's middle
# drain strip
foreach cell $nmosCells {
    if {[dict get $cell gate] eq "vss"} {
        continue
    }
    drop A [dict get $cell source] [sourceStub $cell] [dict get $cell sourceY]
    drop A [dict get $cell gate] [dict get $cell gateX] [dict get $cell gateY]
    set drains [dict get $cell drains]
    drop G [dict get $cell drain] [lindex $drains [expr {[llength $drains] / 2}]] \
        [dict get $cell drainY]
}

# PMOS sources and gates up to channel C; drains down to channel G in metal4, clear of the
# NMOS stubs in metal2
set pmosStubs {}
foreach cell $pmosCells {
    if {[dict get $cell gate] eq "vdd"} {
        continue
    }
    drop C [dict get $cell source] [sourceStub $cell] [dict get $cell sourceY]
    drop C [dict get $cell gate] [dict get $cell gateX] [dict get $cell gateY]
    set drains [dict get $cell drains]
    set x [lindex $drains [expr {[llength $drains] / 2}]]
    set y [dict get $cell drainY]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    via via2 $x $y
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.75}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    via via3 $x [expr {$y - 0.6}]
    lane G [dict get $cell drain] $x [expr {$y - 0.6}]
    lappend pmosStubs $x
}

# The boost-node and C4 lanes cross channel G beside the PMOS drain stubs, at fixed places that
# a new size can make collide.
set lanes [list $vLane [expr {-$landing}] $landing [expr {0.9 - $landing}] [expr {$landing - 0.9}]]
foreach x $lanes {
    foreach stub $pmosStubs {
        if {abs($stub - $x) < 0.6} {
            error "a boost-node lane at x = $x meets a PMOS drain stub at $stub"
        }
    }
}

# MIM ROW
# C2 and Cc mirrored about the axis, top edges aligned under channel A. A bottom plate is
# reached by a via4 1 um inside its inner corner, a top plate by a TopMetal1 strap to a landing
# (TopVia1, a metal5 pad and via4) outside the plate.
set ccX [expr {$mimGap / 2.0 + $ccSide / 2.0}]
set c2X [expr {$mimGap * 1.5 + $ccSide + $c2Side / 2.0}]
set ccY [expr {$mimTop - $ccSide / 2.0}]
set c2Y [expr {$mimTop - $c2Side / 2.0}]
place cc xccp [expr {-$ccX}] $ccY
place cc xccn $ccX $ccY
place c2 xc2p [expr {-$c2X}] $c2Y
place c2 xc2n $c2X $c2Y

proc topStrap {x y1 y2} {
    rect metal6 [expr {$x - 0.82}] $y1 [expr {$x + 0.82}] $y2
}

proc landing {x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via via5 $x $y 0.31
    via via4 $x $y
}

# bottom plates: C2 on the inputs, Cc on the M1 gates
set inner [expr {$mimGap * 1.5 + $ccSide}]
set plateY [expr {$mimTop - 1.0}]
via via4 [expr {-$inner - 1.0}] $plateY
lane A inn [expr {-$inner - 1.0}] $plateY
via via4 [expr {$inner + 1.0}] $plateY
lane A inp [expr {$inner + 1.0}] $plateY
via via4 [expr {-$mimGap / 2.0 - 1.0}] $plateY
lane A g1n [expr {-$mimGap / 2.0 - 1.0}] $plateY
via via4 [expr {$mimGap / 2.0 + 1.0}] $plateY
lane A g1p [expr {$mimGap / 2.0 + 1.0}] $plateY

# C2 top plates land on the M3 gate buses just inside the plates' inner edges
foreach {sign net} {-1 g3p 1 g3n} {
    set x [expr {$sign * ($inner + 3.0)}]
    set y [level A $net]
    topStrap $x [expr {$mimTop - 2.0}] [expr {$y + 0.82}]
    landing $x $y
    wire metal4 $x $y [expr {$x - $sign * 0.7}] $y 0.3
    via via3 [expr {$x - $sign * 0.7}] $y
    reach A,$net [expr {$x - $sign * 0.7}]
}

# Cc top plates rise in TopMetal1 over channel A and the NMOS row to channel G, and each C4
# sits under its strap with the top plates joined there, its bottom plate lifted to the output
set c4Side [mimSide c4]
foreach {sign boost out} {-1 v3p outp 1 v3n outn} {
    set x [expr {$sign * $landing}]
    set y [expr {[level G v3p] - 1.0}]
    topStrap $x [expr {$mimTop - 2.0}] [expr {$y + 0.82}]
    landing $x $y
    lane G $boost $x $y
    set c4Y [expr {$y - 0.5 - 0.6 - $c4Side / 2.0}]
    place c4 [string map {v3 xc4} $boost] $x $c4Y
    set bottomX [expr {$x - $sign * 0.9}]
    via via4 $bottomX [expr {$c4Y + $c4Side / 2.0 - 1.0}]
    lane G $out $bottomX [expr {$c4Y + $c4Side / 2.0 - 1.0}]
}

# RESISTORS
# A resistor of n segments is n strips in series; a pair is drawn ABBA, segment by segment
# (A0 B0 B1 A1 A2 B2 ...), between two dummy strips. The nets of each strip's heads are
# {bottom top}: even segments run up from the resistor's first end, odd ones back down.
proc segments {device name first last} {
    set count [size $device segments]
    set nets [list $first]
    for {set k 1} {$k < $count} {incr k} {
        lappend nets ${name}_$k
    }
    lappend nets $last
    set strips {}
    for {set k 0} {$k < $count} {incr k} {
        set ends [list [lindex $nets $k] [lindex $nets [expr {$k + 1}]]]
        if {$k % 2 == 1} {
            set ends [lreverse $ends]
        }
        lappend strips [list $device ${name}_s$k {*}$ends]
    }
    return $strips
}

proc interleave {args} {
    set lists {}
    foreach resistor $args {
        lappend lists [segments {*}$resistor]
    }
    set strips {}
    for {set k 0} {$k < [llength [lindex $lists 0]]} {incr k} {
        set group {}
        foreach list $lists {
            lappend group [lindex $list $k]
        }
        if {$k % 2 == 1} {
            set group [lreverse $group]
        }
        lappend strips {*}$group
    }
    return $strips
}

# Places a group of strips from x with their bottoms at y, a dummy strip at each end. A dummy
# is shorted over its own body, so LVS drops it, and tied to the net tie at its head on side,
# since a floating one leaves the simulator a singular node. Returns the heads as
# {net x y side} and the right edge.
set dummies 0
proc group {strips x y tie side} {
    set key [lindex $strips 0 0]
    set strips [concat [list [list $key dummy]] $strips [list [list $key dummy]]]
    set heads {}
    foreach strip $strips {
        lassign $strip key name bottomNet topNet
        lassign [cell $key bbox] x1 y1 x2 y2
        set originX [expr {$x - $x1}]
        set originY [expr {$y - $y1}]
        set dummy [expr {$name eq "dummy"}]
        if {$dummy} {
            set name xrdummy[incr ::dummies]
        } else {
            set name x$name
        }
        place $key $name $originX $originY
        set bottom [expr {$originY + [cell $key bottom]}]
        set top [expr {$originY + [cell $key top]}]
        if {$dummy} {
            wire metal2 $originX $bottom $originX $top 0.26
            lappend heads [list $tie $originX [expr {$side eq "top" ? $top : $bottom}] $side]
        } else {
            lappend heads [list $bottomNet $originX $bottom bottom] [list $topNet $originX $top top]
        }
        set x [expr {$x + $x2 - $x1 + $::stripGap}]
    }
    return [list $heads [expr {$x - $::stripGap}]]
}

# Joins the heads of each net inside a group: the midpoints of a resistor on a metal2 bar
# between neighbouring heads or a metal3 bar over the heads between, and the nets listed in
# local on a metal3 bar; the rest drop to their channel.
proc connectHeads {heads channels local} {
    set byNet {}
    foreach head $heads {
        lassign $head net x y side
        dict lappend byNet $net [list $x $y $side]
    }
    dict for {net list} $byNet {
        set channel [dict get $channels [lindex $list 0 2]]
        if {![string match *_\[0-9\]* $net] && $net ni $local} {
            foreach head $list {
                lassign $head x y
                drop $channel $net $x $y
            }
            continue
        }
        set xs {}
        foreach head $list {
            lappend xs [lindex $head 0]
        }
        set xs [lsort -real $xs]
        set y [lindex $list 0 1]
        set layer metal2
        foreach head $heads {
            lassign $head other x hy
            if {abs($hy - $y) < 0.01 && $x > [lindex $xs 0] && $x < [lindex $xs end]} {
                set layer metal3
            }
        }
        if {$net in $local} {
            set layer metal3
        }
        foreach x $xs {
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
            if {$layer eq "metal3"} {
                via via2 $x $y
            }
        }
        wire $layer [lindex $xs 0] $y [lindex $xs end] $y [expr {$layer eq "metal2" ? 0.26 : 0.2}]
        dict set ::bars $net [list [lindex $xs 0] $y]
    }
}

# GATE BIAS RESISTORS
# Both pairs hang from channel A at the left of the rows, rg3 nearer.
set sideY [expr {$mimTop + 0.5}]
set sideX [expr {$nmosRight + 3.0}]
set strips [interleave {rg3 rg3p vbias g3p} {rg3 rg3n vbias g3n}]
set width [expr {[llength $strips] * ([cellWidth rg3] + $stripGap) + $stripGap + [cellWidth rg3]}]
lassign [group $strips [expr {-$sideX - $width}] $sideY vbias bottom] heads right
set bars {}
connectHeads $heads {bottom A top A} {vbias}
set strips [interleave {rg1 rg1p vg1 g1p} {rg1 rg1n vg1 g1n}]
set width [expr {$width + $groupGap + [llength $strips] * ([cellWidth rg1] + $stripGap) + \
    $stripGap + [cellWidth rg1]}]
lassign [group $strips [expr {-$sideX - $width}] $sideY vg1 bottom] heads right
connectHeads $heads {bottom A top A} {vg1}

# BANK
# Over channel C: the source resistors at the left, clear of the PMOS row's stubs, and the
# boost-node resistors over their lanes.
set x [expr {-$c2X - $c2Side / 2.0 + 6.2}]
set bankHeads {}
foreach strips [list \
    [interleave {rd rdp s2p vdd} {rd rdn s2n vdd}] \
    [interleave {rd4 rd4p s4p vdd} {rd4 rd4n s4n vdd}] \
    [interleave {rv rvp v3p vdd} {rv rvn v3n vdd}] \
    [interleave {r3 r3p v3p vg4} {r3 r3n v3n vg4}]] {
    if {[string match rv* [lindex $strips 0 1]]} {
        set x [expr {$vLane - 3.0}]
    }
    lassign [group $strips $x $bankY vss top] heads bankRight
    lappend bankHeads {*}$heads
    set x [expr {$bankRight + $groupGap}]
}
set bankTop $bankY
foreach head $bankHeads {
    set bankTop [expr {max($bankTop, [lindex $head 2])}]
}
set y [expr {$bankTop + 1.0}]
foreach net {vdd vss} {
    dict set levelY D,$net $y
    set y [expr {$y + $pitch}]
}
connectHeads $bankHeads {bottom C top D} {}

# OUTPUT RESISTORS
# Over channel G, whose output buses run on to their heads: r1 with rcm between its halves and
# rl beside the bank, within the span of the rows, and rs at the right of the rows. Their
# dummies and rcm tie to the p-tap at its right end.
set outY [expr {[level G v3n] + 0.9}]
set x [expr {$bankRight + $groupGap}]
set outHeads {}
foreach strips [list \
    [concat [segments r1 r1p outp ctr] [segments rcm rcm vss ctr] [segments r1 r1n outn ctr]] \
    [interleave {rl rlp outp vdd} {rl rln outn vdd}] \
    [interleave {rs rsp outp sense} {rs rsn outn sense}]] {
    if {[string match rs* [lindex $strips 0 1]]} {
        set x [expr {max($x, $sideX)}]
    }
    lassign [group $strips $x $outY vss bottom] heads outRight
    lappend outHeads {*}$heads
    set x [expr {$outRight + $groupGap}]
}
set outTop $outY
foreach head $outHeads {
    set outTop [expr {max($outTop, [lindex $head 2])}]
}
# the vss heads join on a bar just under the others
set vssY [expr {$outY - 0.6}]
set xs {}
foreach head $outHeads {
    lassign $head net x y
    if {$net eq "vss"} {
        wire metal2 $x $y $x $vssY 0.26
        via via2 $x $vssY
        lappend xs $x
    }
}
set outHeads [lsearch -all -inline -not -index 0 $outHeads vss]
set xs [lsort -real $xs]
wire metal3 [lindex $xs 0] $vssY [lindex $xs end] $vssY
dict set bars vss [list [lindex $xs 0] $vssY]
connectHeads $outHeads {bottom G top D} {ctr sense}
set x [expr {$nmosRight + 1.6}]
wire metal2 $x $vssY $x $ptapMiddle
via via2 $x $vssY
via via1 $x $ptapMiddle
rect metal1 [expr {$nmosRight + 1.0}] [expr {$ptapMiddle - 0.15}] [expr {$x + 0.2}] \
    [expr {$ptapMiddle + 0.15}]

# LANES FROM CHANNEL G TO THE BANK
# v3n continues the lane of its Cc landing, v3p rises beside M4's drain stubs.
foreach {net x} [list v3p $vLane v3n $landing] {
    lane C $net $x [level G $net]
    via via3 $x [level G $net]
}

# SENSE CAPACITOR
# Over the output resistors; its top plate lands just under it and drops to the sense heads of
# rs, its bottom plate drops to their vss bar.
set csSide [mimSide cs]
set csX [expr {max($c2X + $c2Side / 2.0, $outRight) - $csSide / 2.0}]
set csY [expr {$outTop + 1.8 + $csSide / 2.0}]
place cs xcs $csX $csY
lassign [dict get $bars sense] senseX senseY
set senseX [expr {$senseX + 0.55}]
set landY [expr {$csY - $csSide / 2.0 - 1.2}]
topStrap $senseX [expr {$landY - 0.82}] [expr {$csY - $csSide / 2.0 + 2.0}]
landing $senseX $landY
wire metal4 $senseX $landY $senseX $senseY 0.3
via via3 $senseX $senseY
lassign [dict get $bars vss] vssBarX vssBarY
set plateX [expr {max($vssBarX, $csX - $csSide / 2.0 + 1.0)}]
set plateY [expr {$csY - $csSide / 2.0 + 1.0}]
via via4 $plateX $plateY
wire metal4 $plateX $plateY $plateX $vssBarY 0.3
via via3 $plateX $vssBarY

# SUPPLIES
# Each tap runs out past its row's end to a metal4 trunk that rises to its bus over the bank.
proc climb {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.65}]
    via via2 $x [expr {$y + 0.5}]
    rect metal3 [expr {$x - 0.13}] [expr {$y + 0.35}] [expr {$x + 0.13}] [expr {$y + 1.15}]
    via via3 $x [expr {$y + 1.0}]
    return [expr {$y + 1.0}]
}
set vssX [expr {$nmosLeft - 2.2}]
rect metal1 [expr {$vssX - 0.2}] [expr {$ptapMiddle - 0.15}] [expr {$nmosLeft - 1.0}] \
    [expr {$ptapMiddle + 0.15}]
lane D vss $vssX [climb $vssX $ptapMiddle]
set vddX [expr {$pmosRight + 2.0}]
rect metal1 [expr {$pmosRight + 1.0}] [expr {$ntapMiddle - 0.15}] [expr {$vddX + 0.2}] \
    [expr {$ntapMiddle + 0.15}]
lane D vdd $vddX [climb $vddX $ntapMiddle]

# BUSES
dict for {key span} $reach {
    lassign [split $key ,] channel net
    lassign $span low high
    set y [level $channel $net]
    wire metal3 $low $y $high $y
}

# PORTS
# Every port is labelled on its bus or bar in the top cell, and so are the inner nets that the
# benches probe, so that their names survive a layout fault.
proc labelNet {net} {
    foreach channel {A G C D} {
        if {[dict exists $::reach $channel,$net]} {
            lassign [dict get $::reach $channel,$net] low high
            portLabel $net [expr {($low + $high) / 2.0}] [level $channel $net] metal3
            return
        }
    }
    lassign [dict get $::bars $net] x y
    portLabel $net $x $y metal3
}
set index 1
foreach net {vdd vss inp inn outp outn vg1 vbias vbp sense} {
    labelNet $net
    port make $index
    incr index
}
foreach net {v3p v3n g1p g1n g3p g3n s2p s2n s4p s4n vg4 ctr} {
    labelNet $net
}

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cgab_core: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
gds write cgab_core_magic.gds
quit -noprompt
