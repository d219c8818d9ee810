set top comparator
source layout/rows.tcl
source layout/place.tcl

# vref decoupling, side of the square in um
set mim_size 25.8

set pitch 0.7
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set supply_nets {vssa vdda dvdd}

# pairs whose total wire length, tracks and stubs, is made equal
# The latch pair is left out, because its crossing loads the two nets unequally
# at equal length. It is matched with a track extension instead.
set balanced {{prep pren} {drain_p drain_n} {setp setn}}

# local ties

# metal2 across a shared ring edge, from the right strip of one device to
# the left strip of its neighbour
proc jumper {left right} {
    lassign [strip $left right] xa ya ha
    lassign [strip $right left] xb yb hb
    set low [expr {max($ya - $ha, $yb - $hb) + 0.05}]
    set high [expr {min($ya + $ha, $yb + $hb) - 0.05}]
    set middle [expr {($low + $high) / 2.0}]
    set reach [expr {min(0.18, ($high - $low) / 2.0)}]
    rect metal2 [expr {$xa - 0.1}] [expr {$middle - $reach}] [expr {$xb + 0.1}] [expr {$middle + $reach}]
}

# crossings

# Two nets change tracks at the axis, so that each runs on the lower track
# on its own side and the two see mirrored neighbours. The first crosses on
# metal4, the second steps on metal3.
proc twist {channel first second} {
    global track_y axis waypoints vias crossings
    set low [dict get $track_y $channel $first:l]
    set high [dict get $track_y $channel $first:r]
    set xa [expr {$axis - 0.75}]
    set xb [expr {$axis + 0.75}]
    lappend waypoints [list $channel $first:l $xa] [list $channel $first:r $xb] \
        [list $channel $second:l $axis] [list $channel $second:r $axis]
    rect metal4 [expr {$xa - 0.15}] [expr {$low - 0.15}] [expr {$xa + 0.15}] [expr {$high + 0.15}]
    rect metal4 [expr {$xa - 0.15}] [expr {$high - 0.15}] [expr {$xb + 0.15}] [expr {$high + 0.15}]
    lappend vias [list via3 $xa $low] [list via3 $xb $high]
    rect metal3 [expr {$axis - 0.15}] [expr {$low - 0.15}] [expr {$axis + 0.15}] [expr {$high + 0.15}]
    dict set crossings $first [expr {$high - $low + $xb - $xa}]
    dict set crossings $second [expr {$high - $low}]
}

# a track lengthened at its outer end by a fixed amount
proc extend {channel segment length} {
    global extensions
    dict set extensions [list $channel $segment] $length
}

load comparator

# floorplan
# The pair, the StrongARM and its latch are mirrored about one vertical axis.
# The capacitor sits left of the pair, over the tail and bias devices.

set mim_outline [expr {$mim_size + 1.2}]
set pair_unit [expr {2.5 + 1.4}]
set load_length [expr {30 + 1.4}]
set axis [expr {max(0.5 + $mim_outline + 2.5 + 3 * $pair_unit, $load_length + 0.5)}]

# vssa rail and loads
# The loads abut left of the axis where the capacitor leaves room. Each is
# tapped on its gate pad at the same distance from the axis.

set y [channel rail -0.4 {vssa}]
to_edge rail vssa left
to_edge rail vssa right
set load_y 1.6
set joint [expr {0.5 + $load_length}]
mos xnload_p $nmos 1 30 0.5 $load_y {vssa prep prep vssa}
mos xnload_n $nmos 1 30 $joint $load_y {pren pren vssa vssa}
set right_edge [expr {$joint + $load_length + 0.5}]
bridge xnload_p left
bridge xnload_n right
diode xnload_p right
diode xnload_n left
body_tap xnload_p ll rail
body_tap xnload_n lr rail
body_tap xnload_n ll rail
lassign [pin xnload_p G] - load_gate_y
set load_tap [expr {max(3.0, $axis - $joint + 1.0, $joint + 1.0 - $axis)}]
tap inputs prep [expr {$axis - $load_tap}] $load_gate_y
tap inputs pren [expr {$axis + $load_tap}] $load_gate_y
set y [expr {$load_y + 2.18}]

# input pair, ABBA between dummies, in its own well at tail

set pair_y [channel inputs $y {inp inn pren prep}]
set x [expr {$axis - 3 * $pair_unit}]
place_outward [list \
    [list xdummy_left $pmos 10 2.5 {tail tail tail tail}] \
    [list xpin_p_a $pmos 10 2.5 {prep inp tail tail}] \
    [list xpin_n_a $pmos 10 2.5 {pren inn tail tail}] \
    [list xpin_n_b $pmos 10 2.5 {tail inn pren tail}] \
    [list xpin_p_b $pmos 10 2.5 {tail inp prep tail}] \
    [list xdummy_right $pmos 10 2.5 {tail tail tail tail}]] $x $pair_y 1
