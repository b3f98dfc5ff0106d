# SIZES
# Every figure follows spice/cgab_core.sp: total width, length and fingers of each transistor,
# width and length of each resistor, and the MIM sides. unit is the fingers drawn in one cell,
# cover the percentage of each finger under contacts, segments the strips in series that draw
# one resistor (short ones stay whole, since each segment adds two heads).
set sizes {
    m1   {w 40.0 l 0.13 ng 16 unit 8 cover 20}
    m3   {w 64.0 l 0.13 ng 32 unit 16 cover 20}
    m2   {w 26.0 l 0.25 ng 8 unit 4 cover 20}
    m4   {w 8.0 l 0.13 ng 4  unit 2  cover 20}
    r3   {w 0.5 l 38.0 segments 2}
    rv   {w 2.0 l 7.7  segments 1}
    rd   {w 4.0 l 2.1  segments 1}
    rd4  {w 2.0 l 3.0  segments 1}
    rl   {w 1.0 l 18.4 segments 2}
    r1   {w 1.0 l 15.0 segments 2}
    rcm  {w 1.0 l 15.0 segments 2}
    rg1  {w 0.5 l 40.0 segments 2}
    rg3  {w 0.5 l 40.0 segments 2}
    rs   {w 0.5 l 90.0 segments 4}
    c2   {w 30.0 l 30.0}
    cc   {w 20.0 l 20.0}
    c4   {w 3.0  l 3.0}
    cs   {w 25.0 l 25.0}
}

# GRID AND SPACINGS (um)
set unitGap 0.25        ;# between transistor cells of a row
set pmosGap -0.3       ;# PMOS cells overlap in their own n-well margins
set resistorGap 0.6    ;# between resistor strips
set groupGap 2.0       ;# between resistor groups
set capGap 2.0         ;# between MIM bottom plates
set trackWidth 0.2     ;# metal3 tracks
set trackPitch 0.9
set laneWidth 0.3      ;# metal4 lanes
set lanePitch 3.0
set stubWidth 0.2      ;# metal2 from a pin to its track
set strapOffset 0.55    ;# drain and source straps from the strips' middle
set tapHeight 0.6
set channelMargin 0.2  ;# from a row to the first track

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc size {device key} {
    return [dict get $::sizes $device $key]
}

proc rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [snap $value]um
    }
    box {*}$coords
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# DEVICE CELLS
# Each distinct device is generated once in a scratch cell and measured there. A cell records
# its bounding box and its pins relative to the cell origin: the diffusion strips (or resistor
# heads) and the gate pads.
load scratch -silent
set generated {}

proc generate {key generator params} {
    global generated
    if {[dict exists $generated $key]} {
        return
    }
    # the generator hands an existing cell to equal parameters, so each call gets a place of its own
    load scratch -silent
    set offset [expr {100 * [dict size $generated]}]
    box ${offset}um 0 ${offset}um 0
    magic::gencell sg13g2::$generator x$key {*}$params
    set def [instance list celldef x$key]
    load $def -silent
    select top cell
    set bbox [box values]
    set cell [dict create def $def bbox $bbox params $params]
    switch $generator {
        sg13_lv_nmos - sg13_lv_pmos {
            set nf [dict get $params nf]
            set names [expr {$nf == 1 ? {D S G} : {D0 S1}}]
            if {$nf > 1} {
                for {set k 0} {$k < $nf} {incr k} {
                    lappend names G$k
                }
            }
            foreach name $names {
                findlabel $name
                dict set labels $name [lrange [box values] 0 1]
            }
            if {$nf == 1} {
                set first [dict get $labels D]
                set second [dict get $labels S]
                set gates [list [dict get $labels G]]
            } else {
                set first [dict get $labels D0]
                set second [dict get $labels S1]
                set gates {}
                for {set k 0} {$k < $nf} {incr k} {
                    lappend gates [dict get $labels G$k]
                }
            }
            set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
            set strips {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend strips [list [expr {[lindex $first 0] + $k * $pitch}] [lindex $first 1]]
            }
            dict set cell strips $strips
            dict set cell gates $gates
        }
        rppd {
            findlabel R1
            dict set cell top [lrange [box values] 0 1]
            findlabel R2
            dict set cell bottom [lrange [box values] 0 1]
        }
        cap_cmim {
        }
    }
    dict set generated $key $cell
}

proc cell {key field} {
    return [dict get $::generated $key $field]
}

