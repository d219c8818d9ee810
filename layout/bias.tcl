set top bias
source layout/place.tcl

set pitch 0.7
set nmos sg13_hv_nmos
set supply_nets {vssa}

# reference and copies, series switches and pull-down, as in ip/bias.sp
set copy_width 2
set copy_length 10
set switch_width 2
set switch_length 0.5
set pull_width 0.5
set pull_length 2

# devices

# nets: left strip, gate, right strip, body (the generator draws D on the left)
proc mos {name width length x y nets} {
    global terminals nmos
    dict set terminals $name $nets
    return [device $name $nmos $x $y w $width l $length nf 1 guard 1]
}

proc strip {name side} {
    lassign [pin $name [expr {$side eq "left" ? "D" : "S"}]] x y
    return [list $x $y [expr {[dict get $::devices $name params w] / 2.0}]]
}

proc side_net {name side} {
    lassign [dict get $::terminals $name] left - right
    return [expr {$side eq "left" ? $left : $right}]
}

proc gate_net {name} {
    return [lindex [dict get $::terminals $name] 1]
}

proc body_net {name} {
    return [lindex [dict get $::terminals $name] 3]
}

proc upper_gate_pad {name} {
    if {[dict get $::devices $name params l] >= 1} {
        return
    }
    lassign [pin $name G] x y
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.1}] [expr {$x + 0.14}] [expr {$y + 0.445}]
}

# local ties

# strip to its own guard ring on metal1
proc bridge {name side} {
    lassign [strip $name $side] x y half
    lassign [outline $name] x1 - x2 -
    set ring [expr {$side eq "left" ? $x1 : $x2}]
    set reach [expr {max($half - 0.2, 0.09)}]
    rect metal1 $ring [expr {$y - $reach}] $x [expr {$y + $reach}]
    if {$half < 0.4} {
        # widened outward, up to the metal2 minimum area
        set outward [expr {$side eq "left" ? $x - 0.25 : $x + 0.25}]
        rect metal2 $outward [expr {$y - $half + 0.03}] $x [expr {$y + $half - 0.03}]
    }
}

# dummy gate to the upper edge of its own ring on metal1
proc tie_gate {name} {
    lassign [pin $name G] x y
    lassign [outline $name] - - - y2
    rect metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y2
}

proc dummy {name} {
    bridge $name left
    bridge $name right
    tie_gate $name
    lower_gate_pad $name
    upper_gate_pad $name
}

# taps into channels

proc tap {channel net x y {overshoot 0}} {
    global taps
    dict lappend taps $channel [list $net $x $y $overshoot]
}

# drain and source stubs step 0.05 um outward, clear of the gate pads
proc strip_x {name side} {
    lassign [strip $name $side] x
    return [expr {$side eq "left" ? $x - 0.05 : $x + 0.05}]
}

proc strip_tap {name side channel} {
    lassign [strip $name $side] - y
    tap $channel [side_net $name $side] [strip_x $name $side] $y
}

proc gate_tap {name channel pad} {
    lassign [pin $name G] x gate_y
    lassign [pin $name D] - channel_y
    if {$pad eq "upper"} {
        tap $channel [gate_net $name] $x $gate_y
        lower_gate_pad $name
    } else {
        tap $channel [gate_net $name] $x [expr {2 * $channel_y - $gate_y}]
        upper_gate_pad $name
    }
}

# corner: ll, lr, ul or ur of the guard ring
proc body_tap {name corner channel} {
    lassign [outline $name] x1 y1 x2 y2
    set x [expr {[string index $corner 1] eq "l" ? $x1 : $x2}]
    set y [expr {[string index $corner 0] eq "l" ? $y1 : $y2}]
    body_via $x $y
    tap $channel [body_net $name] $x $y 0.15
}

# channel, risers and pins

# Tracks run on metal3 at the pitch, the first 1 um above the row below.
proc channel {name bottom order} {
    global pitch track_y
    set index 0
    foreach net $order {
        dict set track_y $name $net [expr {$bottom + 1.0 + $pitch * $index}]
        incr index
    }
    return [expr {$bottom + 1.0 + $pitch * ($index - 1) + 1.0}]
}

# a metal4 line from the net's track up to the top edge, where it is the pin
proc riser {net x} {
    global risers
    dict set risers $net $x
}

# a metal2 line from a terminal up to the top edge, where it is the pin
proc lead {net x y} {
    global leads
    lappend leads [list $net $x $y]
}

proc half_width {net} {
    return [expr {$net in $::supply_nets ? 0.2 : 0.15}]
}

