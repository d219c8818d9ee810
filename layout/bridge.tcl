set top bridge
source layout/place.tcl

# wiring helpers

proc via23 {x y} {
    square via2 $x $y 0.1
    square metal3 $x $y 0.2
    square via3 $x $y 0.1
}

# metal2 up to TopMetal1
proc top_stack {x y} {
    via23 $x $y
    square metal4 $x $y 0.2
    square via4 $x $y 0.1
    square metal5 $x $y 0.31
    square via5 $x $y 0.31
}

# switches

# Places a device with one of its labelled terminals at x y.
proc place_at {name generator label x y args} {
    global devices
    device $name $generator 0 0 {*}$args
    lassign [pin $name $label] px py
    set dx [snap [expr {$x - $px}]]
    set dy [snap [expr {$y - $py}]]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]
    select clear
    lassign [outline $name] x1 y1 x2 y2
    dict set devices $name outline [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    dict for {key position} [dict get $devices $name pins] {
        lassign $position px py
        dict set devices $name pins $key [list [expr {$px + $dx}] [expr {$py + $dy}]]
    }
}

# The 0.3 um switches are drawn without a guard ring and with one gate
# contact and no gate via, because the generator's ring and gate pads at
# this width break the metal1 and metal2 spacing. Their gate leaves on
# metal1 to a via of its own, and the wells and substrate get separate ties.
proc narrow_switch {name generator x y gate length} {
    global gate_side
    set gate_side($name) $gate
    set contacts [expr {$gate eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    place_at $name $generator D $x $y w 0.3 l $length nf 1 guard 0 viagate 0 {*}$contacts
}

proc ringed_switch {name x y width length} {
    global gate_side
    set gate_side($name) up
    place_at $name sg13_hv_nmos D $x $y w $width l $length nf 1 guard 1
    if {$length < 1} {
        lassign [pin $name G] gx gy
        set y [expr {2 * $y - $gy}]
        rect metal2 [expr {$gx - 0.115}] [expr {$y - 0.55}] [expr {$gx + 0.115}] [expr {$y + 0.1}]
    }
}

proc side {name} {
    return [expr {$::gate_side($name) eq "up" ? 1 : -1}]
}

# start of the metal2 gate wire: the pad of a ringed switch, or a via
# 0.35 um beyond the contact of a narrow one
proc gate_via {name} {
    lassign [pin $name G] x y
    if {[dict get $::devices $name params guard]} {
        return [list $x $y]
    }
    set via_y [expr {$y + [side $name] * 0.35}]
    vline metal1 $x $y [expr {$via_y + [side $name] * 0.15}] 0.3
    square via1 $x $via_y 0.1
    return [list $x $via_y]
}

proc gate_stub {name track_y} {
    lassign [gate_via $name] x y
    vline metal2 $x [expr {$y - [side $name] * 0.15}] [expr {$track_y + [side $name] * 0.15}] 0.2
    square via2 $x $track_y 0.1
    return $x
}

# A 0.3 um strip carries less metal1 than the minimum area, so it is
# lengthened away from the gate, or toward the ring where both gate ends
# have contacts.
proc strip_metal1 {name label} {
    lassign [pin $name $label] x y
    if {[dict get $::devices $name params guard]} {
        lassign [outline $name] x1 - x2 -
        set out [expr {$x > ($x1 + $x2) / 2.0 ? 1 : -1}]
        rect metal1 [expr {$x - $out * 0.05}] [expr {$y - 0.15}] [expr {$x + $out * 0.25}] [expr {$y + 0.15}]
        return
    }
    set end [expr {$y - [side $name] * 0.225}]
    rect metal1 [expr {$x - 0.15}] [expr {$y + [side $name] * 0.105}] [expr {$x + 0.15}] $end
}

# well tie right of a pmos source, strapped to it
proc well_tie {name} {
    lassign [pin $name S] x y
    box values [snap [expr {$x + 0.53}]] [snap [expr {$y - 0.08}]] [snap [expr {$x + 0.83}]] [snap [expr {$y + 0.08}]]
    paint hvnsc
    box grow c 0.07
    paint hvnsd
    hline metal1 $y $x [expr {$x + 0.88}] 0.2
    lassign [outline $name] x1 y1 - y2
    rect nwell $x1 $y1 [expr {$x + 0.9 + 0.62}] $y2
}

# ring corner to a metal2 line running left, past the via
proc ring_tap {x y end} {
    body_via $x $y
    hline metal2 $y [expr {$x + 0.15}] $end 0.2
}

load bridge

# The ports facing the core sit at the heights of the core's left edge, so
# the two cells abut without a run between them.
set edge 0.0
set port_y(vssa) 0.6
set port_y(vctrl) 1.4
set port_y(vdda) 2.2
set port_y(vinit) 3.8
set port_y(fine) -3.845
set port_y(coarse) -10.21

set column -7.35
set joint_x [expr {$column + 5.0}]
set fine_y -4.4
set coarse_y -8.5
set fine_up_y [expr {$fine_y + 1.64}]
set coarse_up_y [expr {$coarse_y - 2.68}]
set strap_y -6.05

set track_y(pre_upb) -0.1
set track_y(pre_up) -0.8
set track_y(vreset) -1.8
set track_y(share) -5.7
set track_y(pre_dn) -6.4
set track_y(gear) -7.1
set track_y(pre_upb_low) [expr {$coarse_up_y - 1.2}]
set track_y(vdda_low) [expr {$coarse_up_y - 1.9}]

set trunk_x(vssa) [expr {$column - 0.8}]
set trunk_x(vdda) [expr {$column - 1.6}]
set trunk_x(pre_upb) [expr {$column - 2.4}]
set left_edge [expr {$column - 3.0}]

# coarse row, gates up
ringed_switch xgear [expr {$column + 0.51}] $coarse_y 1 1
ringed_switch xshare_coarse [expr {$column + 2.91}] $coarse_y 1 0.45
narrow_switch xdown_coarse sg13_hv_nmos $joint_x $coarse_y up 0.45

# fine row, gates down
# The two switches share the fine diffusion, and the pull-down sits over
# the coarse one so that pre_dn rises straight between them.
narrow_switch xshare_fine sg13_hv_nmos [expr {$joint_x - 0.83}] $fine_y down 0.45
narrow_switch xdown_fine sg13_hv_nmos $joint_x $fine_y down 0.45

# precharge pmos over the fine joint and under the coarse joint
# Their wells keep 0.67 um from the nmos diffusion and rings (NW.d1 and NW.f1
# ask 0.62).
narrow_switch xup_fine sg13_hv_pmos $joint_x $fine_up_y up 0.4
narrow_switch xup_coarse sg13_hv_pmos $joint_x $coarse_up_y down 0.4

# reset switch above the vctrl jog, its vctrl strip under the vctrl trunk
ringed_switch xreset [expr {$column + 0.51}] -3.35 0.3 1

foreach {name label} {xshare_fine D xdown_fine D xdown_fine S xdown_coarse D
        xdown_coarse S xup_fine D xup_coarse D xreset D xreset S} {
    strip_metal1 $name $label
}

# fine node
# The shared strip rises straight into the pmos drain and the TopMetal1
# stack, because every fF on fine moves the calibration step.
vline metal2 $joint_x $fine_y $fine_up_y 0.2
top_stack $joint_x $port_y(fine)
rect metal6 [expr {$joint_x - 0.82}] [expr {$port_y(fine) - 0.82}] $edge [expr {$port_y(fine) + 0.82}]

# coarse node and middle

lassign [pin xshare_coarse S] x y
hline metal2 $y [expr {$x - 0.1}] [expr {$joint_x + 0.1}] 0.29
vline metal2 $joint_x $coarse_up_y $coarse_y 0.2
top_stack $joint_x $port_y(coarse)
rect metal6 [expr {$joint_x - 0.82}] [expr {$port_y(coarse) - 0.82}] $edge [expr {$port_y(coarse) + 0.82}]

lassign [pin xgear S] x1 y
lassign [pin xshare_coarse D] x2
hline metal2 $y [expr {$x1 - 0.1}] [expr {$x2 + 0.1}] 0.29

# vctrl
# The trunk runs on metal4 with the vssa trunk beside it, and only crosses
# the switched tracks. It steps 0.05 um off the drain strips to clear the
# ringed gate pads.

set vctrl_x [expr {$column + 0.46}]
rect metal2 [expr {$vctrl_x - 0.1}] [expr {$coarse_y - 0.2}] [expr {$vctrl_x + 0.1}] [expr {$coarse_y + 0.2}]
via23 $vctrl_x $coarse_y
lassign [pin xshare_fine D] x
hline metal2 $fine_y [expr {$vctrl_x - 0.1}] [expr {$x + 0.1}] 0.29
via23 $vctrl_x $fine_y
lassign [pin xreset D] - reset_y
vline metal2 $vctrl_x $fine_y [expr {$reset_y + 0.1}] 0.2
vline metal4 $vctrl_x [expr {$coarse_y - 0.2}] [expr {$port_y(vctrl) + 0.15}] 0.3
square via3 $vctrl_x $port_y(vctrl) 0.1
hline metal3 $port_y(vctrl) [expr {$vctrl_x - 0.2}] $edge

# vinit

lassign [pin xreset S] x y
set x [expr {$x + 0.05}]
vline metal2 $x $y [expr {$port_y(vinit) + 0.15}] 0.2
square via2 $x $port_y(vinit) 0.1
hline metal3 $port_y(vinit) [expr {$x - 0.2}] $edge

# vssa
# A substrate tie across the channel takes both pull-down sources and the
# bodies of the narrow nmos.

set x [expr {[lindex [pin xdown_fine S] 0] + 0.05}]
vline metal2 $x $fine_y $coarse_y 0.2
box values [snap [expr {$column + 3.0}]] [snap [expr {$strap_y - 0.08}]] [snap [expr {$x + 0.1}]] [snap [expr {$strap_y + 0.08}]]
sg13g2::hvsubconn_draw
hline metal1 $strap_y [expr {$trunk_x(vssa) - 0.15}] [expr {$x + 0.15}]
square via1 $x $strap_y 0.1
square via1 $trunk_x(vssa) $strap_y 0.1

lassign [outline xgear] x y
ring_tap $x $y [expr {$trunk_x(vssa) - 0.15}]
via23 $trunk_x(vssa) $y
set vssa_low $y

lassign [outline xreset] x - - y
ring_tap $x $y [expr {$trunk_x(vssa) - 0.15}]
via23 $trunk_x(vssa) $y

vline metal2 $trunk_x(vssa) [expr {$vssa_low - 0.1}] [expr {$y + 0.1}] 0.2
vline metal4 $trunk_x(vssa) [expr {$vssa_low - 0.2}] [expr {$port_y(vssa) + 0.15}] 0.3
square via3 $trunk_x(vssa) $port_y(vssa) 0.1
hline metal3 $port_y(vssa) [expr {$trunk_x(vssa) - 0.2}] $edge

# vdda
# Each pmos source strip carries the supply, stepped 0.05 um clear of the
# gate via.

well_tie xup_fine
lassign [pin xup_fine S] x y
set x [expr {$x + 0.05}]
vline metal2 $x $y [expr {$port_y(vdda) + 0.15}] 0.2
square via2 $x $port_y(vdda) 0.1

well_tie xup_coarse
lassign [pin xup_coarse S] x y
set x [expr {$x + 0.05}]
vline metal2 $x $y [expr {$track_y(vdda_low) - 0.15}] 0.2
square via2 $x $track_y(vdda_low) 0.1
hline metal3 $track_y(vdda_low) [expr {$trunk_x(vdda) - 0.2}] [expr {$x + 0.2}]
square via3 $trunk_x(vdda) $track_y(vdda_low) 0.1

vline metal4 $trunk_x(vdda) [expr {$track_y(vdda_low) - 0.15}] [expr {$port_y(vdda) + 0.15}] 0.3
square via3 $trunk_x(vdda) $port_y(vdda) 0.1
hline metal3 $port_y(vdda) [expr {$trunk_x(vdda) - 0.2}] $edge

# gates

set x [gate_stub xup_fine $track_y(pre_upb)]
hline metal3 $track_y(pre_upb) $left_edge [expr {$x + 0.2}]
set x [gate_stub xup_coarse $track_y(pre_upb_low)]
hline metal3 $track_y(pre_upb_low) [expr {$trunk_x(pre_upb) - 0.2}] [expr {$x + 0.2}]
vline metal4 $trunk_x(pre_upb) [expr {$track_y(pre_upb_low) - 0.15}] [expr {$track_y(pre_upb) + 0.15}] 0.3
square via3 $trunk_x(pre_upb) $track_y(pre_upb) 0.1
square via3 $trunk_x(pre_upb) $track_y(pre_upb_low) 0.1

set x [gate_stub xreset $track_y(vreset)]
hline metal3 $track_y(vreset) $left_edge [expr {$x + 0.2}]

set x [gate_stub xshare_fine $track_y(share)]
gate_stub xshare_coarse $track_y(share)
hline metal3 $track_y(share) $left_edge [expr {$x + 0.2}]

# both pull-downs share one riser
lassign [gate_via xdown_fine] x y1
lassign [gate_via xdown_coarse] - y2
vline metal2 $x [expr {$y1 + 0.15}] [expr {$y2 - 0.15}] 0.2
square via2 $x $track_y(pre_dn) 0.1
hline metal3 $track_y(pre_dn) $left_edge [expr {$x + 0.2}]

set x [gate_stub xgear $track_y(gear)]
hline metal3 $track_y(gear) $left_edge [expr {$x + 0.2}]

# ports

foreach net {vssa vctrl vdda vinit} {
    set y $port_y($net)
    port_label $net metal3 [expr {$edge - 0.3}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}
foreach net {fine coarse} {
    set y $port_y($net)
    port_label $net metal6 [expr {$edge - 0.5}] [expr {$y - 0.82}] $edge [expr {$y + 0.82}]
}

# pre_up drives nothing here, so it ends on a stub of its own
hline metal3 $track_y(pre_up) $left_edge [expr {$left_edge + 0.5}]

foreach net {pre_upb pre_up vreset share pre_dn gear} {
    set y $track_y($net)
    port_label $net metal3 $left_edge [expr {$y - 0.15}] [expr {$left_edge + 0.3}] [expr {$y + 0.15}]
}

write_top
