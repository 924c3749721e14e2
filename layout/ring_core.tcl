set here [file dirname [file normalize [info script]]]
source [file join $here route.tcl]

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt

# DELAY CELL
# Mirrored about its centre line: the outp half on the left, the outn half on the right,
# so both outputs and both inputs carry the same wiring. The four ring ports sit on a
# lattice of a quarter pitch, in the order inn, outp, outn, inp.
proc delay_cell {} {
    global pfet_lvt nfet nfet_lvt
    set devices [list \
        p [list \
            [list mlcp $pfet_lvt 3.7 1.5 1 vctl {vdd outp}] \
            [list mldp $pfet_lvt 3.7 1.5 1 outp {vdd outp}] \
            [list mcp  $pfet_lvt 1.3 1 1 outp {vdd vdd}] \
            [list mcn  $pfet_lvt 1.3 1 1 outn {vdd vdd}] \
            [list mldn $pfet_lvt 3.7 1.5 1 outn {outn vdd}] \
            [list mlcn $pfet_lvt 3.7 1.5 1 vctl {outn vdd}]] \
        n [list \
            [list m2  $nfet_lvt 4.5 0.3 1 inn {outp tail}] \
            [list mt1 $nfet 8 1 1 vbn {vss tail}] \
            [list mt2 $nfet 8 1 1 vbn {tail vss}] \
            [list mt3 $nfet 8 1 1 vbn {vss tail}] \
            [list mt4 $nfet 8 1 1 vbn {tail vss}] \
            [list mt5 $nfet 8 1 1 vbn {vss tail}] \
            [list m1  $nfet_lvt 4.5 0.3 1 inp {tail outn}]]]

    set spec [dict merge $devices [dict create \
        pgate {{outp outn} vctl} \
        psd {vdd {outp outn}} \
        nsd {vss tail {outp outn}} \
        ngate {{inn inp} vbn} \
        ports {inn 0.125 bottom outp 0.375 both outn 0.625 both inp 0.875 bottom} \
        rails {vdd vss vbn vctl}]]
    return $spec
}

# CONVERTER
proc diff2cmos {} {
    global pfet pfet_lvt nfet
    set devices [list \
        p [list \
            [list mpa  $pfet_lvt 1.2 0.35 1 inn {vdd ca}] \
            [list mpb  $pfet_lvt 1.2 0.35 1 inp {cm vdd}] \
            [list mi1p $pfet 0.84 0.15 1 ca {vdd cb}] \
            [list mi2p $pfet 1 0.15 1 cb {out vdd}]] \
        n [list \
            [list mnb  $nfet 1 0.5 1 cm {vss cm}] \
            [list mna  $nfet 1 0.5 1 cm {ca vss}] \
            [list mi1n $nfet 0.42 0.15 1 ca {vss cb}] \
            [list mi2n $nfet 0.8 0.15 1 cb {out vss}]]]

    set spec [dict merge $devices [dict create \
        pgate {inn inp ca cb} \
        psd {vdd ca cm cb out} \
        nsd {vss cm ca cb out} \
        ngate {cm ca cb} \
        ports {inp 0.2 top inn 0.45 top out 0.9 bottom} \
        spines_from 0.55 \
        rails {vdd vss}]]
    return $spec
}

# REPLICA BIAS
# The met1 short from ictl to vbn is the kit's metal resistor, drawn across the gate channel.
proc replica_bias {} {
    global pfet_lvt nfet nfet_lvt layout
    set devices [list \
        p [list \
            [list mrld $pfet_lvt 0.925 1.5 1 vrep {vdd vrep}] \
            [list mrlc $pfet_lvt 0.925 1.5 1 vctl {vrep vdd}] \
            [list mobp $pfet_lvt 4 2 1 vbp {vdd vbp}] \
            [list mot1 $pfet_lvt 4 2 1 vbp {otail vdd}] \
            [list mot2 $pfet_lvt 4 2 1 vbp {vdd otail}] \
            [list mo1  $pfet_lvt 4 1 1 vrep {otail omir}] \
            [list mo2  $pfet_lvt 4 1 1 vctl {vctl otail}] \
            [list mdc  $pfet_lvt 4 4 1 vctl {vdd vdd}]] \
        n [list \
            [list md   $nfet 8 1 1 vbn {ictl vss}] \
            [list mrt  $nfet 10 1 1 vbn {vss rtail}] \
            [list mrp  $nfet_lvt 1.125 0.3 1 vdd {rtail vrep}] \
            [list mobn $nfet 2.4 1 1 vbn {vss vbp}] \
            [list mom1 $nfet 2 2 1 omir {omir vss}] \
            [list mom2 $nfet 2 2 1 omir {vss vctl}] \
            [list mdb  $nfet 5 5 1 vbn {vss vss}]] \
        resistor {sky130_fd_pr__res_generic_m1 0.14 1 ictl vbn}]

    set spec [dict merge $devices [dict create \
        pgate {vrep vctl vbp} \
        psd {vdd vrep vbp otail omir vctl} \
        nsd {vss ictl rtail vrep vbp omir vctl} \
        ngate {vbn vdd omir ictl} \
        ports {vbn 0.05 both vctl 0.12 both ictl 0.19 both} \
        rails {vdd vss vbn vctl ictl}]]
    return $spec
}

