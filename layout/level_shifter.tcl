set top level_shifter
source layout/place.tcl

# The tile is placed once per sequencer output, side by side, so only the rails reach the
# left and right edges. Every N-well stays 0.9 um inside the edge, which keeps
# 1.8 um of P-well (NW.b1) between the dvdd and vdda wells of neighboring
# tiles whichever way they meet.

set center 4.91
set width 8.98

# rows, bottom to top
# NMOS and PMOS rows keep 1.6 um between outlines, because the substrate tie
# of an HV guard ring needs 0.62 um to the N-well (NW.f1).
set dvdd_y 0.8
set buffer_pmos_y 2.0
set middle_y 5.68
set drive_y 6.28
set buffer_nmos_y 6.78
set vssa_y 9.7
set pulldown_y 10.4
set nodea_y 16.05
set nodeb_y 16.65
set load_y 17.18
set output_pmos_y 19.46
set vdda_y 23.4
set height 24.1

# wiring helpers

proc metal2_line {x y1 y2 {half 0.1}} {
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc track {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# Drain and source stubs step 0.05 um outward, clear of the gate pads.
proc strip_x {name label} {
    lassign [outline $name] x1 - x2
    lassign [pin $name $label] x
    set middle [expr {($x1 + $x2) / 2.0}]
    return [expr {$x < $middle ? $x - 0.05 : $x + 0.05}]
}

proc gate_pad {name end} {
    lassign [pin $name G] x y
    if {$end eq "lower"} {
        lassign [pin $name D] - channel_y
        set y [expr {2 * $channel_y - $y}]
    }
    return [list $x $y]
}

# metal2 from a point to a via2 on the metal3 at y
proc drop {x from y} {
    set end [expr {$y > $from ? $y + 0.15 : $y - 0.15}]
    metal2_line $x $from $end
    square via2 $x $y 0.1
}

proc strip_drop {name label y} {
    set x [strip_x $name $label]
    drop $x [lindex [pin $name $label] 1] $y
    return $x
}

proc gate_drop {name end y {x ""}} {
    lassign [gate_pad $name $end] pad_x pad_y
    if {$x eq ""} {
        set x $pad_x
    }
    drop $x $pad_y $y
    return $x
}

# body via at a guard ring corner, with its stub to a rail
proc body_drop {x y rail} {
    body_via $x $y
    set start [expr {$rail < $y ? $y + 0.15 : $y - 0.15}]
    drop $x $start $rail
}

proc rail {net y} {
    global width
    rect metal3 0 [expr {$y - 0.4}] $width [expr {$y + 0.4}]
    port_label $net metal3 0 [expr {$y - 0.4}] 0.5 [expr {$y + 0.4}]
}

load level_shifter

# input buffer and complement
# Each inverter is a column, pmos below nmos, with the gate and drain joined
# straight up. The columns sit 0.46 um left of the center line so that the
# drive and inb drains rise straight into the pull-down gates.

set buffer_x [expr {$center - 3.235}]
set columns {
    {xpbuf_first xnbuf_first}
    {xpbuf_second xnbuf_second}
    {xpinv xninv}
}
set x $buffer_x
foreach column $columns {
    lassign $column pmos nmos
    device $pmos sg13_hv_pmos $x $buffer_pmos_y w 2 l 0.45 nf 1 guard 1
    device $nmos sg13_hv_nmos $x $buffer_nmos_y w 1 l 0.45 nf 1 guard 1
    set x [expr {$x + 1.85}]
}
set buffer_right $x

foreach column $columns {
    lassign $column pmos nmos
    lassign [gate_pad $pmos upper] gate_x from
    lassign [gate_pad $nmos lower] - to
    metal2_line $gate_x $from $to 0.115
    set drain_x [strip_x $pmos D]
    metal2_line $drain_x [lindex [pin $pmos D] 1] [lindex [pin $nmos D] 1]
    strip_drop $pmos S $dvdd_y
    set column_source($nmos) [strip_drop $nmos S $vssa_y]
    upper_gate_pad $nmos
    set column_gate($pmos) $gate_x
    set column_drain($pmos) $drain_x
}
lower_gate_pad xpbuf_second
lower_gate_pad xpinv

body_drop $buffer_x $buffer_pmos_y $dvdd_y
body_drop $buffer_right $buffer_pmos_y $dvdd_y
body_drop $buffer_x [lindex [outline xnbuf_first] 3] $vssa_y

# in from the bottom edge
lassign [gate_pad xpbuf_first lower] in_x in_top
metal2_line $in_x 0 $in_top 0.115
port_label in metal2 [expr {$in_x - 0.115}] 0 [expr {$in_x + 0.115}] 0.3

# middle and drive between the columns
foreach {from to y} [list xpbuf_first xpbuf_second $middle_y xpbuf_second xpinv $drive_y] {
    square via2 $column_drain($from) $y 0.1
    square via2 $column_gate($to) $y 0.1
    track $y $column_drain($from) $column_gate($to)
}

# drive and inb up to the pull-down gates
foreach {nmos pulldown} {xnbuf_second xndown_a xninv xndown_b} {
    set rise_x($pulldown) [strip_x $nmos D]
    set rise_y($pulldown) [lindex [pin $nmos D] 1]
}

# cross-coupled stage
# The b half mirrors the a half about the center line. The generator draws
# drain on the left, so the b devices take their outer strip as source.
# The output nmos have no ring of their own, because a smaller ring beside the
# pull-down ring puts two unaligned contact bars on the shared side.

proc mirrored {side a b} {
    return [expr {$side < 0 ? $a : $b}]
}

foreach side {-1 1} {
    set half [mirrored $side a b]
    set suffix [mirrored $side "" b]
    set pulldown_x [expr {$center + ($side < 0 ? -1.85 : 0)}]
    set output_x [expr {$center + ($side < 0 ? -3.43 : 2.3)}]
    set load_x [expr {$center + ($side < 0 ? -2.4 : 0)}]
    device xndown_$half sg13_hv_nmos $pulldown_x $pulldown_y w 4 l 0.45 nf 1 guard 1
    device xnout$suffix sg13_hv_nmos $output_x [expr {$pulldown_y + 3.24}] w 1 l 0.45 nf 1 guard 0
    device xpload_$half sg13_hv_pmos $load_x $load_y w 0.5 l 1 nf 1 guard 1
    device xpout$suffix sg13_hv_pmos $pulldown_x $output_pmos_y w 2 l 0.45 nf 1 guard 1
}

set node_y(a) $nodea_y
set node_y(b) $nodeb_y
foreach side {-1 1} {
    set half [mirrored $side a b]
    set other [mirrored $side b a]
    set suffix [mirrored $side "" b]
    set outer [mirrored $side D S]
    set inner [mirrored $side S D]
    set pulldown xndown_$half
    set output_nmos xnout$suffix
    set output_pmos xpout$suffix
    set load xpload_$half
    set y $node_y($half)

    # gate feed from the buffer
    lassign [gate_pad $pulldown lower] gate_x gate_y
    metal2_line $rise_x($pulldown) $rise_y($pulldown) $gate_y
    upper_gate_pad $pulldown

    # node track between the pull-downs and the loads
    # Each node takes two stubs from below and two from above, so nodea on the
    # lower track and nodeb on the upper one get the same length of wire.
    set ends {}
    lappend ends [strip_drop $pulldown $outer $y]
    lappend ends [gate_drop $output_nmos upper $y]
    set load_strip [strip_drop $load $outer $y]
    lappend ends $load_strip
    set cross_x [expr {$center - $side * 0.91}]
    lappend ends [gate_drop xpload_$other lower $y $cross_x]
    track $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]

    # node on to the output pmos gate, between the load and output rings
    lassign [gate_pad $output_pmos lower] pad_x pad_y
    set jog_y [expr {$output_pmos_y - 0.2}]
    metal2_line $load_strip [lindex [pin $load $outer] 1] [expr {$jog_y + 0.1}]
    rect metal2 $load_strip [expr {$jog_y - 0.1}] $pad_x [expr {$jog_y + 0.1}]
    rect metal2 [expr {$pad_x - 0.115}] [expr {$jog_y - 0.1}] [expr {$pad_x + 0.115}] $pad_y

    # supplies
    strip_drop $pulldown $inner $vssa_y
    strip_drop $output_nmos $inner $vssa_y
    lower_gate_pad $output_nmos
    set supply_x [strip_drop $output_pmos $inner $vdda_y]
    metal2_line $supply_x [lindex [pin $load $inner] 1] $vdda_y
    upper_gate_pad $output_pmos
    lassign [outline $output_pmos] x1 - x2 y2
    body_drop [mirrored $side $x1 $x2] $y2 $vdda_y
    lassign [outline $load] x1 - x2 y2
    body_drop [mirrored $side $x1 $x2] $y2 $vdda_y

    # output up to the top edge
    set net [mirrored $side out outb]
    set out_x [strip_x $output_nmos $outer]
    metal2_line $out_x [lindex [pin $output_nmos $outer] 1] $height
    port_label $net metal2 [expr {$out_x - 0.1}] [expr {$height - 0.3}] [expr {$out_x + 0.1}] $height
    lassign [pin $output_pmos $outer] pmos_x pmos_y
    square via2 $out_x $pmos_y 0.1
    square via2 $pmos_x $pmos_y 0.1
    track $pmos_y $out_x $pmos_x
}

# The pull-down ring's outer corners sit over the buffer source stubs, so
# each stub runs on past the vssa rail to a body via there.
foreach nmos {xnbuf_first xninv} {
    set x $column_source($nmos)
    body_via $x $pulldown_y
    metal2_line $x $vssa_y [expr {$pulldown_y + 0.15}]
}

# rails

rail dvdd $dvdd_y
rail vssa $vssa_y
rail vdda $vdda_y

write_top