dummy xdummy_left
dummy xdummy_right
foreach name {xpin_p_a xpin_n_a} {
    bridge $name right
    gate_tap $name inputs lower
    strip_tap $name left inputs
    strip_tap $name left preamp
}
foreach name {xpin_n_b xpin_p_b} {
    bridge $name left
    gate_tap $name inputs lower
    strip_tap $name right inputs
    strip_tap $name right preamp
}
body_tap xdummy_left ul preamp
set pair_top [expr {$pair_y + 10 + 1.18}]

# tail and bias, top aligned with the pair in a vdda well

set bias_y [expr {$pair_top - 3.18}]
set x [expr {$axis - 3 * $pair_unit - 3.6}]
place_outward [list \
    [list xptail1 $pmos 2 4 {vdda ib tail vdda}] \
    [list xpbias $pmos 2 4 {ib ib vdda vdda}] \
    [list xptail2 $pmos 2 4 {tail ib vdda vdda}]] $x $bias_y -1
bridge xptail1 left
bridge xpbias right
bridge xptail2 right
strip_tap xptail1 right preamp
strip_tap xpbias left preamp
strip_tap xptail2 left preamp
foreach name {xptail1 xpbias xptail2} {
    gate_tap $name preamp upper
}
body_tap xptail2 ul preamp
to_edge preamp ib left
lassign [outline xptail2] bias_left

# vref capacitor
# The top plate leaves through the lower edge near the pair and drops to the
# inn track. The bottom plate reaches the vssa riser through a metal5 tab.

set mim_x [expr {$axis - 3 * $pair_unit - 2.5 - $mim_outline}]
lassign [device xcvref cap_cmim $mim_x $pair_y w $mim_size l $mim_size] mx1 my1 mx2 my2
set feed_x [expr {$mx2 - 2.0}]
set feed_via [expr {$my1 - 2.0}]
rect metal6 [expr {$feed_x - 0.82}] [expr {$my1 + 0.9}] [expr {$feed_x + 0.82}] [expr {$feed_via - 0.82}]
square via5 $feed_x $feed_via 0.31
rect metal5 [expr {$feed_x - 0.6}] [expr {$feed_via - 1.4}] [expr {$feed_x + 0.6}] [expr {$feed_via + 0.6}]
square via4 $feed_x [expr {$feed_via - 1.1}] 0.1
tap inputs inn $feed_x [expr {$feed_via - 1.1}] metal4 0.15
set vssa_x [expr {$mx2 + 1.2}]
rect metal5 [expr {$mx2 - 0.1}] [expr {$my1 + 1.0}] [expr {$vssa_x + 0.5}] [expr {$my1 + 2.0}]
square via4 $vssa_x [expr {$my1 + 1.5}] 0.1

# strongarm and nmos logic

set strongarm_y [channel preamp $pair_top {{pren tail} {prep ib} {vssa vdda}}]
place_outward [list \
    [list xntail_a $nmos 2 0.45 {common strobe vssa vssa}] \
    [list xnsa_p $nmos 4 1 {drain_p prep common vssa}] \
    [list xnlatch_p $nmos 1 1 {latp latn drain_p vssa}] \
    [list xnbuf_p $nmos 1 0.45 {setp latp vssa vssa}] \
    [list xnnor_qb1 $nmos 0.5 0.45 {holdb setp vssa vssa}] \
    [list xnnor_qb2 $nmos 0.5 0.45 {vssa hold holdb vssa}]] $axis $strongarm_y -1
place_outward [list \
    [list xntail_b $nmos 2 0.45 {vssa strobe common vssa}] \
    [list xnsa_n $nmos 4 1 {common pren drain_n vssa}] \
    [list xnlatch_n $nmos 1 1 {drain_n latp latn vssa}] \
    [list xnbuf_n $nmos 1 0.45 {vssa latn setn vssa}] \
    [list xnnor_q1 $nmos 0.5 0.45 {vssa setn hold vssa}] \
    [list xnnor_q2 $nmos 0.5 0.45 {hold holdb vssa vssa}] \
    [list xnout $nmos 1 0.45 {vssa holdb decision vssa}]] $axis $strongarm_y 1

bridge xntail_a right
bridge xntail_b left
jumper xnsa_p xntail_a
jumper xntail_b xnsa_n
jumper xnlatch_p xnsa_p
jumper xnsa_n xnlatch_n
jumper xnnor_qb2 xnnor_qb1
jumper xnnor_q1 xnnor_q2
foreach {name side} {xnbuf_p right xnnor_qb1 right xnnor_qb2 left
    xnbuf_n left xnnor_q1 left xnnor_q2 right xnout left} {
    bridge $name $side
}
gate_tap xnsa_p preamp lower -0.25
gate_tap xnsa_n preamp lower 0.25
foreach name {xntail_a xntail_b xnlatch_p xnlatch_n xnbuf_p xnbuf_n
    xnnor_qb1 xnnor_qb2 xnnor_q1 xnnor_q2 xnout} {
    gate_tap $name switched upper
}
foreach {name side} {xntail_a left xntail_b right xnlatch_p left xnlatch_p right
    xnlatch_n right xnlatch_n left xnbuf_p left xnbuf_n right xnnor_qb1 left
    xnnor_q1 right xnout right} {
    strip_tap $name $side switched
}
foreach {name corner} {xnnor_qb2 ll xnlatch_p ll xnlatch_n lr xnout lr} {
    body_tap $name $corner preamp
}
set strongarm_top [expr {$strongarm_y + 4 + 1.18}]