proc cellWidth {key} {
    lassign [cell $key bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Places a generated cell with its origin at (x, y) in the top cell.
proc place {key name x y} {
    lassign [cell $key bbox] x1 y1 x2 y2
    set left [snap [expr {$x + $x1}]]
    set bottom [snap [expr {$y + $y1}]]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    getcell [cell $key def]
    identify $name
}

set transistors {
    m1 sg13_lv_nmos m3 sg13_lv_nmos m2 sg13_lv_pmos m4 sg13_lv_pmos
}
foreach {device generator} $transistors {
    set finger [expr {[size $device w] / [size $device ng]}]
    # One contact row in the middle of each finger keeps the metal1 that faces the
    # neighbouring strip short, since that is the largest coupling from drain to source.
    generate $device $generator [list w $finger l [size $device l] nf [size $device unit] \
        guard 0 botc 0 topc 1 viasrc 0 viadrn 0 viagate 0 diffcov [size $device cover] full_metal 0]
    generate ${device}dummy $generator [list w $finger l [size $device l] nf 1 \
        guard 0 botc 0 topc 1 viasrc 0 viadrn 0 viagate 0 diffcov [size $device cover] full_metal 0]
}
# Magic extracts the body of every strip, dummies included, as a node of its own that holds the
# body's capacitance and joins no device. Each strip therefore leaves one floating net in the
# extracted core, whatever the heads or the generator's options.
foreach device {r3 rv rd rd4 rl r1 rcm rg1 rg3 rs} {
    set length [expr {[size $device l] / [size $device segments]}]
    generate $device rppd [list w [size $device w] l $length bar 0 guard 0]
}
foreach device {c2 cc c4 cs} {
    generate $device cap_cmim [list w [size $device w] l [size $device l]]
}

# NETLIST OF PINS
# Every pin is {net channel side x y}: side is "below" for a pin in the row under the channel
# and "above" for one in the row over it, so stubs from the two rows never share a subchannel.
set pins {}
set caps {}

proc pin {net channel side x y} {
    lappend ::pins [list $net $channel $side [snap $x] [snap $y]]
}

# Lays out one row of transistor cells from left to right, with the diffusion strips' middles at
# height y. units is a list of {key name sourceNet drainNet gateNet}. Strips alternate source
# and drain from the left, and the source strips sit at the cell's ends. A flipped row has its
# gates below and its strips' stubs going up. Returns the row's width.
proc transistorRow {units x0 y strips gates flip} {
    set x $x0
    set stripSide [expr {$flip ? "below" : "above"}]
    set gateSide [expr {$flip ? "above" : "below"}]
    foreach unit $units {
        lassign $unit key name source drain gate
        lassign [cell $key bbox] x1 y1 x2 y2
        set stripY [lindex [cell $key strips] 0 1]
        if {$flip} {
            set bottom [expr {$y - $y2 + $stripY}]
        } else {
            set bottom [expr {$y - $stripY + $y1}]
        }
        placeCorner $key $name $x $bottom $flip

        # Drains join on a metal2 strap on the channel side of the strips' middle and sources on
        # a second strap behind it. Each strip is lengthened in metal1 towards its own strap
        # only, so the two straps sit 0.9 um apart and neither crosses a strip of the other net.
        # One stub a net leaves the cell, the source's from the end strip, clear of the drain
        # strap, so no parallel stubs run along the fingers.
        set stripList [cell $key strips]
        set middle [lindex $stripList 0 1]
        set straps [list $source [expr {$middle + $::strapOffset}] {} \
            $drain [expr {$middle - $::strapOffset}] {}]
        set index 0
        foreach strip $stripList {
            lassign $strip sx sy
            set slot [expr {$index % 2 == 0 ? 2 : 5}]
            lset straps $slot [concat [lindex $straps $slot] [list $sx]]
            set end [expr {$middle + ($index % 2 == 0 ? 1 : -1) * ($::strapOffset + 0.15)}]
            lassign [mapPoint $key $x $bottom $flip [expr {$sx - 0.13}] $middle] ex1 ey1
            lassign [mapPoint $key $x $bottom $flip [expr {$sx + 0.13}] $end] ex2 ey2
            rect metal1 $ex1 [expr {min($ey1, $ey2)}] $ex2 [expr {max($ey1, $ey2)}]
            incr index
        }
        # The source strap of a device is drawn in metal3 over a metal2 pad on each strip, a
        # layer away from the drain strap. The pads reach towards the middle, clear of the
        # gate stub.
        foreach {net height xs} $straps {
            set raised [expr {$net eq $source && ![string match *dummy $key]}]
            set points {}
            foreach sx $xs {
                set point [mapPoint $key $x $bottom $flip $sx $height]
                via via1 {*}$point 0.1
                if {$raised} {
                    lassign $point px py
                    set away [expr {$flip ? -1 : 1}]
                    set near [expr {$py + $away * 0.15}]
                    set far [expr {$py - $away * 0.41}]
                    rect metal2 [expr {$px - 0.13}] [expr {min($near, $far)}] [expr {$px + 0.13}] \
                        [expr {max($near, $far)}]
                    via via2 $px $py 0.1
                }
                lappend points $point
            }
            lassign [lindex $points 0] px1 py
            lassign [lindex $points end] px2
            rect [expr {$raised ? "metal3" : "metal2"}] [expr {min($px1, $px2) - 0.15}] \
                [expr {$py - 0.1}] [expr {max($px1, $px2) + 0.15}] [expr {$py + 0.1}]
            set exit [expr {$net eq $source ? 0 : [llength $points] / 2}]
            set side $stripSide
            if {$flip} {
                lappend ::blockedStubs [lindex $points $exit 0]
            } elseif {!$flip && $net eq $drain && ![string match *dummy $key]} {
                set side below
                set exit [clearExit $points $exit]
            }
            pin $net $strips $side {*}[lindex $points $exit]
        }
        set pads [cell $key gates]
        lassign [mapPoint $key $x $bottom $flip {*}[lindex $pads [expr {[llength $pads] / 2}]]] \
            px py
        pin $gate $gates $gateSide $px $py
        rect metal1 [expr {$px - 0.24}] [expr {$py - 0.13}] [expr {$px + 0.24}] [expr {$py + 0.13}]
        via via1 $px $py 0.1

        # The generator leaves the metal1 pads of neighbouring gates closer than M1.b, so they
        # are joined in one metal1 bar. Only the stub's pad gets a via, which keeps metal2 off
        # the gates next to the source strap.
        if {[llength $pads] > 1} {
            lassign [mapPoint $key $x $bottom $flip {*}[lindex $pads 0]] first gateY
            lassign [mapPoint $key $x $bottom $flip {*}[lindex $pads end]] last gateY
            rect metal1 [expr {$first - 0.1}] [expr {$gateY - 0.105}] [expr {$last + 0.1}] \
                [expr {$gateY + 0.105}]
        }
        set x [expr {$x + ($x2 - $x1) + [gap $key]}]
    }
    return [expr {$x - [gap $key] - $x0}]
}

# The PMOS drains share the NMOS drains' tracks, so their stubs cross the channel. Each takes
# the drain strip nearest its cell's middle that clears every NMOS stub below, sources
# included, since the input tracks lie among the drain tracks.
proc clearExit {points preferred} {
    set order [lsort -integer -command [list apply {{middle a b} {
        expr {abs($a - $middle) - abs($b - $middle)}
    }} $preferred] [lsearch -all $points *]]
    foreach index $order {
        set x [lindex $points $index 0]
        set clear 1
        foreach other $::blockedStubs {
            if {abs($other - $x) < 0.45} {
                set clear 0
            }
        }
        if {$clear} {
            return $index
        }
    }
    error "no clear drain stub at [lindex $points $preferred]"
}

proc gap {key} {
    return [expr {[string match {m[24]*} $key] ? $::pmosGap : $::unitGap}]
}

proc mapPoint {key left bottom flip px py} {
    lassign [cell $key bbox] x1 y1 x2 y2
    set x [expr {$left + $px - $x1}]
    if {$flip} {
        return [list $x [expr {$bottom + $y2 - $py}]]
    }
    return [list $x [expr {$bottom + $py - $y1}]]
}

# Places a generated cell with its lower left corner at (left, bottom), upside down if flip.
proc placeCorner {key name left bottom flip} {
    set left [snap $left]
    set bottom [snap $bottom]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    getcell [cell $key def]
    identify $name
    if {$flip} {
        upsidedown
        select cell $name
        lassign [box values] x1 y1
        if {abs($x1 - $left) > 0.001 || abs($y1 - $bottom) > 0.001} {
            error "$name moved to $x1 $y1 when flipped"
        }
    }
}

proc rowExtent {units y flip} {
    set low 1e9
    set high -1e9
    foreach unit $units {
        set key [lindex $unit 0]
        lassign [cell $key bbox] x1 y1 x2 y2
        set stripY [lindex [cell $key strips] 0 1]
        if {$flip} {
            set bottom [expr {$y - $y2 + $stripY}]
        } else {
            set bottom [expr {$y - $stripY + $y1}]
        }
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $bottom + $y2 - $y1)}]
    }
    return [list $low $high]
}

