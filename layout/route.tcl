# METAL RULES USED
set track_width 320      ;# met2 track, holds a via1 or via2 pad
set track_pitch 800
set stripe_width 400     ;# met3 stripe and met4 track
set stub_width 260       ;# met1 stub from a device terminal
set device_gap 400       ;# between the outer edges of two guard rings
set edge_margin 200      ;# track ends to the cell edge

# Coordinates are integer nanometres on the 5 nm grid, and um gives Magic a distance.
proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc grid {nm} {
    return [expr {int(round($nm / 5.0)) * 5}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Pads centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect metal2 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
    rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 190}] [expr {$y - 160}] [expr {$x + 190}] [expr {$y + 160}]
    rect metal3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    rect metal4 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    rect via3 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
}

proc half_width {layer} {
    global track_width stripe_width stub_width
    switch $layer {
        metal1 {return [expr {$stub_width / 2}]}
        metal2 {return [expr {$track_width / 2}]}
        default {return [expr {$stripe_width / 2}]}
    }
}

proc hwire {layer x1 x2 y} {
    set half [half_width $layer]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [half_width $layer]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc netlabel {name layer x y {port ""}} {
    box [um [expr {$x - 100}]] [um [expr {$y - 100}]] [um [expr {$x + 100}]] [um [expr {$y + 100}]]
    label $name c $layer
    if {$port ne ""} {
        port make $port
    }
}

# DEVICES
# A kit device is generated once for each parameter set in the cell "generated",
# then placed with getcell, so equal entries share one definition.
array set device_cache {}

proc read_mag {cellname} {
    writeall force $cellname
    set handle [open $cellname.mag]
    set text [read $handle]
    close $handle
    set scale 5
    set layer ""
    set shapes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {10.0 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [grid [expr {$x1 * $scale}]] [grid [expr {$y1 * $scale}]] \
                [grid [expr {$x2 * $scale}]] [grid [expr {$y2 * $scale}]]]
        }
    }
    return $shapes
}

proc bbox_of {rects} {
    set x1 1e12; set y1 1e12; set x2 -1e12; set y2 -1e12
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Returns a dict: cell, ring {x1 y1 x2 y2}, well, sd {{xc y1 y2} ...}, gates {{x1 y1 x2 y2} ...},
# sides {left_xc right_xc}
proc device {model w l nf side} {
    global device_cache current_cell
    set key "$model $w $l $nf $side"
    if {[info exists device_cache($key)]} {
        return $device_cache($key)
    }
    load generated
    box 0 0 0 0
    set before [cellname list children generated]
    if {$side eq "top"} {set topc 1; set botc 0} else {set topc 0; set botc 1}
    magic::gencell sky130::$model dev[array size device_cache] w $w l $l nf $nf m 1 \
        guard 1 topc $topc botc $botc viagl 100 viagr 100 viagb 0 viagt 0 full_metal 1
    set name ""
    foreach child [cellname list children generated] {
        if {[lsearch $before $child] < 0} {set name $child}
    }
    set shapes [read_mag $name]
    load $current_cell

    set tap {}
    foreach layer {psubdiff nsubdiff psubdiffcont nsubdiffcont} {
        if {[dict exists $shapes $layer]} {lappend tap {*}[dict get $shapes $layer]}
    }
    set ring [bbox_of $tap]
    set well $ring
    if {[dict exists $shapes nwell]} {set well [bbox_of [dict get $shapes nwell]]}

    set contacts {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $shapes $layer]} {lappend contacts {*}[dict get $shapes $layer]}
    }
    set stripes [dict create]
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        if {[dict exists $stripes $xc]} {
            lassign [dict get $stripes $xc] a b
            dict set stripes $xc [list [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
        } else {
            dict set stripes $xc [list $y1 $y2]
        }
    }
    set sd {}
    foreach xc [lsort -integer [dict keys $stripes]] {
        lappend sd [list $xc {*}[dict get $stripes $xc]]
    }
    set gates [lsort -integer -index 0 [dict get $shapes polycont]]

    set sidecont {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $shapes $layer]} {lappend sidecont {*}[dict get $shapes $layer]}
    }
    set left {}; set right {}
    foreach r $sidecont {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {
            if {$x1 < 0} {set left [expr {($x1 + $x2) / 2}]} else {set right [expr {($x1 + $x2) / 2}]}
        }
    }
    set result [dict create cell $name ring $ring well $well sd $sd gates $gates sides [list $left $right]]
    set device_cache($key) $result
    return $result
}