proc route {} {
    global taps track_y risers leads top_edge
    set spans {}
    set stubs {}
    set vias {}
    set conflicts {}

    # stubs, a body stub starting 0.15 um behind its via
    dict for {channel items} $taps {
        foreach item $items {
            lassign $item net x y overshoot
            if {![dict exists $track_y $channel $net]} {
                error "no track for $net in $channel"
            }
            set ty [dict get $track_y $channel $net]
            set direction [expr {$ty > $y ? 1 : -1}]
            set end [expr {$ty + 0.15 * $direction}]
            set start [expr {$y - $overshoot * $direction}]
            lappend stubs [list $net [expr {$x - 0.1}] [expr {min($start, $end)}] \
                [expr {$x + 0.1}] [expr {max($start, $end)}]]
            lappend vias [list via2 $x $ty]
            dict lappend spans [list $channel $net] $x
        }
    }

    # leads share the stub check, so they are laid out with the stubs
    foreach item $leads {
        lassign $item net x y
        lappend stubs [list $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top_edge]
        port_label $net metal2 [expr {$x - 0.1}] [expr {$top_edge - 0.3}] [expr {$x + 0.1}] $top_edge
    }

    # risers
    dict for {net x} $risers {
        set ys {}
        dict for {channel tracks} $track_y {
            if {[dict exists $tracks $net]} {
                set ty [dict get $tracks $net]
                lappend ys $ty
                dict lappend spans [list $channel $net] $x
                lappend vias [list via3 $x $ty]
            }
        }
        set half [half_width $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $top_edge
        port_label $net metal4 [expr {$x - $half}] [expr {$top_edge - 0.3}] [expr {$x + $half}] $top_edge
    }

    # tracks
    dict for {key xs} $spans {
        lassign $key channel net
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set ty [dict get $track_y $channel $net]
        set half [half_width $net]
        rect metal3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
    }

    # stubs, each checked against the others
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other ox1 oy1 ox2 oy2
            if {$net eq $other} {
                continue
            }
            if {$x1 < $ox2 + 0.21 && $x2 > $ox1 - 0.21 && $y1 < $oy2 + 0.21 && $y2 > $oy1 - 0.21} {
                lappend conflicts "stubs of $net at [format %.3f $x1] and $other at [format %.3f $ox1]"
            }
        }
        rect metal2 $x1 $y1 $x2 $y2
    }

    # vias last, so that no later paint replaces them
    foreach via $vias {
        square {*}$via 0.1
    }
    if {[llength $conflicts]} {
        error "routing conflicts:\n[join $conflicts \n]"
    }
}

set taps {}
set risers {}
set leads {}

load bias

# floorplan
# The reference sits in the middle of the copies, and each series switch
# stands over its own copy at the same pitch, so the drain joins are straight
# metal2 lines of equal length. Both rows end in dummies.

set copies {xn1 xn2 xn0 xn3 xn4}
set switches {xs1 xs2 xopen xs3 xs4}
set drains {xn1 drain_conv xn2 drain_mirror xn0 reference xn3 drain_comp xn4 drain_buf}
set outputs {xs1 ib_conv xs2 ib_mirror xopen ibias xs3 ib_comp xs4 ib_buf}

# the wells of the copy row and of the left switch dummy start at the origin
set copy_pitch [expr {$copy_length + 1.4}]
set copy_x 1.44
set copy_y 0.46

# copy row, sources on the shared ring edge to the right

set x $copy_x
foreach name [list xdummy_copy_left {*}$copies xdummy_copy_right] {
    if {[string match xdummy* $name]} {
        mos $name $copy_width $copy_length $x $copy_y {vssa vssa vssa vssa}
        dummy $name
    } else {
        mos $name $copy_width $copy_length $x $copy_y [list [dict get $drains $name] reference vssa vssa]
        bridge $name right
        gate_tap $name middle upper
    }
    set x [expr {$x + $copy_pitch}]
}
set copy_top [expr {$copy_y + $copy_width + 1.18}]
body_tap xdummy_copy_left ul middle
body_tap xdummy_copy_right ur middle

# switch row
# A switch's source strip lies right above its copy's drain strip.

set switch_y [channel middle $copy_top {reference vssa sleepb}]
set switch_size [expr {$switch_length + 1.4}]
lassign [outline xn1] copy_left
lassign [pin xn1 D] drain_x
set inset [expr {$drain_x - $copy_left}]
foreach name [list xdummy_switch_left {*}$switches xdummy_switch_right] \
        below [list xdummy_copy_left {*}$copies xdummy_copy_right] {
    set x [expr {[strip_x $below left] - 0.05 - $switch_size + $inset}]
    if {[string match xdummy* $name]} {
        mos $name $switch_width $switch_length $x $switch_y {vssa vssa vssa vssa}
        dummy $name
    } else {
        mos $name $switch_width $switch_length $x $switch_y \
            [list [dict get $outputs $name] sleepb [dict get $drains $below] vssa]
        gate_tap $name middle lower
        if {abs([strip_x $name right] - [strip_x $below left]) > 0.001} {
            error "$name stands off its copy's drain"
        }
    }
    body_tap $name ll middle
}
set switch_top [expr {$switch_y + $switch_width + 1.18}]
set top_edge [expr {$switch_top + 1.0}]

# pull-down beside the switches, over the right dummy copy

lassign [outline xdummy_switch_right] - - x
mos xpull $pull_width $pull_length [expr {$x + 1.5}] $switch_y {reference sleep vssa vssa}
bridge xpull right
strip_tap xpull left middle
body_tap xpull ll middle

# drain joins, copy to switch
# The diode's join also lands on the reference track.

foreach copy $copies switch $switches {
    set x [strip_x $copy left]
    lassign [strip $copy left] - low
    lassign [strip $switch right] - high
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}
tap middle reference [strip_x xn0 left] [dict get $track_y middle reference]

# pins on the top edge

foreach name $switches {
    lassign [strip $name left] - y
    lead [side_net $name left] [strip_x $name left] $y
}
lassign [pin xpull G] x y
lead sleep $x $y
lassign [outline xdummy_switch_left] - - x1
lassign [outline xs1] x2
set vssa_x [expr {($x1 + $x2) / 2.0}]
riser vssa $vssa_x
lassign [outline xs4] - - x1
lassign [outline xdummy_switch_right] x2
riser sleepb [expr {($x1 + $x2) / 2.0}]
route

# Nothing inside draws on vdda, but the schematic has it as a port, so it gets
# a stub of its own for the level above.
set x [expr {$vssa_x + 1.0}]
rect metal4 [expr {$x - 0.2}] [expr {$top_edge - 1.0}] [expr {$x + 0.2}] $top_edge
port_label vdda metal4 [expr {$x - 0.2}] [expr {$top_edge - 0.3}] [expr {$x + 0.2}] $top_edge

write_top
