set top bias
source layout/rows.tcl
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

# pins

# a metal2 line from a terminal up to the top edge, where it is the pin
proc lead {net x y} {
    global leads
    lappend leads [list $net $x $y]
}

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
        mos $name $nmos $copy_width $copy_length $x $copy_y {vssa vssa vssa vssa}
        dummy $name
    } else {
        mos $name $nmos $copy_width $copy_length $x $copy_y [list [dict get $drains $name] reference vssa vssa]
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
        mos $name $nmos $switch_width $switch_length $x $switch_y {vssa vssa vssa vssa}
        dummy $name
    } else {
        mos $name $nmos $switch_width $switch_length $x $switch_y \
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
mos xpull $nmos $pull_width $pull_length [expr {$x + 1.5}] $switch_y {reference sleep vssa vssa}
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
riser vssa $vssa_x top
lassign [outline xs4] - - x1
lassign [outline xdummy_switch_right] x2
riser sleepb [expr {($x1 + $x2) / 2.0}] top
route

# Nothing inside draws on vdda, but the schematic has it as a port, so it gets
# a stub of its own for the level above.
set x [expr {$vssa_x + 1.0}]
rect metal4 [expr {$x - 0.2}] [expr {$top_edge - 1.0}] [expr {$x + 0.2}] $top_edge
port_label vdda metal4 [expr {$x - 0.2}] [expr {$top_edge - 0.3}] [expr {$x + 0.2}] $top_edge

write_top
