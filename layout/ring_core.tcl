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
            [list mcp  $pfet_lvt 2.3 1 1 outp {vdd vdd}] \
            [list mcn  $pfet_lvt 2.3 1 1 outn {vdd vdd}] \
            [list mldn $pfet_lvt 3.7 1.5 1 outn {outn vdd}] \
            [list mlcn $pfet_lvt 3.7 1.5 1 vctl {outn vdd}]] \
        n [list \
            [list mt1 $nfet 9.6 1 1 vbn {vss tail}] \
            [list m2  $nfet_lvt 4.5 0.3 1 inn {tail outp}] \
            [list mt2 $nfet 9.6 1 1 vbn {tail vss}] \
            [list mt3 $nfet 9.6 1 1 vbn {vss tail}] \
            [list mt4 $nfet 9.6 1 1 vbn {tail vss}] \
            [list m1  $nfet_lvt 4.5 0.3 1 inp {outn tail}] \
            [list mt5 $nfet 9.6 1 1 vbn {vss tail}]]]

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
# The device list alone sets the cell: it is packed into rows of half a pitch from the top
# down in its own order, and the tracks, spines and stripes follow. The input pair comes
# first, so the ring nodes' gates sit in the top channel next to the taps.
proc diff2cmos {} {
    global pfet nfet
    set devices [list \
        [list m1  $nfet 4 0.5 1 inp {d tail}] \
        [list m2  $nfet 4 0.5 1 inn {tail w}] \
        [list mt  $nfet 4 1 2 vbn {vss tail vss}] \
        [list mbd $nfet 1 1 1 vbn {d vss}] \
        [list mbw $nfet 1 1 1 vbn {vss w}] \
        [list mft $nfet 6 1 2 vbn {vss fs vss}] \
        [list mfn $nfet 0.6 0.15 1 w {fs f}] \
        [list mrn $nfet 0.42 0.5 1 vdd {f w}] \
        [list mdn $nfet 0.5 0.15 1 f {vss out}] \
        [list mpd $pfet 2 0.15 1 d {d vdd}] \
        [list mpc $pfet 2 0.15 1 d {vdd w}] \
        [list mfp $pfet 1.2 0.15 1 w {f vdd}] \
        [list mrp $pfet 0.42 0.5 1 vss {w f}] \
        [list mdp $pfet 3.6 0.15 1 f {vdd out}]]

    return [dict create \
        devices $devices \
        ports {inp 0.44 top inn 0.56 top vbn 0.12 top out 0.88 bottom} \
        rails {vdd vss} \
        joined {vdd vss} \
        spine_pitch 800]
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
            [list mrt  $nfet 12 1 1 vbn {vss rtail}] \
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

    set cell_spec [delay_cell]
    set pitch [expr {int(ceil([natural_width delay_cell $cell_spec] / 80.0)) * 80}]
    set half [expr {$pitch / 2}]
    lassign [build_cell delay_cell [dict replace $cell_spec width $pitch]] pitch cell_height
    lassign [build_cell diff2cmos [dict replace [diff2cmos] width $half]] converter_width converter_height
    if {$converter_width != $half} {error "diff2cmos is $converter_width wide, more than half a pitch"}
    set replica_spec [replica_bias]
    lassign [build_cell replica_bias $replica_spec] replica_width replica_height
    place_resistor replica_bias [dict get $replica_spec resistor]
    set quarter [expr {$pitch / 4}]

    load ring_core
    set order {dummy 1 2 4 3 dummy}
    set link_pitch 3200         ;# at 1.6 um the spread followed each link's neighbours
    set tap_pitch 1200
    set vbn_gap 3000            ;# at 1.2 um the vbn line loaded the b bus alone
    set margin 200
    set rail_vss -1000
    set rail_vdd -2000
    set right_vss [expr {6 * $pitch + 1000}]
    set right_vdd [expr {6 * $pitch + 2000}]
    set replica_x [expr {6 * $pitch + 3000}]

    # VERTICAL PLAN
    # From the bottom up: output stripes, converter row, tap band (vbn line, b bus, a bus),
    # delay cell row, link channel
    set converter_y 2000
    set tap_bottom [expr {$converter_y + $converter_height}]
    set vbn_y [expr {$tap_bottom + 700}]
    set bus_y(b) [expr {$vbn_y + $vbn_gap}]
    set bus_y(a) [expr {$bus_y(b) + $tap_pitch}]
    set row_y [expr {$bus_y(a) + $tap_pitch + 700}]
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
    # every quarter pitch covers the same met3 below it wherever it starts. vss fill takes
    # the rest of each track and a vss line closes the channel, so every segment has a
    # line on each side over its whole length. Two segments share a track where they fit
    # with a quarter pitch of fill between them.
    set stripe_index {inn 0 outp 1 outn 2 inp 3}
    set links {
        a1 1 outp 2 inp   b1 1 outn 2 inn
        a2 2 outp 3 inp   b2 2 outn 3 inn
        a3 3 outp 4 inp   b3 3 outn 4 inn
        a4 4 outp 1 inn   b4 4 outn 1 inp
    }
    set span 10
    set link_left $rail_vss
    set link_right $right_vss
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
    set tracks [llength $ends]

    foreach item $placed {
        lassign $item node track start from_index to_index
        set y [expr {$link_bottom + ($track + 1) * $link_pitch}]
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
        set y [expr {$link_bottom + ($track + 1) * $link_pitch}]
        set x $link_left
        foreach segment [lsort -integer -index 0 $segments($track)] {
            lassign $segment x1 x2
            hwire metal4 $x [expr {$x1 - 600}] $y
            set x [expr {$x2 + 600}]
        }
        hwire metal4 $x $link_right $y
    }
    set link_top [expr {$link_bottom + ($tracks + 1) * $link_pitch}]
    hwire metal4 $link_left $link_right $link_top

    # Every ring port rises to the top track, so a node's risers do not depend on its
    # track; the dummies' inputs go on to the vss line.
    set riser_top [expr {$link_bottom + $tracks * $link_pitch + 200}]
    for {set index 0} {$index < 24} {incr index} {
        set x [expr {$index * $quarter + $quarter / 2}]
        vwire metal3 $x [expr {$link_bottom - 200}] $riser_top
    }
    foreach x $dummy_x {
        foreach port {inn inp} {
            set sx [expr {$x + [dict get $stripe_index $port] * $quarter + $quarter / 2}]
            vwire metal3 $sx $riser_top [expr {$link_top + 200}]
            via3 $sx $link_top
        }
    }

    # CONVERTERS
    # Under stage k: P[k-1] in the left half, P[k+3] in the right half, in the same
    # orientation. Node a meets the left inp and the right inn, node b the left inn and
    # the right inp. Both buses are drawn over the same span, so each node carries the same
    # met4, and every drop and riser crosses the whole band.
    set port_x [dict create]
    foreach net {inp inn vbn out} {dict set port_x $net $layout(diff2cmos,port,$net)}
    set converters {}
    foreach stage {1 2 3 4} {
        set x0 $stage_x($stage)
        lappend converters [list $x0 [expr {$stage - 1}] a b] [list [expr {$x0 + $half}] [expr {$stage + 3}] b a]
        set pins(a) [list [expr {$x0 + [dict get $port_x inp]}] [expr {$x0 + $half + [dict get $port_x inn]}]]
        set pins(b) [list [expr {$x0 + [dict get $port_x inn]}] [expr {$x0 + $half + [dict get $port_x inp]}]]
        set drop(a) [expr {$x0 + $layout(delay_cell,port,outp)}]
        set drop(b) [expr {$x0 + $layout(delay_cell,port,outn)}]
        set xs [concat $pins(a) $pins(b) $drop(a) $drop(b)]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $margin}]
        foreach side {a b} {
            hwire metal4 $x1 $x2 $bus_y($side)
            foreach x [concat $pins($side) $drop($side)] {via3 $x $bus_y($side)}
            foreach x $pins($side) {
                vwire metal3 $x $tap_bottom [expr {$bus_y(a) + 200}]
            }
            vwire metal3 $drop($side) [expr {$bus_y(b) - 200}] $row_y
        }
    }
    foreach item $converters {
        lassign $item x index
        box 0 0 0 0
        getcell diff2cmos child 0 0 parent [um $x] [um $converter_y]

        # tail bias from the vbn line
        set vx [expr {$x + [dict get $port_x vbn]}]
        vwire metal3 $vx $tap_bottom [expr {$vbn_y + 200}]
        via3 $vx $vbn_y

        # outputs down to the core's lower edge, all of one length
        set ox [expr {$x + [dict get $port_x out]}]
        vwire metal3 $ox 0 [expr {$converter_y + 200}]
        netlabel p$index metal3 $ox 300 [expr {$index + 3}]
    }
    lassign [lindex $converters 0] vbn_left
    set vbn_left [expr {$vbn_left + [dict get $port_x vbn] - $margin}]
    set vbn_right [expr {$replica_x + $layout(replica_bias,port,vbn)}]
    hwire metal4 $vbn_left [expr {$vbn_right + $margin}] $vbn_y

    # End converters, held static with inp at vdd, inn and the tail bias at vss, give the
    # converters at the row's ends the neighbours that every other converter has. Their
    # ties run on the bus tracks out to the supply spines.
    foreach x [list $half [expr {5 * $pitch}]] vss_x [list $rail_vss $right_vss] vdd_x [list $rail_vdd $right_vdd] {
        box 0 0 0 0
        getcell diff2cmos child 0 0 parent [um $x] [um $converter_y]
        set tie_vdd [expr {$x + [dict get $port_x inp]}]
        set tie_vss [list [expr {$x + [dict get $port_x inn]}] [expr {$x + [dict get $port_x vbn]}]]
        vwire metal3 $tie_vdd $tap_bottom [expr {$bus_y(a) + 200}]
        via3 $tie_vdd $bus_y(a)
        hwire metal4 $tie_vdd $vdd_x $bus_y(a)
        foreach sx $tie_vss {
            vwire metal3 $sx $tap_bottom [expr {$bus_y(b) + 200}]
            via3 $sx $bus_y(b)
        }
        hwire metal4 [tcl::mathfunc::min {*}$tie_vss $vss_x] [tcl::mathfunc::max {*}$tie_vss $vss_x] $bus_y(b)
        foreach {spine y} [list $vdd_x $bus_y(a) $vss_x $bus_y(b)] {via3 $spine $y}
    }

    # converter rails, joined along the row and out to both pairs of supply spines
    set converter_rails {}
    foreach channel $layout(diff2cmos,channels) {
        foreach net {vdd vss} {
            set ty [track_y diff2cmos $channel $net]
            if {$ty eq ""} continue
            set y [expr {$converter_y + $ty}]
            hwire metal2 [expr {$rail_vdd - 200}] [expr {$right_vdd + 200}] $y
            lappend converter_rails $net $y
        }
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
    vwire metal3 $vbn_right [expr {$vbn_y - 200}] $replica_y
    via3 $vbn_right $vbn_y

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
        foreach {rail y} $converter_rails {
            if {$rail eq $net} {via2 $x $y}
        }
    }
    foreach {x net} [list $right_vss vss $right_vdd vdd] {
        via2 $x $replica_rail($net)
    }
    foreach x [list $rail_vss $right_vss] {
        for {set track 0} {$track <= $tracks} {incr track} {
            via3 $x [expr {$link_bottom + ($track + 1) * $link_pitch}]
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
