# A script sources this file before place.tcl, which leaves the project's
# root for the build folder, and sets pitch and supply_nets.

# router inputs
set taps {}
set track_y {}
set risers {}
set edge_tracks {}
set leads {}
set waypoints {}
set vias {}
set crossings {}
set extensions {}
set balanced {}

# devices

# nets: left strip, gate, right strip, body (the generator draws D on the left)
proc mos {name generator width length x y nets} {
    global terminals
    dict set terminals $name $nets
    return [device $name $generator $x $y w $width l $length nf 1 guard 1]
}

# Items are placed from x, rightward for direction 1 and leftward for -1.
# Neighbours of equal width share a guard ring edge. Others keep their rings
# 0.3 um apart, joined on metal1, because rings that overlap in part break
# the contact bars.
proc place_outward {items x y direction} {
    set previous ""
    foreach item $items {
        lassign $item name generator width length nets
        if {$previous ne "" && $previous != $width} {
            set next [expr {$x + 0.6 * $direction}]
            rect metal1 $x [expr {$y + 0.6}] $next [expr {$y + 0.9}]
            set x $next
        }
        set previous $width
        set size [expr {$length + 1.4}]
        set left [expr {$direction > 0 ? $x : $x - $size}]
        lassign [mos $name $generator $width $length $left $y $nets] x1 - x2 -
        if {abs($x2 - $x1 - $size) > 0.001} {
            error "$name is [expr {$x2 - $x1}] um wide, not $size"
        }
        set x [expr {$direction > 0 ? $x2 : $x1}]
    }
    return $x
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

# diode: drain strip to the upper gate pad on metal2
proc diode {name side} {
    lassign [strip $name $side] x y half
    lassign [pin $name G] gate_x gate_y
    set length [dict get $::devices $name params l]
    if {$side eq "right"} {
        set pad [expr {$gate_x + $length / 2.0 - 0.41}]
        rect metal2 $pad [expr {$y + $half - 0.3}] [expr {$x + 0.1}] [expr {$gate_y + 0.145}]
    } else {
        set pad [expr {$gate_x - $length / 2.0 + 0.41}]
        rect metal2 [expr {$x - 0.1}] [expr {$y + $half - 0.3}] $pad [expr {$gate_y + 0.145}]
    }
}

# dummy gate to the upper edge of its own ring on metal1
proc tie_gate {name} {
    lassign [pin $name G] x y
    lassign [outline $name] - - - y2
    rect metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y2
}

# dummy tied to its own ring, with the gate pads of a short device lengthened
proc dummy {name} {
    bridge $name left
    bridge $name right
    tie_gate $name
    lower_gate_pad $name
    upper_gate_pad $name
}

# taps into channels

proc tap {channel net x y {layer metal2} {overshoot 0}} {
    global taps
    dict lappend taps $channel [list $net $x $y $layer $overshoot]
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

# shift moves the stub along a long pad
proc gate_tap {name channel pad {shift 0}} {
    lassign [pin $name G] x gate_y
    set x [expr {$x + $shift}]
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
    tap $channel [body_net $name] $x $y metal2 0.15
}

# channels and risers

# Tracks run on metal3 at the pitch, the first 1 um above the row below.
# A group of nets shares one track and must not overlap along it.
proc channel {name bottom order} {
    global pitch track_y
    set index 0
    foreach group $order {
        foreach net $group {
            dict set track_y $name $net [expr {$bottom + 1.0 + $pitch * $index}]
        }
        incr index
    }
    return [expr {$bottom + 1.0 + $pitch * ($index - 1) + 1.0}]
}

# A metal4 line through every track of the net, optionally out to the bottom
# or top edge, where it is labelled as a port unless label is 0.
proc riser {net x {edge ""} {label 1}} {
    global risers
    dict set risers $net [list $x $edge $label]
}

# a track carried out to the left or right edge for a port
proc to_edge {channel net side} {
    global edge_tracks
    dict lappend edge_tracks $channel/$net $side
}

proc half_width {net} {
    return [expr {$net in $::supply_nets ? 0.2 : 0.15}]
}

# A net split into a left and a right segment (net:l and net:r) takes the
# track of the side its tap lies on.
proc segment {channel net x} {
    global track_y axis
    if {[dict exists $track_y $channel $net]} {
        return $net
    }
    if {[info exists axis]} {
        set segment $net:[expr {$x < $axis ? "l" : "r"}]
        if {[dict exists $track_y $channel $segment]} {
            return $segment
        }
    }
    error "no track for $net in $channel"
}

# Conflicts stop the script with an error, or with conflicts set to report
# they are printed and the cell is still written.
proc route {{conflicts error}} {
    global taps track_y risers edge_tracks leads balanced right_edge top_edge waypoints vias crossings extensions
    set spans {}
    set stubs {}
    set found {}
    set lengths $crossings

    # stubs, a body or metal4 stub starting 0.15 um behind its via
    dict for {channel items} $taps {
        foreach item $items {
            lassign $item net x y layer overshoot
            set segment [segment $channel $net $x]
            set ty [dict get $track_y $channel $segment]
            set direction [expr {$ty > $y ? 1 : -1}]
            set end [expr {$ty + 0.15 * $direction}]
            set start [expr {$y - $overshoot * $direction}]
            if {$layer eq "metal2"} {
                lappend stubs [list $net [expr {$x - 0.1}] [expr {min($start, $end)}] \
                    [expr {$x + 0.1}] [expr {max($start, $end)}]]
                lappend vias [list via2 $x $ty]
            } else {
                rect metal4 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $end
                lappend vias [list via3 $x $ty]
            }
            dict lappend spans [list $channel $segment] $x
            if {![dict exists $lengths $net]} {
                dict set lengths $net 0
            }
            dict set lengths $net [expr {[dict get $lengths $net] + abs($end - $y)}]
        }
    }
    foreach waypoint $waypoints {
        lassign $waypoint channel segment x
        dict lappend spans [list $channel $segment] $x
    }

    # leads share the stub check, so they are laid out with the stubs
    foreach item $leads {
        lassign $item net x y
        lappend stubs [list $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top_edge]
        port_label $net metal2 [expr {$x - 0.1}] [expr {$top_edge - 0.3}] [expr {$x + 0.1}] $top_edge
    }

    # risers join every track of their net
    dict for {net riser} $risers {
        lassign $riser x edge label
        set ys {}
        dict for {channel tracks} $track_y {
            if {[dict exists $tracks $net]} {
                set ty [dict get $tracks $net]
                lappend ys $ty
                dict lappend spans [list $channel $net] $x
                lappend vias [list via3 $x $ty]
            }
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$edge eq "bottom"} {
            set low 0
        } elseif {$edge eq "top"} {
            set high $top_edge
        }
        set half [half_width $net]
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
        if {!$label} {
            continue
        }
        if {$edge eq "bottom"} {
            port_label $net metal4 [expr {$x - $half}] 0 [expr {$x + $half}] 0.3
        } elseif {$edge eq "top"} {
            port_label $net metal4 [expr {$x - $half}] [expr {$top_edge - 0.3}] [expr {$x + $half}] $top_edge
        }
    }

    # track extents
    set extents {}
    dict for {key xs} $spans {
        lassign $key channel segment
        set net [lindex [split $segment :] 0]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $edge_tracks $channel/$net]} {
            foreach side [dict get $edge_tracks $channel/$net] {
                if {$side eq "left"} {
                    set left 0
                } else {
                    set right $right_edge
                }
            }
        }
        if {[dict exists $extensions $key]} {
            set extra [dict get $extensions $key]
            if {[string match *:r $segment]} {
                set right [expr {$right + $extra}]
            } else {
                set left [expr {$left - $extra}]
            }
        }
        dict set extents $key [list $left $right]
        if {![dict exists $lengths $net]} {
            dict set lengths $net 0
        }
        dict set lengths $net [expr {[dict get $lengths $net] + $right - $left}]
    }

    # The shorter net of a pair gets its longest track lengthened, at both ends
    # or at the outer end of a segment.
    foreach pair $balanced {
        lassign $pair first second
        set difference [expr {[dict get $lengths $first] - [dict get $lengths $second]}]
        set short [expr {$difference > 0 ? $second : $first}]
        set best ""
        set best_length 0
        dict for {key extent} $extents {
            lassign $key channel segment
            lassign $extent left right
            if {[lindex [split $segment :] 0] eq $short && $right - $left > $best_length} {
                set best $key
                set best_length [expr {$right - $left}]
            }
        }
        set grow [expr {abs($difference) / 2.0}]
        lassign [dict get $extents $best] left right
        switch -glob -- [lindex $best 1] {
            *:l {set left [expr {$left - 2 * $grow}]}
            *:r {set right [expr {$right + 2 * $grow}]}
            default {
                set left [expr {$left - $grow}]
                set right [expr {$right + $grow}]
            }
        }
        dict set extents $best [list $left $right]
        dict set lengths $short [expr {[dict get $lengths $short] + 2 * $grow}]
        puts "balance $first [format %.2f [dict get $lengths $first]] um,\
            $second [format %.2f [dict get $lengths $second]] um"
    }

    # tracks
    set placed {}
    dict for {key extent} $extents {
        lassign $key channel segment
        lassign $extent left right
        set net [lindex [split $segment :] 0]
        set ty [dict get $track_y $channel $segment]
        foreach other $placed {
            lassign $other other_channel other_net other_y other_left other_right
            if {$other_channel eq $channel && abs($other_y - $ty) < 0.01
                    && $left < $other_right + 0.3 && $right > $other_left - 0.3} {
                lappend found "$net and $other_net share a track in $channel"
            }
        }
        lappend placed [list $channel $net $ty $left $right]
        set half [half_width $net]
        rect metal3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
    }

    # stubs, each checked against the others
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other ox1 oy1 ox2 oy2
            if {$net eq $other && abs($x1 - $ox1) < 0.001} {
                continue
            }
            if {$x1 < $ox2 + 0.21 && $x2 > $ox1 - 0.21 && $y1 < $oy2 + 0.21 && $y2 > $oy1 - 0.21} {
                lappend found "stubs of $net at [format %.3f $x1] and $other at [format %.3f $ox1]"
            }
        }
        rect metal2 $x1 $y1 $x2 $y2
    }

    # vias last, so that no later paint replaces them
    foreach via $vias {
        square {*}$via 0.1
    }

    if {$conflicts eq "report"} {
        foreach conflict $found {
            puts "conflict: $conflict"
        }
    } elseif {[llength $found]} {
        error "routing conflicts:\n[join $found \n]"
    }
}