proc rowWidth {units} {
    set width 0
    foreach unit $units {
        set key [lindex $unit 0]
        set width [expr {$width + [cellWidth $key] + [gap $key]}]
    }
    return [expr {$width - [gap $key]}]
}

# ABBA order of n unit cells a side, which is its own mirror image, so both halves share a centroid
proc interleave {count} {
    set order {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        lappend order [expr {($k % 4 == 0 || $k % 4 == 3) ? "p" : "n"}]
    }
    return $order
}

# TRANSISTOR ROWS
# Each pair is interleaved about its own centroid, and two pairs share a row side by side:
# M3 and M1 in the NMOS row, M4 over M3 and M2 over M1 in the PMOS row, so that each drain net
# keeps to one side. The NMOS row is drawn upside down, so that the strips of both rows face
# channel G between them and the gates face the outer channels. Dummies close each row.
proc pairGroup {device source drain gate} {
    set units [expr {[size $device ng] / [size $device unit]}]
    set group {}
    set count {p 0 n 0}
    foreach side [interleave $units] {
        dict incr count $side
        lappend group [list $device x${device}${side}_[dict get $count $side] \
            [string map "@ $side" $source] [string map "@ $side" $drain] \
            [string map "@ $side" $gate]]
    }
    return $group
}
set nmosRow [concat [list {m3dummy dn0 vss vss vss}] [pairGroup m3 in@ v3@ g3@] \
    [pairGroup m1 in@ out@ g1@] [list {m1dummy dn1 vss vss vss}]]
set pmosRow [concat [list {m4dummy dp0 vdd vdd vdd}] [pairGroup m4 s4@ v3@ vg4] \
    [pairGroup m2 s2@ out@ vbp] [list {m2dummy dp1 vdd vdd vdd}]]

# RESISTOR BANK
# Each resistor is split into equal segments in series, drawn as vertical strips in the order
# A B B A, with a dummy strip at each end of a group of one width. Odd segments enter at the
# bottom, so with an even count both ends of a resistor meet the channel under the bank.
proc segments {device name ends} {
    set count [size $device segments]
    set nets [list [lindex $ends 0]]
    for {set k 1} {$k < $count} {incr k} {
        lappend nets ${name}_$k
    }
    lappend nets [lindex $ends 1]
    set strips {}
    for {set k 0} {$k < $count} {incr k} {
        set first [lindex $nets $k]
        set second [lindex $nets [expr {$k + 1}]]
        if {$k % 2 == 0} {
            lappend strips [list $device ${name}_s$k $first $second]
        } else {
            lappend strips [list $device ${name}_s$k $second $first]
        }
    }
    return $strips
}

