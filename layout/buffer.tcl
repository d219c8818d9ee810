set top buffer
source layout/place.tcl

# Miller capacitor, side of the square in um
set miller_size 26

set pitch 0.7
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set supply_nets {vssa vdda}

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

# source to its own guard ring on metal1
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

# taps into channels

proc tap {channel net x y {layer metal2} {overshoot 0}} {
    global taps
    dict lappend taps $channel [list $net $x $y $layer $overshoot]
}

# drain and source stubs step 0.05 um outward, clear of the gate pads
proc strip_tap {name side channel} {
    lassign [strip $name $side] x y
    set x [expr {$side eq "left" ? $x - 0.05 : $x + 0.05}]
    tap $channel [side_net $name $side] $x $y
}

proc gate_tap {name channel pad} {
    lassign [pin $name G] x gate_y
    lassign [pin $name D] - channel_y
    if {$pad eq "upper"} {
        tap $channel [gate_net $name] $x $gate_y
    } else {
        tap $channel [gate_net $name] $x [expr {2 * $channel_y - $gate_y}]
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
proc channel {name bottom order} {
    global pitch track_y
    set index 0
    foreach net $order {
        dict set track_y $name $net [expr {$bottom + 1.0 + $pitch * $index}]
        incr index
    }
    return [expr {$bottom + 1.0 + $pitch * ($index - 1) + 1.0}]
}

# a metal4 line through every track of the net, optionally out to the bottom edge
proc riser {net x {edge ""}} {
    global risers
    dict set risers $net [list $x $edge]
}

# a track carried out to the left edge for a port
proc to_edge {channel net} {
    global edge_tracks
    lappend edge_tracks $channel/$net
}

proc half_width {net} {
    return [expr {$net in $::supply_nets ? 0.2 : 0.15}]
}

proc route {} {
    global taps track_y risers edge_tracks
    set spans {}
    set stubs {}
    set vias {}
    set conflicts {}

    # stubs, a body stub starting 0.15 um behind its via
    dict for {channel items} $taps {
        foreach item $items {
            lassign $item net x y layer overshoot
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

    # risers join every track of their net
    dict for {net riser} $risers {
        lassign $riser x edge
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
        }
        set half [half_width $net]
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }

    # tracks
    set placed {}
    dict for {key xs} $spans {
        lassign $key channel net
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {"$channel/$net" in $edge_tracks} {
            set left 0
        }
        set ty [dict get $track_y $channel $net]
        foreach other $placed {
            lassign $other other_channel other_net other_y other_left other_right
            if {$other_channel eq $channel && abs($other_y - $ty) < 0.01
                    && $left < $other_right + 0.3 && $right > $other_left - 0.3} {
                lappend conflicts "$net and $other_net share a track in $channel"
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

# metal2 up to TopMetal1
proc top_stack {x y} {
    square via2 $x $y 0.1
    square metal3 $x $y 0.2
    square via3 $x $y 0.1
    square metal4 $x $y 0.2
    square via4 $x $y 0.1
    square metal5 $x $y 0.31
    square via5 $x $y 0.31
}

set taps {}
set track_y {}
set risers {}
set edge_tracks {}

load buffer

# floorplan
# The first stage and the driver stand in rows on the left, with the Miller
# capacitor and the nulling resistor to their right. The bias, tail and output
# sources share one vdda row across the top.

# vssa rail, and out from the driver's drains
set y [channel rail -0.4 {vssa out}]
to_edge rail vssa

# mirror load, power-down pull-down and driver
set nmos_y $y
set driver_right [place_outward [list \
    [list xload_n $nmos 8 2 {vssa first first vssa}] \
    [list xload_p $nmos 8 2 {second first vssa vssa}] \
    [list xsleep_driver $nmos 1 1 {second sleep vssa vssa}] \
    [list xdriver_a $nmos 10 2 {out second vssa vssa}] \
    [list xdriver_b $nmos 10 2 {vssa second out vssa}] \
    [list xdriver_c $nmos 10 2 {out second vssa vssa}] \
    [list xdriver_d $nmos 10 2 {vssa second out vssa}]] 0.5 $nmos_y 1]
foreach {name side} {xload_n left xload_p right xsleep_driver right
    xdriver_a right xdriver_b left xdriver_c right xdriver_d left} {
    bridge $name $side
}
diode xload_n right
foreach name {xload_n xload_p xsleep_driver xdriver_a xdriver_b xdriver_c xdriver_d} {
    gate_tap $name middle upper
}
strip_tap xload_p left middle
strip_tap xsleep_driver left middle
foreach {name side} {xdriver_a left xdriver_b right xdriver_c left xdriver_d right} {
    strip_tap $name $side rail
}
body_tap xload_n ll rail
body_tap xdriver_d lr rail

# input pair, ABBA between dummies, in its own well at tail
# The inp track lies below first and second, away from the gate pads of the
# out half of the pair.
set pair_y [channel middle [expr {$nmos_y + 11.18}] {sleep inp second first}]
# placed so that its stubs clear those rising from the row below
set pair_x 1.3
to_edge middle sleep
to_edge middle inp
place_outward [list \
    [list xdummy_left $pmos 10 2 {tail tail tail tail}] \
    [list xin_p_a $pmos 10 2 {second inp tail tail}] \
    [list xin_n_a $pmos 10 2 {first out tail tail}] \
    [list xin_n_b $pmos 10 2 {tail out first tail}] \
    [list xin_p_b $pmos 10 2 {tail inp second tail}] \
    [list xdummy_right $pmos 10 2 {tail tail tail tail}]] $pair_x $pair_y 1
foreach name {xdummy_left xdummy_right} {
    bridge $name left
    bridge $name right
    tie_gate $name
}
foreach name {xin_p_a xin_n_a} {
    bridge $name right
    strip_tap $name left middle
}
foreach name {xin_n_b xin_p_b} {
    bridge $name left
    strip_tap $name right middle
}
gate_tap xin_p_a middle lower
gate_tap xin_p_b middle lower
gate_tap xin_n_a upper upper
gate_tap xin_n_b upper upper
body_tap xdummy_left ul upper
body_tap xdummy_right ur upper

# nulling resistor, two strips in series joined at the top
set resistor_x [expr {$driver_right + 1.2}]
set resistor_y 3.0
device xnulling rppd $resistor_x $resistor_y w 1 l 20 nx 2 bar 0 guard 1
lassign [pin xnulling R1_0] x1 y1
lassign [pin xnulling R1_1] x2
rect metal2 [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y1 + 0.18}]
lassign [pin xnulling B] x y
body_via $x $y
tap rail vssa $x $y metal2 0.15

# second leaves the lower left head for a stub up to its track
lassign [pin xnulling R2_0] x head_y
set second_x [expr {$driver_right + 0.7}]
rect metal2 [expr {$second_x - 0.1}] [expr {$head_y - 0.18}] [expr {$x + 0.18}] [expr {$head_y + 0.18}]
tap middle second $second_x $head_y

# miller runs from the lower right head to the top plate on TopMetal1
lassign [pin xnulling R2_1] x head_y
lassign [outline xnulling] - - resistor_right -
set stack_x [expr {$resistor_right + 0.8}]
rect metal2 [expr {$x - 0.18}] [expr {$head_y - 0.18}] [expr {$stack_x + 0.1}] [expr {$head_y + 0.18}]
top_stack $stack_x $head_y

# Miller capacitor, its bottom plate on out
set out_x [expr {$stack_x + 1.0}]
set capacitor_x [expr {$out_x + 1.2}]
lassign [device xmiller cap_cmim $capacitor_x 1.0 w $miller_size l $miller_size] cx1 cy1 cx2 cy2
rect metal6 [expr {$stack_x - 0.82}] [expr {$head_y - 0.82}] [expr {$cx1 + 0.9}] [expr {$head_y + 0.82}]
set tab_y [expr {($cy1 + $cy2) / 2.0}]
rect metal5 [expr {$out_x - 0.5}] [expr {$tab_y - 0.5}] [expr {$cx1 + 0.1}] [expr {$tab_y + 0.5}]
square via4 $out_x $tab_y 0.1
riser out $out_x bottom

# bias, tails and output sources in one vdda row, the sources over the capacitor
set pmos_y [channel upper [expr {$pair_y + 11.18}] {out vdda tail ib sleepb}]
foreach net {vdda ib sleepb} {
    to_edge upper $net
}
set row [list [list xsleep_sources $pmos 1 1 {ib sleepb vdda vdda}] \
    [list xtail1 $pmos 2 4 {tail ib vdda vdda}] \
    [list xbias $pmos 2 4 {vdda ib ib vdda}] \
    [list xtail2 $pmos 2 4 {tail ib vdda vdda}]]
foreach index {1 2 3 4 5} {
    set nets [expr {$index % 2 ? {vdda ib out vdda} : {out ib vdda vdda}}]
    lappend row [list xsource$index $pmos 2 4 $nets]
}
# the row's well ends 0.77 um past its last outline, level with the capacitor
set row_width [expr {2.4 + 0.6 + 8 * 5.4}]
place_outward $row [expr {$cx2 - 0.77 - $row_width}] $pmos_y 1
foreach {name side} {xsleep_sources right xtail1 right xbias left xtail2 right
    xsource1 left xsource2 right xsource3 left xsource4 right xsource5 left} {
    bridge $name $side
    gate_tap $name upper lower
    strip_tap $name [expr {$side eq "left" ? "right" : "left"}] upper
}
body_tap xsleep_sources ll upper
body_tap xsource5 lr upper

# wiring and ports

route

# ports in the schematic's order
foreach {net channel} {inp middle out - ib upper sleep middle sleepb upper vdda upper vssa rail} {
    if {$net eq "out"} {
        port_label out metal4 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] 0.3
        continue
    }
    set ty [dict get $track_y $channel $net]
    set half [half_width $net]
    port_label $net metal3 0 [expr {$ty - $half}] 0.5 [expr {$ty + $half}]
}

write_top