# pmos row: latch, resets, buffers and nor latch in one vdda well
# The series nor pmos sit with the hold side inward, so that the cross-coupled
# stubs of both rows clear each other.
# The latch tracks lie lowest, so that the reset drain stubs beside the axis
# end above the crossing rather than passing through it.

set pmos_y [channel switched $strongarm_top {{latp:l latn:r} {latn:l latp:r}
    {drain_p drain_n} {setp common setn decision} strobe hold holdb}]
twist switched latp latn
# latn runs 1.7 um past its last tap to match the substrate load of the latp
# crossing; each um moves the trip point by about 0.2 mV
extend switched latn:l 1.7
place_outward [list \
    [list xpreset_dp $pmos 0.5 0.45 {vdda strobe drain_p vdda}] \
    [list xplatch_p $pmos 1 1 {latp latn vdda vdda}] \
    [list xpreset_p $pmos 0.5 0.45 {vdda strobe latp vdda}] \
    [list xpbuf_p $pmos 0.5 0.45 {setp latp vdda vdda}] \
    [list xpnor_qb2 $pmos 1 0.45 {nor_qb hold holdb vdda}] \
    [list xpnor_qb1 $pmos 1 0.45 {vdda setp nor_qb vdda}]] $axis $pmos_y -1
place_outward [list \
    [list xpreset_dn $pmos 0.5 0.45 {drain_n strobe vdda vdda}] \
    [list xplatch_n $pmos 1 1 {vdda latp latn vdda}] \
    [list xpreset_n $pmos 0.5 0.45 {latn strobe vdda vdda}] \
    [list xpbuf_n $pmos 0.5 0.45 {vdda latn setn vdda}] \
    [list xpnor_q2 $pmos 1 0.45 {hold holdb nor_q vdda}] \
    [list xpnor_q1 $pmos 1 0.45 {nor_q setn vdda vdda}]] $axis $pmos_y 1
foreach {name side} {xpreset_dp left xplatch_p right xpreset_p left xpbuf_p right
    xpnor_qb1 left xpreset_dn right xplatch_n left xpreset_n right xpbuf_n left
    xpnor_q1 right} {
    bridge $name $side
}
jumper xpreset_p xplatch_p
jumper xplatch_n xpreset_n
jumper xpnor_qb1 xpnor_qb2
jumper xpnor_q2 xpnor_q1
foreach name {xpreset_dp xplatch_p xpreset_p xpbuf_p xpnor_qb1 xpnor_qb2
    xpreset_dn xplatch_n xpreset_n xpbuf_n xpnor_q2 xpnor_q1} {
    gate_tap $name switched lower
}
foreach {name side} {xpreset_dp right xplatch_p left xpbuf_p left xpnor_qb2 right
    xpreset_dn left xplatch_n right xpbuf_n right xpnor_q2 left} {
    strip_tap $name $side switched
}
body_tap xpnor_qb1 ul supplies
body_tap xpnor_q1 ur supplies
lassign [outline xpnor_qb1] x1
lassign [outline xpnor_q1] - - x2
rect nwell [expr {$x1 - 0.77}] [expr {$pmos_y - 0.77}] [expr {$x2 + 0.77}] [expr {$pmos_y + 2.18 + 0.77}]

# output inverter pmos in its own dvdd well
lassign [outline xpnor_q1] - - x -
set x [expr {$x + 3.6}]
mos xpout $pmos 2 0.45 $x $pmos_y {dvdd holdb decision dvdd}
bridge xpout left
gate_tap xpout switched lower
strip_tap xpout right switched
body_tap xpout ur supplies
lassign [outline xpout] - - x2
set right_edge [expr {max($right_edge, $x2 + 1.0)}]
set pmos_top [expr {$pmos_y + 2 + 1.18}]

set top_edge [channel supplies $pmos_top {vdda dvdd}]
to_edge supplies vdda right
to_edge supplies dvdd right

# wiring and ports

riser inp [expr {$axis - 7.4}] bottom
riser inn [expr {$axis - 9.0}] bottom
riser vssa $vssa_x
riser vdda [expr {$bias_left - 0.8}]
riser strobe $axis top
lassign [outline xpout] x1
riser decision [expr {$x1 - 0.4}] top
route report

port_label vssa metal3 0 0.4 0.5 0.8
port_label ib metal3 0 [expr {[dict get $track_y preamp ib] - 0.15}] \
    0.5 [expr {[dict get $track_y preamp ib] + 0.15}]
foreach net {vdda dvdd} {
    set ty [dict get $track_y supplies $net]
    port_label $net metal3 [expr {$right_edge - 0.5}] [expr {$ty - 0.2}] $right_edge [expr {$ty + 0.2}]
}

write_top