# Interleaves the segments of resistors as A B B A (or A B C C B A) per pair of segments.
proc interleaveStrips {args} {
    set lists {}
    foreach resistor $args {
        lappend lists [segments {*}$resistor]
    }
    set count [llength [lindex $lists 0]]
    set strips {}
    for {set k 0} {$k < $count} {incr k} {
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

proc dummyStrip {device name} {
    return [list $device $name vss vss]
}

# From the left: the bias strips, then the boost loads up to the axis, and the main loads and
# sense strips beyond it, so that each RF net's heads sit under its own MIMs.
set bankGroups [list \
    [list [dummyStrip rd4 xrd8] {*}[interleaveStrips {rd4 xrd4p {s4p vdd}} {rd4 xrd4n {s4n vdd}}] \
        [dummyStrip rd4 xrd9]] \
    [concat [list [dummyStrip rg3 xrd2]] \
        [interleaveStrips {rg3 xrg3p {vbias g3p}} {rg3 xrg3n {vbias g3n}}] \
        [interleaveStrips {rg1 xrg1p {vg1 g1p}} {rg1 xrg1n {vg1 g1n}}] \
        [list [dummyStrip rg1 xrd3]]] \
    [list [dummyStrip rv xrd0] {*}[interleaveStrips {rv xrvp {v3p vdd}} {rv xrvn {v3n vdd}}] \
        [dummyStrip rv xrd1]] \
    [concat [list [dummyStrip r3 xrd10]] \
        [interleaveStrips {r3 xr3p {v3p vg4}} {r3 xr3n {v3n vg4}}] \
        [list [dummyStrip r3 xrd11]]] \
    [concat [list [dummyStrip r1 xrd4]] \
        [interleaveStrips {r1 xr1p {outp ctr}} {rcm xrcm {ctr vss}} {r1 xr1n {outn ctr}}] \
        [interleaveStrips {rl xrlp {outp vdd}} {rl xrln {outn vdd}}] \
        [list [dummyStrip r1 xrd5]]] \
    [concat [list [dummyStrip rs xrd12]] \
        [interleaveStrips {rs xrsp {outp sense}} {rs xrsn {outn sense}}] \
        [list [dummyStrip rs xrd13]]] \
    [list [dummyStrip rd xrd6] {*}[interleaveStrips {rd xrdp {s2p vdd}} {rd xrdn {s2n vdd}}] \
        [dummyStrip rd xrd7]]]
set bankSplit 4

proc bankWidth {groups} {
    set width 0
    foreach group $groups {
        foreach strip $group {
            set width [expr {$width + [cellWidth [lindex $strip 0]] + $::resistorGap}]
        }
        set width [expr {$width - $::resistorGap + $::groupGap}]
    }
    return [expr {$width - $::groupGap}]
}

proc bankHeight {groups} {
    set height 0
    foreach group $groups {
        foreach strip $group {
            lassign [cell [lindex $strip 0] bbox] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
    }
    return $height
}

proc resistorBank {groups x0 y0 channelBelow channelAbove} {
    set x $x0
    foreach group $groups {
        foreach strip $group {
            lassign $strip key name bottomNet topNet
            lassign [cell $key bbox] x1 y1 x2 y2
            set originX [expr {$x - $x1}]
            set originY [expr {$y0 - $y1}]
            place $key $name $originX $originY
            lassign [cell $key bottom] bx by
            lassign [cell $key top] tx ty
            pin $bottomNet $channelBelow above [expr {$originX + $bx}] [expr {$originY + $by}]
            pin $topNet $channelAbove below [expr {$originX + $tx}] [expr {$originY + $ty}]
            set x [expr {$x + ($x2 - $x1) + $::resistorGap}]
        }
        set x [expr {$x - $::resistorGap + $::groupGap}]
    }
}

# FLOORPLAN
# From the bottom: the lower MIM row (C2 and the sense capacitor), channel A with the NMOS gates,
# the NMOS row, channel G with the drains, sources and both tap strips, the PMOS row, channel B
# with the PMOS gates, the resistor bank and channel D under the upper MIM row (Cc and C4).
# The axis of symmetry of the MIMs is x = axis.
set nmosWidth [rowWidth $nmosRow]
set pmosWidth [rowWidth $pmosRow]
set bankWidth [bankWidth $bankGroups]

proc capSide {key} {
    return [expr {[size $key w] + 1.2}]
}

# Each row is split at the axis between its boost and main devices, so the boost nets' lanes
# fall under Cc left and right of it and the outputs' under C4 beside it.
proc unitsWidth {units} {
    set width 0
    foreach unit $units {
        set key [lindex $unit 0]
        set width [expr {$width + [cellWidth $key] + [gap $key]}]
    }
    return $width
}
set nmosLeft [unitsWidth [lrange $nmosRow 0 [expr {[size m3 ng] / [size m3 unit]}]]]
set pmosLeft [unitsWidth [lrange $pmosRow 0 [expr {[size m4 ng] / [size m4 unit]}]]]
set bankLeft [expr {[bankWidth [lrange $bankGroups 0 [expr {$bankSplit - 1}]]] + $groupGap}]
set capRowWidth [expr {2 * [capSide c2] + $::capGap}]
set upperRowWidth [expr {2 * ([capSide cc] + [capSide c4]) + 3 * $::capGap}]
set leftExtent [expr {max($nmosLeft, $pmosLeft, $bankLeft, $capRowWidth / 2.0, \
    $upperRowWidth / 2.0)}]
set rightExtent [expr {max($nmosWidth - $nmosLeft, $pmosWidth - $pmosLeft, \
    $bankWidth - $bankLeft, $capRowWidth / 2.0 + $capGap + [capSide cs], $upperRowWidth / 2.0)}]
set axis [snap [expr {$leftExtent + 2.5}]]
set coreWidth [expr {$axis + $rightExtent + 2.5}]

# Track counts are not known until every pin is placed, so the rows are first placed at
# trial heights, the channels are packed, and the whole is then drawn again at the final heights.
proc floorplan {heights} {
    global axis nmosRow pmosRow bankGroups nmosWidth pmosWidth bankWidth capRowWidth
    set ::pins {}
    set ::caps {}
    set y 1.0

    # lower mim row: C2 mirrored about the axis, whose bottom plates are the inputs, and the
    # sense capacitor beside it
    set capBottom $y
    set x [expr {$axis - $capRowWidth / 2.0}]
    set capTop 0
    foreach {key name top bottom} {c2 xc2p g3p inn  c2 xc2n g3n inp  cs xcs sense vss} {
        set side [capSide $key]
        lappend ::caps [list $key $name $top $bottom [expr {$x + $side / 2.0}] \
            [expr {$capBottom + $side / 2.0}]]
        set capTop [expr {max($capTop, $capBottom + $side)}]
        set x [expr {$x + $side + $::capGap}]
    }
    set y [expr {$capTop + 1.5}]

    # channel A and the NMOS row
    dict set ::channels A bottom $y
    set y [expr {$y + [dict get $heights A]}]
    set trial [rowExtent $nmosRow 0 1]
    set rowY [expr {$y - [lindex $trial 0]}]
    dict set ::rows nmos [list [expr {$axis - $::nmosLeft}] $rowY]
    set y [expr {$rowY + [lindex $trial 1]}]

    # channel G, with the p-tap and n-tap strips between its two sides, and the PMOS row
    dict set ::channels G bottom $y
    dict set ::rows tap [expr {$y + [dict get $heights G,tap]}]
    set y [expr {$y + [dict get $heights G]}]
    set trial [rowExtent $pmosRow 0 0]
    set rowY [expr {$y - [lindex $trial 0]}]
    dict set ::rows pmos [list [expr {$axis - $::pmosLeft}] $rowY]
    set y [expr {$rowY + [lindex $trial 1]}]
    dict set ::rows pmosTop $y

    # channel B, the resistor bank and channel D under the upper mim row
    # the upper row (Cc outside, C4 either side of the axis) lies over the bank, so its
    # landings fall on channel B
    dict set ::channels B bottom $y
    set y [expr {$y + [dict get $heights B]}]
    set capBottom [expr {$y + 1.0}]
    set x [expr {$axis - $::upperRowWidth / 2.0}]
    set capTop 0
    foreach {key name top bottom} {
        cc xccp v3p g1n  c4 xc4p v3p outp  c4 xc4n v3n outn  cc xccn v3n g1p
    } {
        set side [capSide $key]
        lappend ::caps [list $key $name $top $bottom [expr {$x + $side / 2.0}] \
            [expr {$capBottom + $side / 2.0}]]
        set capTop [expr {max($capTop, $capBottom + $side)}]
        set x [expr {$x + $side + $::capGap}]
    }
    dict set ::rows bank [list [expr {$axis - $::bankLeft}] $y]
    set y [expr {$y + [bankHeight $bankGroups]}]
    dict set ::channels D bottom $y
    set y [expr {max($y + [dict get $heights D], $capTop)}]
    set ::coreHeight [expr {$y + 1.0}]
}

# PLACEMENT
# Places every cell at the floorplan's heights and records the pins. The tap strips are tied
# from their ends, outside the rows, so their stubs never meet those of the transistors.
proc placeAll {} {
    global nmosRow pmosRow bankGroups nmosWidth pmosWidth
    set ::blockedStubs {}
    lassign [dict get $::rows nmos] x y
    transistorRow $nmosRow $x $y G A 1
    lassign [dict get $::rows pmos] x y
    transistorRow $pmosRow $x $y G B 0

    set ptapY [dict get $::rows tap]
    set ntapY [expr {$ptapY + $::tapHeight + 0.8}]
    set left [expr {$::axis - max($::nmosLeft, $::pmosLeft)}]
    set right [expr {$::axis + max($nmosWidth - $::nmosLeft, $pmosWidth - $::pmosLeft)}]
    set ::taps [list [list psd psc [expr {$left - 1.2}] $ptapY [expr {$right + 1.2}]] \
        [list nsd nsc [expr {$left - 1.2}] $ntapY [expr {$right + 1.2}]]]
    foreach x [list [expr {$left - 0.8}] [expr {$right + 0.8}]] {
        pin vss G below $x [expr {$ptapY + $::tapHeight / 2.0}]
        pin vdd G above $x [expr {$ntapY + $::tapHeight / 2.0}]
    }
    set ::nwell [list [expr {$left - 1.6}] [expr {$ntapY - 0.4}] [expr {$right + 1.6}] \
        [expr {[dict get $::rows pmosTop] + 0.4}]]

    lassign [dict get $::rows bank] x y
    resistorBank $bankGroups $x $y B D

    foreach cap $::caps {
        lassign $cap key name top bottom cx cy
        lassign [cell $key bbox] x1 y1 x2 y2
        place $key $name [expr {$cx - ($x1 + $x2) / 2.0}] [expr {$cy - ($y1 + $y2) / 2.0}]
    }
}

# ROUTING
# Stubs on metal2 run from each pin to its net's track on metal3 in the channel. A net with
# more than one track, or with a MIM plate, gets one vertical lane on metal4 that joins its
# tracks and drops through via4 onto a bottom plate or lands a top plate's TopMetal1 strap.
proc capPlates {} {
    # {net kind cap} for every plate; top plates of one net on adjacent MIMs share a strap
    set plates {}
    foreach cap $::caps {
        lassign $cap key name top bottom cx cy
        lappend plates [list $top top $cap] [list $bottom bottom $cap]
    }
    return $plates
}

proc capSpan {cap} {
    lassign $cap key name top bottom cx cy
    set half [expr {[capSide $key] / 2.0}]
    return [list [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] \
        [expr {$cy + $half}]]
}

# The top plate of a MIM with a larger one of the same net beside it is strapped to that one.
proc landingCap {net} {
    set best {}
    foreach plate [capPlates] {
        lassign $plate plateNet kind cap
        if {$plateNet eq $net && $kind eq "top"} {
            if {$best eq {} || [size [lindex $cap 0] w] > [size [lindex $best 0] w]} {
                set best $cap
            }
        }
    }
    return $best
}

# The bottom plate of C4 hangs from its net's track in channel B on a short metal4 hook, so
# the output lanes can sit among the output pins instead of beside the axis.
proc hooked {plate} {
    lassign $plate net kind cap
    return [expr {$kind eq "bottom" && [lindex $cap 0] eq "c4"}]
}

proc assignLanes {} {
    global pins
    set ::lanes {}
    set taken {}
    set nets {}
    foreach pin $pins {
        lassign $pin net channel side x y
        dict lappend nets $net [list $channel $side $x]
    }
    set plated {}
    foreach plate [capPlates] {
        if {[hooked $plate]} {
            lappend taken [lindex $plate 2 4]
            continue
        }
        dict lappend plated [lindex $plate 0] $plate
    }

    # nets on MIMs first, since their lanes must fall within a plate, and those on the smallest
    # plates (C4) ahead of the rest
    set sized {}
    dict for {net plates} $plated {
        set side 1e9
        foreach plate $plates {
            lassign $plate plateNet kind cap
            if {$kind eq "bottom" || $cap eq [landingCap $net]} {
                set side [expr {min($side, [capSide [lindex $cap 0]])}]
            }
        }
        lappend sized [list $net $side]
    }
    set order {}
    foreach entry [lsort -real -index 1 $sized] {
        lappend order [lindex $entry 0]
    }
    foreach net [lsort [dict keys $nets]] {
        if {$net ni $order} {
            lappend order $net
        }
    }
    foreach net $order {
        set places {}
        if {[dict exists $nets $net]} {
            foreach entry [dict get $nets $net] {
                lassign $entry channel side x
                dict set places "$channel $side" 1
            }
        }
        set plates [expr {[dict exists $plated $net] ? [dict get $plated $net] : {}}]
        if {[dict size $places] < 2 && [llength $plates] == 0} {
            continue
        }

        # the lane falls on the plate as near as it can to the middle of the net's pins
        set middle {}
        if {[dict exists $nets $net]} {
            set xs {}
            foreach entry [dict get $nets $net] {
                lappend xs [lindex $entry 2]
            }
            set xs [lsort -real $xs]
            set middle [lindex $xs [expr {[llength $xs] / 2}]]
        }
        set window {}
        set preferred {}
        foreach plate $plates {
            lassign $plate plateNet kind cap
            if {$kind eq "top" && $cap ne [landingCap $net]} {
                continue
            }
            lassign [capSpan $cap] x1 y1 x2 y2
            set window [list [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]]
            set preferred [expr {($x1 + $x2) / 2.0}]
            if {$middle ne {}} {
                set preferred [expr {min(max($middle, $x1 + 1.0), $x2 - 1.0)}]
            }
        }
        if {$preferred eq {}} {
            set xs {}
            foreach entry [dict get $nets $net] {
                lappend xs [lindex $entry 2]
            }
            set xs [lsort -real $xs]
            set preferred [lindex $xs [expr {[llength $xs] / 2}]]
            set window [list 1.0 [expr {$::coreWidth - 1.0}]]
        }
        set found {}
        for {set k 0} {$k < 400 && $found eq {}} {incr k} {
            set offset [expr {($k + 1) / 2 * $::lanePitch * ($k % 2 ? 1 : -1)}]
            set x [snap [expr {$preferred + $offset}]]
            if {$x < [lindex $window 0] || $x > [lindex $window 1]} {
                continue
            }
            set clear 1
            foreach other $taken {
                if {abs($other - $x) < $::lanePitch - 1e-6} {
                    set clear 0
                }
            }
            if {$clear} {
                set found $x
            }
        }
        if {$found eq {}} {
            error "no lane for $net"
        }
        lappend taken $found
        dict set ::lanes $net $found
    }
}

# The drains of both rows meet on the levels of channel G nearest the taps, where the lanes to
# the MIMs start, and the RF heads of the bank take the levels nearest it. Each group of nets
# starts on a new level, and nets of one group share a level where they do not overlap.
# Tracks of the two halves in antiphase (outp and outn, v3p and v3n, g1p and g1n, and each
# against the other half's gate or output) never lie on neighbouring levels, because their
# coupling costs several times the gain of the same load to ground. An input or a rail lies
# between.
set trackOrder {
    {G below} {{vss} {inp} {v3p} {outp} {inn} {v3n} {outn}}
    {G above} {{vdd} {s4p s2p} {s4n s2n}}
    {B above} {{v3p outp} {g1n} {vss} {g1p} {v3n outn}}
    {A above} {{g1p} {g3p} {vss} {g3n} {g1n}}
}

# Left-edge packing of the tracks of each channel side. Returns the levels of every
# {channel side net} and the count of levels per channel side.
proc packTracks {} {
    global pins
    set spans {}
    foreach pin $pins {
        lassign $pin net channel side x y
        set key [list $channel $side $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    dict for {key span} $spans {
        set net [lindex $key 2]
        if {[dict exists $::lanes $net]} {
            set lane [dict get $::lanes $net]
            lassign $span low high
            dict set spans $key [list [expr {min($low, $lane)}] [expr {max($high, $lane)}]]
        }
    }
    foreach plate [capPlates] {
        if {[hooked $plate]} {
            set key [list B above [lindex $plate 0]]
            set cx [lindex $plate 2 4]
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $cx)}] [expr {max($high, $cx)}]]
        }
    }
    set ::spans $spans
    set ::levels {}
    set counts {}
    foreach channel {A G B D} {
        foreach side {below above} {
            set keys {}
            dict for {key span} $spans {
                if {[lindex $key 0] eq $channel && [lindex $key 1] eq $side} {
                    lappend keys [list $key [lindex $span 0]]
                }
            }
            # levels holds the spans taken on each level
            set levels {}
            set listed {}
            set groups {}
            if {[dict exists $::trackOrder "$channel $side"]} {
                set groups [dict get $::trackOrder "$channel $side"]
            }
            foreach group $groups {
                set first [llength $levels]
                foreach net $group {
                    lappend listed $net
                    set key [list $channel $side $net]
                    if {![dict exists $spans $key]} {
                        continue
                    }
                    lassign [dict get $spans $key] low high
                    set level $first
                    while {$level < [llength $levels]} {
                        set clear 1
                        foreach taken [lindex $levels $level] {
                            if {$low < [lindex $taken 1] + 1.2 && $high > [lindex $taken 0] - 1.2} {
                                set clear 0
                            }
                        }
                        if {$clear} {
                            break
                        }
                        incr level
                    }
                    if {$level == [llength $levels]} {
                        lappend levels {}
                    }
                    lset levels $level [concat [lindex $levels $level] [list [list $low $high]]]
                    dict set ::levels $key $level
                }
            }
            set ends {}
            foreach level $levels {
                lappend ends 1e9
            }
            set first [llength $ends]
            foreach entry [lsort -real -index 1 $keys] {
                set key [lindex $entry 0]
                if {[lindex $key 2] in $listed} {
                    continue
                }
                lassign [dict get $spans $key] low high
                set level $first
                while {$level < [llength $ends] && [lindex $ends $level] > $low - 1.2} {
                    incr level
                }
                if {$level == [llength $ends]} {
                    lappend ends $high
                } else {
                    lset ends $level $high
                }
                dict set ::levels $key $level
            }
            dict set counts "$channel $side" [llength $ends]
        }
    }
    return $counts
}

proc channelHeights {counts} {
    set heights {}
    foreach channel {A G B D} {
        set below [dict get $counts "$channel below"]
        set above [dict get $counts "$channel above"]
        set height [expr {2 * $::channelMargin + ($below + $above) * $::trackPitch}]
        if {$channel eq "G"} {
            # room for the two tap strips between the two rows' gate tracks
            dict set heights G,tap [expr {$::channelMargin + $below * $::trackPitch + 0.3}]
            set height [expr {$height + 2 * $::tapHeight + 0.8}]
        } elseif {$below > 0 && $above > 0} {
            set height [expr {$height + 0.3}]
        }
        dict set heights $channel $height
    }
    return $heights
}

proc trackY {key} {
    lassign $key channel side net
    set level [dict get $::levels $key]
    set bottom [dict get $::channels $channel bottom]
    if {$side eq "below"} {
        return [expr {$bottom + $::channelMargin + $::trackWidth / 2.0 + $level * $::trackPitch}]
    }
    set top [expr {$bottom + [dict get $::heights $channel]}]
    return [expr {$top - $::channelMargin - $::trackWidth / 2.0 - $level * $::trackPitch}]
}

proc drawRouting {} {
    global pins
    set half [expr {$::trackWidth / 2.0}]

    # tracks
    set laneYs {}
    dict for {key span} $::spans {
        lassign $span low high
        set y [snap [trackY $key]]
        rect metal3 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
        set net [lindex $key 2]
        if {[dict exists $::lanes $net]} {
            set x [dict get $::lanes $net]
            via via3 $x $y 0.1
            dict lappend laneYs $net $y
        }
        dict set ::trackOf $net [list $low $high $y]
    }

    # stubs
    # each end reaches 0.15 past its via, for the via endcap rules
    set stubHalf [expr {$::stubWidth / 2.0}]
    foreach pin $pins {
        lassign $pin net channel side x y
        set ty [snap [trackY [list $channel $side $net]]]
        set low [expr {min($y, $ty) - 0.15}]
        set high [expr {max($y, $ty) + 0.15}]
        rect metal2 [expr {$x - $stubHalf}] $low [expr {$x + $stubHalf}] $high
        via via2 $x $ty 0.1
    }

    # plates
    foreach plate [capPlates] {
        lassign $plate net kind cap
        lassign $cap key name top bottom cx cy
        lassign [capSpan $cap] x1 y1 x2 y2
        if {[hooked $plate]} {
            set ty [snap [trackY [list B above $net]]]
            set by [expr {$y1 + 1.0}]
            via via3 $cx $ty 0.1
            via via4 $cx $by 0.1
            rect metal4 [expr {$cx - $::laneWidth / 2.0}] [expr {$ty - 0.3}] \
                [expr {$cx + $::laneWidth / 2.0}] [expr {$by + 0.3}]
            continue
        }
        set x [dict get $::lanes $net]
        # a bottom plate takes its lane just inside its edge that faces the channels, so the
        # lane stops there instead of running on to the plate's middle
        if {$kind eq "bottom"} {
            set by [expr {$cy > [dict get $::channels B bottom] ? $y1 + 1.0 : $y2 - 1.0}]
            via via4 $x $by 0.1
            dict lappend laneYs $net $by
            continue
        }
        set landing [landingCap $net]
        if {$cap ne $landing} {
            # strap to the larger MIM of the same net at this one's middle height
            set lx [lindex $landing 4]
            rect metal6 [expr {min($cx, $lx) - 0.82}] [expr {$cy - 0.82}] \
                [expr {max($cx, $lx) + 0.82}] [expr {$cy + 0.82}]
            continue
        }
        # the landing sits outside the plate, on the side that faces the channels
        if {$cy > [dict get $::channels B bottom]} {
            set ly [expr {$y1 - 1.2}]
        } else {
            set ly [expr {$y2 + 1.2}]
        }
        rect metal6 [expr {$x - 0.82}] [expr {min($ly, $cy) - 0.82}] [expr {$x + 0.82}] \
            [expr {max($ly, $cy) + 0.82}]
        rect metal5 [expr {$x - 0.5}] [expr {$ly - 0.5}] [expr {$x + 0.5}] [expr {$ly + 0.5}]
        via via5 $x $ly 0.31
        via via4 $x $ly 0.1
        dict lappend laneYs $net $ly
    }

    # lanes
    set laneHalf [expr {$::laneWidth / 2.0}]
    dict for {net ys} $laneYs {
        set x [dict get $::lanes $net]
        set ys [lsort -real $ys]
        rect metal4 [expr {$x - $laneHalf}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $laneHalf}] \
            [expr {[lindex $ys end] + 0.3}]
    }
}