proc place_resistor {cell entry} {
    global layout current_cell
    lassign $entry model w l top_net bottom_net
    lassign $layout($cell,row,n) x1 x2
    set x [expr {$x2 + 700}]
    if {$x > $layout($cell,width) - 700} {error "$cell: no room for the resistor"}
    set top_y [track_y $cell ngate $top_net $x]
    set bottom_y [track_y $cell ngate $bottom_net $x]
    if {$top_y < $bottom_y} {lassign [list $bottom_y $top_y] top_y bottom_y}
    set middle [grid [expr {($top_y + $bottom_y) / 2}]]

    load generated
    set before [cellname list children generated]
    box 0 0 0 0
    magic::gencell sky130::$model short w $w l $l
    foreach child [cellname list children generated] {
        if {[lsearch $before $child] < 0} {set name $child}
    }
    load $current_cell
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $middle]

    # met1 from each end cap, clear of the resistor body, to its track
    set body [expr {int($l * 500)}]
    set reach [expr {$body + 285}]
    vwire metal1 $x [expr {$middle + $body + 60}] [expr {$top_y + 160}]
    rect metal1 [expr {$x - 70}] [expr {$middle + $body}] [expr {$x + 70}] [expr {$middle + $reach}]
    via1 $x $top_y
    vwire metal1 $x [expr {$bottom_y - 160}] [expr {$middle - $body - 60}]
    rect metal1 [expr {$x - 70}] [expr {$middle - $reach}] [expr {$x + 70}] [expr {$middle - $body}]
    via1 $x $bottom_y
}