# CELL BUILDER
# Two rows of kit devices, PMOS above NMOS, each with its own guard ring, and four
# channels of horizontal met2 tracks: PMOS gates above the PMOS row, PMOS sources and
# drains below it, NMOS sources and drains above the NMOS row and NMOS gates below it.
# Terminals reach their tracks on met1 stubs. Nets in more than one channel are joined by
# vertical met3, either a port stripe or a spine. A track is a net across the whole cell,
# or a pair {left right} split at the centre line, so a mirrored cell stays mirrored.
#
# Device entry: {name model w l nf gate {stripe nets, left to right}}

proc track_span {entry index width} {
    global edge_margin
    set centre [expr {$width / 2}]
    if {[llength $entry] == 1} {
        return [list $edge_margin [expr {$width - $edge_margin}]]
    }
    if {$index == 0} {
        return [list $edge_margin [expr {$centre - 200}]]
    }
    return [list [expr {$centre + 200}] [expr {$width - $edge_margin}]]
}

# Track centre y of net in channel, or "" when that channel has none there
proc track_y {cell channel net {x ""}} {
    global layout
    foreach item $layout($cell,tracks,$channel) {
        lassign $item name y x1 x2
        if {$name eq $net && ($x eq "" || ($x >= $x1 && $x <= $x2))} {
            return $y
        }
    }
    return ""
}

# Widths and heights of the two rows, and the devices with their geometry
proc plan_rows {spec} {
    global device_gap
    set plan [dict create]
    foreach row {p n} {
        set side [expr {$row eq "p" ? "top" : "bottom"}]
        set row_width 0
        set row_height 0
        set placed {}
        foreach entry [dict get $spec $row] {
            lassign $entry name model w l nf gate stripes
            set geometry [device $model $w $l $nf $side]
            lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
            if {[llength $stripes] != [llength [dict get $geometry sd]]} {
                error "$name: [llength $stripes] stripe nets for [llength [dict get $geometry sd]] stripes"
            }
            lappend placed [list $entry $geometry]
            incr row_width [expr {$rx2 - $rx1 + $device_gap}]
            set row_height [expr {max($row_height, $ry2 - $ry1)}]
        }
        dict set plan $row [list [expr {$row_width - $device_gap}] $row_height $placed]
    }
    return $plan
}

proc natural_width {cell spec} {
    global edge_margin current_cell
    set current_cell $cell
    set plan [plan_rows $spec]
    return [expr {max([lindex [dict get $plan p] 0], [lindex [dict get $plan n] 0]) + 2 * $edge_margin + 400}]
}