proc drawTaps {} {
    foreach tap $::taps {
        lassign $tap diffusion contact x1 y x2
        set middle [expr {$y + $::tapHeight / 2.0}]
        rect $diffusion $x1 $y $x2 [expr {$y + $::tapHeight}]
        rect metal1 [expr {$x1 + 0.05}] [expr {$middle - 0.15}] [expr {$x2 - 0.05}] \
            [expr {$middle + 0.15}]
        rect $contact [expr {$x1 + 0.15}] [expr {$middle - 0.08}] [expr {$x2 - 0.15}] \
            [expr {$middle + 0.08}]
        foreach x [list [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]] {
            via via1 $x $middle 0.1
        }
    }
    rect nwell {*}$::nwell
}

# Every port of the subcircuit is labelled on its track in the top cell, and so are the inner
# nets that the benches probe, so that their names survive a layout fault.
proc labelTrack {net} {
    lassign [dict get $::trackOf $net] low high y
    set x [snap [expr {($low + $high) / 2.0}]]
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um \
        [snap [expr {$y + 0.1}]]um
    label $net c metal3
}

proc drawPorts {} {
    set index 1
    foreach net {vdd vss inp inn outp outn vg1 vbias vbp sense} {
        labelTrack $net
        port make $index
        incr index
    }
    foreach net {v3p v3n g1p g1n g3p g3n s2p s2n s4p s4n vg4 ctr} {
        labelTrack $net
    }
}

# TRIAL PLACEMENT
load trial -silent
floorplan {A 0 G 0 G,tap 0 B 0 D 0}
placeAll
assignLanes
set heights [channelHeights [packTracks]]

# FINAL PLACEMENT
load cgab_core -silent
floorplan $heights
placeAll
assignLanes
packTracks
drawRouting
drawTaps
drawPorts

select top cell
puts [format "cgab_core: %.2f x %.2f um" $coreWidth $coreHeight]
gds write cgab_core_magic.gds
quit -noprompt