# TOP LEVEL
proc ring_core {} {
    global layout

    # The pitch holds one delay cell or two converters, which then abut so their wells merge.
    set cell_spec [delay_cell]
    set converter_spec [diff2cmos]
    set pitch [expr {max([natural_width delay_cell $cell_spec], 2 * [natural_width diff2cmos $converter_spec])}]
    set pitch [expr {int(ceil($pitch / 80.0)) * 80}]
    lassign [build_cell delay_cell [dict replace $cell_spec width $pitch]] pitch cell_height
    lassign [build_cell diff2cmos [dict replace $converter_spec width [expr {$pitch / 2}]]] converter_width converter_height
    set replica_spec [replica_bias]
    lassign [build_cell replica_bias $replica_spec] replica_width replica_height
    place_resistor replica_bias [dict get $replica_spec resistor]
    set quarter [expr {$pitch / 4}]

    load ring_core
    set order {dummy 1 2 4 3 dummy}
    set line_pitch 1600
    set rail_vss -1000
    set rail_vdd -2000
    set right_vss [expr {6 * $pitch + 1000}]
    set right_vdd [expr {6 * $pitch + 2000}]
    set replica_x [expr {6 * $pitch + 3000}]

    # VERTICAL PLAN
    set converter_y 2000
    set tap_bottom [expr {$converter_y + $converter_height}]
    set tap_lines 5
    set row_y [expr {$tap_bottom + ($tap_lines + 1) * $line_pitch}]
    set row_top [expr {$row_y + $cell_height}]
    set link_bottom $row_top

    # DELAY CELL ROW
    # Every cell is flipped upside down, so the inputs' gate channel faces the links.
    set position 0
    foreach stage $order {
        set x [expr {$position * $pitch}]
        box 0 0 0 0
        getcell delay_cell v child 0 0 parent [um $x] [um $row_top]
        set stage_x($stage) $x
        incr position
    }
    set dummy_x [list 0 [expr {5 * $pitch}]]

    # rails, joined across every boundary, and bias lines across the four stages only
    foreach {channel net} {psd vdd nsd vss} {
        set y [expr {$row_top - [track_y delay_cell $channel $net]}]
        hwire metal2 [expr {$rail_vdd - 200}] [expr {$right_vdd + 200}] $y
        set row_rail($net) $y
    }
    foreach {channel net} {ngate vbn pgate vctl} {
        set y [expr {$row_top - [track_y delay_cell $channel $net]}]
        hwire metal2 [expr {$pitch + 200}] [expr {5 * $pitch - 200}] $y
        set row_bias($net) $y
    }

    # dummies: off, with vbn and both inputs at vss and vctl at vdd
    foreach x $dummy_x {
        foreach {net channel rail rail_channel column} {vbn ngate vss nsd 0.25 vctl pgate vdd psd 0.75} {
            set sx [expr {$x + int($column * $pitch)}]
            set y1 [expr {$row_top - [track_y delay_cell $channel $net]}]
            set y2 [expr {$row_top - [track_y delay_cell $rail_channel $rail]}]
            via2 $sx $y1
            via2 $sx $y2
            vwire metal3 $sx $y1 $y2
        }
    }

    # LINKS
    # Stripe k of the cell at position p is lattice index 4p + k. Every link is drawn on
    # met4 with the same length, ten quarter pitches plus its end margins, whatever its
    # span, so each ring node carries the same wire. A segment over a lattice that repeats
    # every quarter pitch covers the same met3 below it wherever it starts. Shields at vss
    # lie between the tracks, and vss fill takes the rest of each track. Two segments
    # share a track where they fit with a quarter pitch of fill between them.
    set stripe_index {inn 0 outp 1 outn 2 inp 3}
    set links {
        a1 1 outp 2 inp   b1 1 outn 2 inn
        a2 2 outp 3 inp   b2 2 outn 3 inn
        a3 3 outp 4 inp   b3 3 outn 4 inn
        a4 4 outp 1 inn   b4 4 outn 1 inp
    }
    set span 10
    set margin 200
    set link_left [expr {$rail_vss}]
    set link_right [expr {$right_vss}]
    set windows {}
    foreach {node from from_port to to_port} $links {
        set from_index [expr {4 * $stage_x($from) / $pitch + [dict get $stripe_index $from_port]}]
        set to_index [expr {4 * $stage_x($to) / $pitch + [dict get $stripe_index $to_port]}]
        set low [expr {min($from_index, $to_index)}]
        set high [expr {max($from_index, $to_index)}]
        if {$high - $low > $span} {error "link $node spans [expr {$high - $low}] quarter pitches"}
        lappend windows [list $node [expr {max(0, $high - $span)}] [expr {min($low, 23 - $span)}] $from_index $to_index]
    }
    set ends {}
    set placed {}
    foreach window [lsort -integer -index 1 $windows] {
        lassign $window node earliest latest from_index to_index
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 1 > $latest} {incr track}
        if {$track == [llength $ends]} {
            set start $earliest
            lappend ends [expr {$start + $span}]
        } else {
            set start [expr {max($earliest, [lindex $ends $track] + 1)}]
            lset ends $track [expr {$start + $span}]
        }
        lappend placed [list $node $track $start $from_index $to_index]
    }
    set link_lines [expr {2 * [llength $ends] + 1}]

    foreach item $placed {
        lassign $item node track start from_index to_index
        set y [expr {$link_bottom + (2 * $track + 2) * $line_pitch}]
        set x1 [expr {$start * $quarter + $quarter / 2 - $margin}]
        set x2 [expr {($start + $span) * $quarter + $quarter / 2 + $margin}]
        hwire metal4 $x1 $x2 $y
        lappend segments($track) [list $x1 $x2]
        foreach index [list $from_index $to_index] {
            via3 [expr {$index * $quarter + $quarter / 2}] $y
        }
        netlabel $node metal4 [expr {($x1 + $x2) / 2}] $y
    }
    foreach track [array names segments] {
        set y [expr {$link_bottom + (2 * $track + 2) * $line_pitch}]
        set x $link_left
        foreach segment [lsort -integer -index 0 $segments($track)] {
            lassign $segment x1 x2
            hwire metal4 $x [expr {$x1 - 600}] $y
            set x [expr {$x2 + 600}]
        }
        hwire metal4 $x $link_right $y
    }
    for {set line 0} {$line < $link_lines} {incr line 2} {
        hwire metal4 $link_left $link_right [expr {$link_bottom + ($line + 1) * $line_pitch}]
    }
    set link_top [expr {$link_bottom + $link_lines * $line_pitch}]
    foreach x [list $link_left $link_right] {
        vwire metal4 $x [expr {$link_bottom + $line_pitch - 200}] [expr {$link_top + 200}]
    }

    # every ring port rises to the top shield, and the dummies' inputs land on it
    for {set index 0} {$index < 24} {incr index} {
        set x [expr {$index * $quarter + $quarter / 2}]
        vwire metal3 $x [expr {$link_bottom - 200}] [expr {$link_top + 200}]
    }
    # vss stripes halfway between the ring ports keep the ports of different stages
    # from coupling to each other, each with its own phase
    for {set index 0} {$index <= 24} {incr index} {
        set x [expr {$index * $quarter}]
        vwire metal3 $x [expr {$link_bottom + 300}] [expr {$link_top + 200}]
        via3 $x $link_top
    }
    foreach x $dummy_x {
        foreach port {inn inp} {
            via3 [expr {$x + [dict get $stripe_index $port] * $quarter + $quarter / 2}] $link_top
        }
    }

    # CONVERTERS
    # Under stage k: P[k-1] on the left, P[k+3] mirrored on the right, so a and b
    # each meet one inp and one inn and both buses have the same length.
    set tap_y(a) [expr {$tap_bottom + 4 * $line_pitch}]
    set tap_y(b) [expr {$tap_bottom + 2 * $line_pitch}]
    set left_x $rail_vss
    set right_x $right_vss
    foreach stage {1 2 3 4} {
        set x0 $stage_x($stage)
        set left [expr {$stage - 1}]
        set right [expr {$stage + 3}]
        box 0 0 0 0
        getcell diff2cmos child 0 0 parent [um $x0] [um $converter_y]
        getcell diff2cmos h child 0 0 parent [um [expr {$x0 + $pitch}]] [um $converter_y]

        set pins(a) [list [expr {$x0 + $layout(diff2cmos,port,inp)}] \
            [expr {$x0 + $pitch - $layout(diff2cmos,port,inn)}]]
        set pins(b) [list [expr {$x0 + $layout(diff2cmos,port,inn)}] \
            [expr {$x0 + $pitch - $layout(diff2cmos,port,inp)}]]
        set drop(a) [expr {$x0 + $layout(delay_cell,port,outp)}]
        set drop(b) [expr {$x0 + $layout(delay_cell,port,outn)}]
        foreach side {a b} {
            set xs [concat $pins($side) $drop($side)]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $margin}]
            hwire metal4 $x1 $x2 $tap_y($side)
            set bus($stage,$side) [list $x1 $x2]
            foreach x $xs {via3 $x $tap_y($side)}
            foreach x $pins($side) {
                vwire metal3 $x [expr {$tap_bottom - 200}] [expr {$tap_bottom + $tap_lines * $line_pitch + 200}]
            }
            vwire metal3 $drop($side) [expr {$tap_bottom + 500}] [expr {$row_y + 200}]
        }

        # outputs down to the core's lower edge
        foreach index [list $left $right] x [list [expr {$x0 + $layout(diff2cmos,port,out)}] \
                [expr {$x0 + $pitch - $layout(diff2cmos,port,out)}]] {
            vwire metal3 $x 0 [expr {$converter_y + 200}]
            netlabel p$index metal3 $x 300 [expr {$index + 3}]
        }
    }
    # End converters, held static with inp at vdd and inn at vss, give P0 and P6 the
    # neighbours that every other converter has.
    box 0 0 0 0
    getcell diff2cmos h child 0 0 parent [um $pitch] [um $converter_y]
    getcell diff2cmos child 0 0 parent [um [expr {5 * $pitch}]] [um $converter_y]
    foreach x [list [expr {$pitch - $layout(diff2cmos,port,inp)}] [expr {5 * $pitch + $layout(diff2cmos,port,inp)}]] {
        set y [expr {$converter_y + [track_y diff2cmos psd vdd]}]
        vwire metal3 $x $y [expr {$converter_y + $converter_height}]
        via2 $x $y
    }
    foreach x [list [expr {$pitch - $layout(diff2cmos,port,inn)}] [expr {5 * $pitch + $layout(diff2cmos,port,inn)}]] {
        vwire metal3 $x [expr {$tap_bottom - 200}] [expr {$tap_bottom + $line_pitch + 200}]
        via3 $x [expr {$tap_bottom + $line_pitch}]
    }

    foreach side {a b} {
        set x $left_x
        foreach stage {1 2 4 3} {
            lassign $bus($stage,$side) x1 x2
            hwire metal4 $x [expr {$x1 - 600}] $tap_y($side)
            set x [expr {$x2 + 600}]
        }
        hwire metal4 $x $right_x $tap_y($side)
    }
    foreach line {1 3 5} {
        hwire metal4 $left_x $right_x [expr {$tap_bottom + $line * $line_pitch}]
    }
    for {set position 1} {$position <= 5} {incr position} {
        set x [expr {$position * $pitch}]
        vwire metal3 $x [expr {$tap_bottom + 300}] [expr {$row_y - 300}]
        via3 $x [expr {$tap_bottom + 5 * $line_pitch}]
    }
    foreach x [list $left_x $right_x] {
        vwire metal4 $x [expr {$tap_bottom + $line_pitch - 200}] [expr {$tap_bottom + 5 * $line_pitch + 200}]
    }

    # converter rails, joined along the row and out to both pairs of supply spines
    foreach {channel net} {psd vdd nsd vss} {
        set y [expr {$converter_y + [track_y diff2cmos $channel $net]}]
        hwire metal2 [expr {$rail_vdd - 200}] [expr {$right_vdd + 200}] $y
        set converter_rail($net) $y
    }

    # REPLICA BIAS
    set replica_y $row_y
    box 0 0 0 0
    getcell replica_bias child 0 0 parent [um $replica_x] [um $replica_y]
    foreach {channel net} {psd vdd nsd vss} {
        set y [expr {$replica_y + [track_y replica_bias $channel $net]}]
        hwire metal2 [expr {$right_vss - 200}] [expr {$replica_x + 400}] $y
        set replica_rail($net) $y
    }

    # vbn and vctl from stage 3 to the replica's stripes on met4, over the dummy
    foreach net {vbn vctl} {
        set y $row_bias($net)
        set from [expr {5 * $pitch - 600}]
        set to [expr {$replica_x + $layout(replica_bias,port,$net)}]
        via2 $from $y
        via3 $from $y
        rect metal3 [expr {$from - 200}] [expr {$y - 200}] [expr {$from + 200}] [expr {$y + 500}]
        hwire metal4 $from $to $y
        vwire metal3 $to $replica_y [expr {$y + 200}]
        via3 $to $y
        netlabel $net metal4 [expr {($from + $to) / 2}] $y
    }
    set ictl_x [expr {$replica_x + $layout(replica_bias,port,ictl)}]
    netlabel ictl metal3 $ictl_x [expr {$replica_y + $replica_height / 2}] 2

    # SUPPLY SPINES
    set spine_bottom [expr {$converter_y - 200}]
    set spine_top [expr {$link_top + 200}]
    foreach {x net} [list $rail_vss vss $rail_vdd vdd $right_vss vss $right_vdd vdd] {
        vwire metal3 $x $spine_bottom $spine_top
        via2 $x $row_rail($net)
        via2 $x $converter_rail($net)
    }
    foreach {x net} [list $right_vss vss $right_vdd vdd] {
        via2 $x $replica_rail($net)
    }
    foreach x [list $rail_vss $right_vss] {
        for {set line 1} {$line <= $link_lines} {incr line 2} {
            via3 $x [expr {$link_bottom + $line * $line_pitch}]
        }
        foreach line {1 3 5} {
            via3 $x [expr {$tap_bottom + $line * $line_pitch}]
        }
    }
    netlabel vdd metal3 $rail_vdd [expr {$spine_bottom + 300}] 0
    netlabel vss metal3 $rail_vss [expr {$spine_bottom + 300}] 1
}

ring_core
load ring_core
select top cell
writeall force
gds write ring_core.gds
quit -noprompt