proc build_cell {cell spec} {
    global layout track_pitch device_gap edge_margin current_cell

    set current_cell $cell
    load $cell
    set rows {p n}
    set channels {pgate psd nsd ngate}

    # DEVICE GEOMETRY
    set plan [plan_rows $spec]
    foreach row $rows {
        lassign [dict get $plan $row] widths($row) heights($row) devices($row)
    }
    set width [expr {max($widths(p), $widths(n)) + 2 * $edge_margin + 400}]
    if {[dict exists $spec width]} {
        set width [expr {max($width, [dict get $spec width])}]
    }
    set quantum [expr {[dict exists $spec quantum] ? [dict get $spec quantum] : 10}]
    set width [expr {int(ceil($width / double($quantum))) * $quantum}]

    # VERTICAL PLAN
    set depth [dict create]
    foreach channel $channels {
        dict set depth $channel [expr {[llength [dict get $spec $channel]] * $track_pitch + 300}]
    }
    set y 0
    set base(ngate) $y
    set y [expr {$y + [dict get $depth ngate]}]
    set row_bottom(n) $y
    set y [expr {$y + $heights(n)}]
    set base(nsd) $y
    set y [expr {$y + [dict get $depth nsd] + 400}]
    set base(psd) $y
    set y [expr {$y + [dict get $depth psd]}]
    set row_bottom(p) $y
    set y [expr {$y + $heights(p)}]
    set base(pgate) $y
    set height [expr {$y + [dict get $depth pgate]}]

    # Track order runs outward from the row, so ngate and psd count downward.
    set start(ngate) [list $row_bottom(n) -1]
    set start(nsd) [list $base(nsd) 1]
    set start(psd) [list $row_bottom(p) -1]
    set start(pgate) [list $base(pgate) 1]
    foreach channel $channels {
        set layout($cell,tracks,$channel) {}
        lassign $start($channel) edge sense
        set index 0
        foreach entry [dict get $spec $channel] {
            set ty [expr {$edge + $sense * (460 + $index * $track_pitch)}]
            set part 0
            foreach net $entry {
                lassign [track_span $entry $part $width] x1 x2
                lappend layout($cell,tracks,$channel) [list $net $ty $x1 $x2]
                set layout($cell,used,$channel,$ty,$x1) {}
                incr part
            }
            incr index
        }
    }

    # PLACEMENT AND STUBS
    foreach row $rows {
        set x [expr {($width - $widths($row)) / 2}]
        set x [grid $x]
        set sd_channel [expr {$row eq "p" ? "psd" : "nsd"}]
        set gate_channel [expr {$row eq "p" ? "pgate" : "ngate"}]
        set bulk [expr {$row eq "p" ? "vdd" : "vss"}]
        set well_x1 1e12; set well_x2 -1e12; set well_y1 1e12; set well_y2 -1e12
        foreach item $devices($row) {
            lassign $item entry geometry
            lassign $entry name model w l nf gate stripes
            lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
            set ox [expr {$x - $rx1}]
            set oy [grid [expr {$row_bottom($row) + ($heights($row) - ($ry2 - $ry1)) / 2 - $ry1}]]
            box 0 0 0 0
            getcell [dict get $geometry cell] child 0 0 parent [um $ox] [um $oy]
            set layout($cell,device,$name) [list $ox $oy]

            # source and drain stripes
            foreach stripe [dict get $geometry sd] net $stripes {
                lassign $stripe xc y1 y2
                set sx [expr {$ox + $xc}]
                set ty [use_track $cell $sd_channel $net $sx]
                vwire metal1 $sx [expr {$oy + ($y1 + $y2) / 2}] [expr {$ty + ($row eq "p" ? -160 : 160)}]
                via1 $sx $ty
            }

            # gate, with a bar across the fingers' contacts
            set pads [dict get $geometry gates]
            lassign [bbox_of $pads] gx1 gy1 gx2 gy2
            rect metal1 [expr {$ox + $gx1 - 60}] [expr {$oy + $gy1 - 30}] [expr {$ox + $gx2 + 60}] [expr {$oy + $gy2 + 30}]
            set gx [expr {$ox + ($gx1 + $gx2) / 2}]
            set ty [use_track $cell $gate_channel $gate $gx]
            vwire metal1 $gx [expr {$oy + ($gy1 + $gy2) / 2}] [expr {$ty + ($row eq "p" ? 160 : -160)}]
            via1 $gx $ty

            # guard ring sides to the bulk track
            foreach sx [dict get $geometry sides] {
                set sx [expr {$ox + $sx}]
                set ty [use_track $cell $sd_channel $bulk $sx]
                vwire metal1 $sx [expr {$oy + ($ry1 + $ry2) / 2}] [expr {$ty + ($row eq "p" ? -160 : 160)}]
                via1 $sx $ty
            }

            lassign [dict get $geometry well] wx1 wy1 wx2 wy2
            set well_x1 [expr {min($well_x1, $ox + $wx1)}]; set well_x2 [expr {max($well_x2, $ox + $wx2)}]
            set well_y1 [expr {min($well_y1, $oy + $wy1)}]; set well_y2 [expr {max($well_y2, $oy + $wy2)}]
            set x [expr {$x + $rx2 - $rx1 + $device_gap}]
        }
        set layout($cell,row,$row) [list [grid [expr {($width - $widths($row)) / 2}]] [expr {$x - $device_gap}]]
        # One well over the whole row and out to the cell edges, so abutted cells merge theirs
        if {$row eq "p"} {
            rect nwell 0 $well_y1 $width $well_y2
        }
    }

    # PORT STRIPES AND SPINES
    # A port stripe runs from its last track to the cell edges named by its exit
    # (top, bottom or both), so a ring node carries no more met3 than it needs.
    set layout($cell,width) $width
    set layout($cell,height) $height
    set taken {}
    set ports {}
    if {[dict exists $spec ports]} {set ports [dict get $spec ports]}
    foreach {net fraction exit} $ports {
        set sx [grid [expr {$width * $fraction}]]
        set layout($cell,port,$net) $sx
        lappend taken $sx
    }
    set port_nets {}
    foreach {net fraction exit} $ports {lappend port_nets $net}
    set spines {}
    foreach net [cell_nets $cell $channels] {
        set count 0
        foreach channel $channels {
            if {[track_y $cell $channel $net] ne ""} {incr count}
        }
        if {$count > 1 && [lsearch $port_nets $net] < 0} {lappend spines $net}
    }
    set column [expr {$edge_margin + 500}]
    if {[dict exists $spec spines_from]} {
        set column [grid [expr {$width * [dict get $spec spines_from]}]]
    }
    foreach net $spines {
        while {1} {
            set clear 1
            foreach other $taken {
                if {abs($other - $column) < 900} {set clear 0}
            }
            if {$clear} break
            incr column 100
        }
        if {$column > $width - $edge_margin - 500} {error "$cell: no room for the $net spine"}
        set layout($cell,spine,$net) $column
        lappend taken $column
        incr column 900
    }
    foreach {net fraction exit} $ports {
        set sx $layout($cell,port,$net)
        set ys {}
        foreach channel $channels {
            set ty [track_y $cell $channel $net $sx]
            if {$ty ne ""} {use_track $cell $channel $net $sx; via2 $sx $ty; lappend ys $ty}
        }
        if {$ys eq ""} {error "$cell: port $net has no track under its stripe"}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 200}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 200}]
        if {$exit in {bottom both}} {set y1 0}
        if {$exit in {top both}} {set y2 $height}
        vwire metal3 $sx $y1 $y2
        set layout($cell,port,$net,span) [list $y1 $y2]
        netlabel $net metal3 $sx [expr {($y1 + $y2) / 2}]
    }
    foreach net $spines {
        set sx $layout($cell,spine,$net)
        set ys {}
        foreach channel $channels {
            set ty [track_y $cell $channel $net $sx]
            if {$ty ne ""} {use_track $cell $channel $net $sx; lappend ys $ty; via2 $sx $ty}
        }
        vwire metal3 $sx [expr {[tcl::mathfunc::min {*}$ys] - 200}] [expr {[tcl::mathfunc::max {*}$ys] + 200}]
    }

    # TRACKS
    # Rails cross the whole cell for the level above to join; other tracks end at their last via.
    set rails {}
    if {[dict exists $spec rails]} {set rails [dict get $spec rails]}
    foreach channel $channels {
        foreach item $layout($cell,tracks,$channel) {
            lassign $item net ty x1 x2
            set xs $layout($cell,used,$channel,$ty,$x1)
            if {[lsearch $rails $net] >= 0} {
                hwire metal2 $x1 $x2 $ty
            } elseif {$xs ne ""} {
                set a [expr {max($x1, [tcl::mathfunc::min {*}$xs] - 200)}]
                set b [expr {min($x2, [tcl::mathfunc::max {*}$xs] + 200)}]
                hwire metal2 $a $b $ty
            }
        }
    }
    return [list $width $height]
}

# Track centre y of net in channel at x, noting that x is used
proc use_track {cell channel net x} {
    global layout
    foreach item $layout($cell,tracks,$channel) {
        lassign $item name y x1 x2
        if {$name eq $net && $x >= $x1 && $x <= $x2} {
            lappend layout($cell,used,$channel,$y,$x1) $x
            return $y
        }
    }
    error "$cell: no $net track in $channel at $x"
}

proc cell_nets {cell channels} {
    global layout
    set nets {}
    foreach channel $channels {
        foreach item $layout($cell,tracks,$channel) {
            set net [lindex $item 0]
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
    return $nets
}
