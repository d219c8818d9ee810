set top pendant_ramp
source layout/place.tcl

load $top

# blocks

# Each block is read from its own GDS as read-only, so Magic writes it back
# unchanged, the EXTBlock of the rppd cells included.
gds readonly true
foreach block {core bridge buffer comparator bias level_shifter} {
    gds read $build/$block.gds
}

proc read_pins {block nets} {
    global pins top
    load $block
    foreach net $nets {
        box values -1000 -1000 -1000 -1000
        findlabel $net
        lassign [box values] x1 y1 x2 y2
        if {$x1 == -1000} {
            error "$block has no label $net"
        }
        dict set pins $block $net [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    load $top
}

read_pins core {vssa vctrl vdda ramp vinit step ib_mirror stepb ib_conv init sleep}
read_pins bridge {pre_upb vreset share pre_dn gear}
read_pins buffer {vssa sleep inp vdda ib sleepb out}
read_pins comparator {inn inp strobe decision ib vssa vdda dvdd}
read_pins bias {vssa vdda ib_conv ib_mirror ibias ib_comp ib_buf sleepb sleep}
read_pins level_shifter {in out outb dvdd vssa vdda}

# Instances keep their blocks' orientation, so a pin is its block's label
# moved by the instance's origin.
proc place_block {block name x y} {
    global origin
    box values $x $y $x $y
    getcell $block child 0 0 parent $x $y
    identify $name
    dict set origin $name [list $block $x $y]
}

proc at {name net} {
    global origin pins
    lassign [dict get $origin $name] block x y
    lassign [dict get $pins $block $net] px py
    return [list [snap [expr {$x + $px}]] [snap [expr {$y + $py}]]]
}

proc at_x {name net} {
    return [lindex [at $name $net] 0]
}

proc at_y {name net} {
    return [lindex [at $name $net] 1]
}

# wiring helpers

# a vertical run that passes 0.15 um beyond the vias at both ends
proc riser {layer x y1 y2 {width 0.3}} {
    vline $layer $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] $width
}

proc run {layer y x1 x2 {width 0.3}} {
    hline $layer $y [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] $width
}

# vias from metal low to metal high at one place, with a pad on every layer
# above metal2, whose lines are narrower than a pad
proc stack {x y low high} {
    for {set n $low} {$n < $high} {incr n} {
        square via$n $x $y 0.1
    }
    for {set n [expr {max($low, 3)}]} {$n <= $high} {incr n} {
        square metal$n $x $y 0.2
    }
}

# floorplan
# The bridge abuts the core's left edge as drawn. The buffer, comparator and
# the level-shifter row over the bias stand in the core's empty lower left
# corner and below it, their tops 0.7 um under the lowest track of the bus
# that runs left to the core and the bridge.

set ring_width 2.0
set left -18.0
set right [expr {238.68 + 0.8 + $ring_width}]
set bottom -46.9
set top_edge [expr {351.77 + 0.8 + $ring_width}]

place_block core core 0 0
place_block bridge bridge 0 0

set block_top -2.3
set buffer_x 26.0
set comparator_x 87.9
place_block buffer buffer $buffer_x [expr {$block_top - 37.51}]
place_block comparator comparator $comparator_x [expr {$block_top - 39.72}]

# The level-shifter row stands on the bottom edge, and the bias over it, 1.3 um
# right of the row so that none of its pins lines up with an output of the row.
set tile_width 8.98
set row_x 154.6
set row_y [expr {$bottom + $ring_width + 0.9}]
set row_top [expr {$row_y + 24.1}]
set shifters {strobe init share step pre_up pre_dn gear vreset sleep}
set index 0
foreach net $shifters {
    place_block level_shifter ls_$net [expr {$row_x + $index * $tile_width}] $row_y
    incr index
}
set row_right [expr {$row_x + $index * $tile_width}]

set bias_y [expr {$row_top + 0.8 - 0.04}]
set bias_top [expr {$bias_y + 11.22}]
place_block bias bias [expr {$row_x + 1.3}] $bias_y

# ring
# vdda on metal4 under vssa on metal5, 0.8 um outside the core. vssa takes the
# upper layer because the ring runs beside the vctrl plates of Ch, and vdda
# there added 2 fF onto vctrl.

set left_inner [expr {$left + $ring_width}]
set right_inner [expr {$right - $ring_width}]
set bottom_inner [expr {$bottom + $ring_width}]
foreach layer {metal4 metal5} {
    rect $layer $left $bottom $right $bottom_inner
    rect $layer $left [expr {$top_edge - $ring_width}] $right $top_edge
    rect $layer $left $bottom $left_inner $top_edge
    rect $layer $right_inner $bottom $right $top_edge
}
set ring_middle_left [expr {$left + $ring_width / 2.0}]
set ring_middle_right [expr {$right - $ring_width / 2.0}]

# metal3 from the ring's vdda at x to a point
proc vdda_tap {y x2 {width 0.3}} {
    global ring_middle_left
    run metal3 $y $ring_middle_left $x2 $width
    square via3 $ring_middle_left $y 0.1
}

# vssa finger on metal5 from the left ring, down to metal3 inside it
set vssa_drop_x [expr {$left_inner + 0.7}]
proc vssa_tap {y x2 {width 0.3}} {
    global left_inner vssa_drop_x
    rect metal5 [expr {$left_inner - 0.5}] [expr {$y - 0.3}] [expr {$vssa_drop_x + 0.2}] [expr {$y + 0.3}]
    stack $vssa_drop_x $y 3 5
    run metal3 $y $vssa_drop_x $x2 $width
}

# core and bridge supplies and vinit, on the bridge's own metal3 heights
vssa_tap [at_y core vssa] -8.2
vdda_tap [at_y core vdda] -9.0
hline metal3 [at_y core vinit] $left -5.5

# ramp
# The ramp leaves the core's trunk on metal5 and drops under Cc, whose bottom
# plate is vssa, to the buffer's input, with a vssa line on each side. Where
# the bus crosses it, the ramp runs on metal3 under a vssa metal4 plate.

set ramp_trunk_x 5.8
set ramp_y [at_y core ramp]
set ramp_x 12.5
set inner_x [expr {$ramp_x - 0.7}]
set outer_x [expr {$ramp_x + 0.7}]
set input_y [at_y buffer inp]
set input_x [at_x buffer inp]
set plate_low -1.85
set plate_high 1.35
set ramp_via_high 1.8
set ramp_via_low -2.3

square via4 $ramp_trunk_x $ramp_y 0.1
run metal5 $ramp_y $ramp_trunk_x $ramp_x
square via4 $ramp_x $ramp_y 0.1
riser metal4 $ramp_x $ramp_y $ramp_via_high
stack $ramp_x $ramp_via_high 3 4
riser metal3 $ramp_x $ramp_via_high $ramp_via_low
stack $ramp_x $ramp_via_low 3 4
riser metal4 $ramp_x $ramp_via_low $input_y
square via3 $ramp_x $input_y 0.1
hline metal3 $input_y [expr {$ramp_x - 0.15}] [expr {$input_x + 0.25}]

set shield_start 4.95
set outer_y [expr {$ramp_y + 0.7}]
set inner_y [expr {$ramp_y - 0.7}]
hline metal5 $outer_y $shield_start [expr {$outer_x + 0.15}]
hline metal5 $inner_y $shield_start [expr {$inner_x + 0.15}]
rect metal5 $shield_start [expr {$inner_y - 0.15}] [expr {$shield_start + 0.3}] [expr {$outer_y + 0.15}]
square via4 $outer_x $outer_y 0.1
square via4 $inner_x $inner_y 0.1
riser metal4 $outer_x $outer_y [expr {$input_y + 0.7}]
riser metal4 $inner_x $inner_y [expr {$input_y - 0.7}]
rect metal4 [expr {$inner_x - 0.15}] $plate_low [expr {$outer_x + 0.15}] $plate_high
square via3 $outer_x [expr {$input_y + 0.7}] 0.1
hline metal3 [expr {$input_y + 0.7}] [expr {$outer_x - 0.15}] [expr {$input_x - 0.3}]
square via3 $inner_x [expr {$input_y - 0.7}] 0.1
vssa_tap [expr {$input_y - 0.7}] [expr {$input_x - 1.65}]

# bus
# Metal5 tracks run from the level-shifter row and the bias to the left. The
# bridge's tracks stay under 1.1 um over the core's margin, below the bottom
# ends of the core's vctrl and ramp trunks, and every other track ends on the
# core's side of the ramp.

# The lowest keeps 0.6 um from Cc's bottom plate (M5.f), so the bridge's
# tracks are 0.24 um wide to fit under the trunks.
set bridge_nets {gear pre_dn share vreset pre_upb}
set index 0
foreach net $bridge_nets {
    set track_y($net) [expr {-1.25 + 0.5 * $index}]
    set track_width($net) 0.24
    incr index
}
foreach {net y} {strobe 1.4 ib_comp 2.2 ib_buf 3.0 sleepb 3.8} {
    set track_y($net) $y
}
foreach net {step ib_mirror stepb ib_conv init sleep} {
    set track_y($net) [at_y core $net]
}

# drops: places where a net leaves its track on metal4, or on metal5 with
# no via
proc drop {net x {via 1}} {
    global drops
    dict lappend drops $net [list $x $via]
}

proc draw_tracks {} {
    global drops track_y track_width
    dict for {net items} $drops {
        set y $track_y($net)
        set xs [lmap item $items {lindex $item 0}]
        set width [expr {[info exists track_width($net)] ? $track_width($net) : 0.3}]
        run metal5 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $width
        foreach item $items {
            lassign $item x via
            if {$via} {
                square via4 $x $y 0.1
            }
        }
    }
}

# core nets land on the core's trunks, where its port lines meet them
foreach {net x} {step 8.2 ib_mirror 9.0 stepb 9.8 ib_conv 10.6 init 11.4 sleep 21.8} {
    drop $net $x
}

# bridge nets
# Each crosses the vctrl port line of the bridge and the core on metal5 over
# a vssa plate, which meets the core's vssa trunk, then runs left above the
# bridge and drops to its pin beyond the bridge's left edge.

rect metal4 -6.4 0.95 2.2 1.85
set index 0
foreach net $bridge_nets {
    set cross_x [expr {-5.8 + 1.2 * $index}]
    set upper_y [expr {2.0 + 0.6 * $index}]
    set jog_x [expr {-11.7 - 0.7 * $index}]
    set pin_y [at_y bridge $net]
    drop $net $cross_x 0
    riser metal5 $cross_x $track_y($net) $upper_y
    run metal5 $upper_y $jog_x $cross_x
    square via4 $jog_x $upper_y 0.1
    riser metal4 $jog_x $pin_y $upper_y
    square via3 $jog_x $pin_y 0.1
    hline metal3 $pin_y [expr {$jog_x - 0.15}] [expr {[at_x bridge $net] + 0.1}]
    incr index
}

# buffer
# sleepb, ib and vdda enter at the buffer's upper left, sleep beside the ramp
# at its lower left. sleep only moves in power-down, when the ramp is idle.

foreach {net x} {sleepb 15.0 ib_buf 15.8} {
    set pin [expr {$net eq "ib_buf" ? "ib" : $net}]
    set y [at_y buffer $pin]
    drop $net $x
    riser metal4 $x $track_y($net) $y
    square via3 $x $y 0.1
    hline metal3 $y [expr {$x - 0.15}] [expr {$input_x + 0.25}]
}

set x 25.3
set y [at_y buffer sleep]
drop sleep $x
riser metal4 $x $track_y(sleep) $y
square via3 $x $y 0.1
hline metal3 $y [expr {$x - 0.2}] [expr {$input_x + 0.25}]

set vdda_y -15.0
set x 16.6
set y [at_y buffer vdda]
vdda_tap $vdda_y $x
square via3 $x $vdda_y 0.1
riser metal4 $x $vdda_y $y
square via3 $x $y 0.1
hline metal3 $y [expr {$x - 0.2}] [expr {$input_x + 0.25}] 0.4

vssa_tap [at_y buffer vssa] [expr {$input_x + 0.25}] 0.4

# comparator
# vssa and ib enter at its left edge from the gap beside the buffer, strobe and
# decision at its top.

set gap_vssa_x 86.4
set gap_ib_x 87.2
set pin_x [expr {$comparator_x + 0.3}]

set y [at_y comparator ib]
drop ib_comp $gap_ib_x
riser metal4 $gap_ib_x $track_y(ib_comp) $y
square via3 $gap_ib_x $y 0.1
hline metal3 $y [expr {$gap_ib_x - 0.15}] $pin_x

set y [at_y comparator vssa]
hline metal3 $y [expr {$gap_vssa_x - 0.2}] $pin_x 0.4
square via3 $gap_vssa_x $y 0.1
set ring_y [expr {$bottom_inner + 0.5}]
riser metal4 $gap_vssa_x $y $ring_y
stack $gap_vssa_x $ring_y 4 5
rect metal5 [expr {$gap_vssa_x - 0.2}] [expr {$bottom_inner - 0.1}] [expr {$gap_vssa_x + 0.2}] $ring_y

lassign [at comparator strobe] x y
drop strobe $x
riser metal4 $x $track_y(strobe) $y

# vdda, dvdd and decision leave between the comparator and the row
set vdda_x [expr {$row_x - 2.3}]
set dvdd_x [expr {$row_x - 1.6}]
set decision_x [expr {$row_x - 0.9}]
set pin_bottom [expr {$bottom_inner + 0.6}]
set edge_x [expr {$comparator_x + 63.8}]

lassign [at comparator decision] x y
set bend_y -1.45
riser metal4 $x $y $bend_y
square via3 $x $bend_y 0.1
run metal3 $bend_y $x $decision_x
square via3 $decision_x $bend_y 0.1
riser metal4 $decision_x $bend_y $pin_bottom
stack $decision_x $pin_bottom 3 4
vline metal3 $decision_x $bottom $pin_bottom

set y [at_y comparator dvdd]
hline metal3 $y [expr {$edge_x - 0.2}] [expr {$dvdd_x + 0.2}] 0.4
square via3 $dvdd_x $y 0.1
riser metal4 $dvdd_x $y $pin_bottom
stack $dvdd_x $pin_bottom 3 4
vline metal3 $dvdd_x $bottom $pin_bottom
set rail_y [expr {$row_y + 0.8}]
rect metal3 [expr {$dvdd_x - 0.2}] [expr {$rail_y - 0.4}] [expr {$row_x + 0.2}] [expr {$rail_y + 0.4}]
square via3 $dvdd_x $rail_y 0.1

set y [at_y comparator vdda]
set rail_y [expr {$row_y + 23.4}]
hline metal3 $y [expr {$edge_x - 0.2}] [expr {$vdda_x + 0.2}] 0.4
square via3 $vdda_x $y 0.1
riser metal4 $vdda_x $y $rail_y
square via3 $vdda_x $rail_y 0.1
rect metal3 [expr {$vdda_x - 0.2}] [expr {$rail_y - 0.4}] [expr {$row_x + 0.2}] [expr {$rail_y + 0.4}]

# out and vref
# out runs under the buffer and the comparator between two vssa lines, and
# vref crosses it on metal4 to the bottom edge.

set out_y -42.9
lassign [at buffer out] from_x from_y
lassign [at comparator inp] to_x to_y
riser metal4 $from_x $from_y $out_y
square via3 $from_x $out_y 0.1
riser metal4 $to_x $to_y $out_y
square via3 $to_x $out_y 0.1
run metal3 $out_y $from_x $to_x 0.4
vline metal3 $to_x $bottom $out_y

set upper_y [expr {$out_y + 0.7}]
set lower_y [expr {$out_y - 0.7}]
hline metal3 $upper_y [expr {$from_x - 0.7}] [expr {$to_x + 0.7}]
hline metal3 $lower_y [expr {$from_x - 1.2}] [expr {$to_x - 0.6}]
square via3 $gap_vssa_x $upper_y 0.1
square via3 $gap_vssa_x $lower_y 0.1
set x [expr {$from_x - 1.05}]
square via3 $x $lower_y 0.1
riser metal4 $x $lower_y $ring_y
stack $x $ring_y 4 5
rect metal5 [expr {$x - 0.2}] [expr {$bottom_inner - 0.1}] [expr {$x + 0.2}] $ring_y

lassign [at comparator inn] x y
set via_y [expr {$bottom_inner + 0.5}]
riser metal4 $x $y $via_y
stack $x $via_y 3 4
vline metal3 $x $bottom $via_y

# level-shifter row and bias
# Outputs leave the row's top and rise over the bias on metal4, which the bias
# uses only at three pins. Inputs drop to the bottom edge.

set outputs {strobe {strobe} init {init} share {share} step {step stepb}
    pre_up {- pre_upb} pre_dn {pre_dn} gear {gear} vreset {vreset} sleep {sleep sleepb}}
foreach net $shifters {
    set name ls_$net
    lassign [dict get $outputs $net] true_net false_net
    foreach pin {out outb} signal [list $true_net $false_net] {
        if {$signal in {"" -}} {
            continue
        }
        set x [at_x $name $pin]
        set y [expr {$row_top + 0.35}]
        vline metal2 $x [expr {$row_top - 0.1}] [expr {$y + 0.15}] 0.2
        stack $x $y 2 4
        drop $signal $x
        riser metal4 $x $y $track_y($signal)
    }
    set x [at_x $name in]
    set y [expr {$row_y - 0.45}]
    vline metal2 $x [expr {$y - 0.15}] [expr {$row_y + 0.2}] 0.23
    stack $x $y 2 3
    vline metal3 $x $bottom $y
    set input_pin($net) $x
}

set y [expr {$bias_top - 0.15}]
foreach net {ib_conv ib_mirror ib_comp ib_buf sleep} {
    set x [at_x bias $net]
    stack $x $y 2 4
    drop $net $x
    riser metal4 $x $y $track_y($net)
}
set x [at_x bias sleepb]
drop sleepb $x
riser metal4 $x $y $track_y(sleepb)

# ibias drops over the bias and the row, which have no metal4 there
set ibias_x [at_x bias ibias]
set low_y [expr {$row_y - 0.45}]
stack $ibias_x $y 2 4
riser metal4 $ibias_x $y $low_y
stack $ibias_x $low_y 3 4
vline metal3 $ibias_x $bottom $low_y

# The bias's vssa and vdda pins reach down over the bias to the row's rails.
foreach {net rail start} {vssa 9.7 5.3 vdda 23.4 10.5} {
    set x [at_x bias $net]
    set rail_y [expr {$row_y + $rail}]
    vline metal4 $x [expr {$rail_y - 0.2}] [expr {$bias_y + $start}] 0.4
    square via3 $x $rail_y 0.1
}

# row rails to the right ring
set rail_y [expr {$row_y + 23.4}]
rect metal3 [expr {$row_right - 0.2}] [expr {$rail_y - 0.4}] [expr {$ring_middle_right + 0.2}] [expr {$rail_y + 0.4}]
square via3 $ring_middle_right $rail_y 0.1
set rail_y [expr {$row_y + 9.7}]
set x [expr {$right_inner - 1.3}]
rect metal3 [expr {$row_right - 0.2}] [expr {$rail_y - 0.4}] [expr {$x + 0.2}] [expr {$rail_y + 0.4}]
stack $x $rail_y 3 5
rect metal5 [expr {$x - 0.2}] [expr {$rail_y - 0.3}] [expr {$right_inner + 0.5}] [expr {$rail_y + 0.3}]

draw_tracks

# ports, in the schematic's order, each with the direction and use that the LEF
# gives the chip's router: the references, ibias and out are analog, the rails
# are power and ground

proc pin_kind {class use} {
    port class $class
    port use $use
}

proc bottom_port {net x class use} {
    global bottom
    port_label $net metal3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}]
    pin_kind $class $use
}

bottom_port out [at_x comparator inp] output analog
bottom_port vref [at_x comparator inn] input analog
set y [at_y core vinit]
port_label vinit metal3 $left [expr {$y - 0.15}] [expr {$left + 0.3}] [expr {$y + 0.15}]
pin_kind input analog
bottom_port ibias $ibias_x input analog
foreach net {init step strobe pre_up pre_dn share gear vreset sleep} {
    bottom_port seq_$net $input_pin($net) input signal
}
bottom_port decision $decision_x output signal
bottom_port dvdd $dvdd_x inout power
port_label vdda metal4 $left 100 $left_inner 102
pin_kind inout power
port_label vssa metal5 $left 104 $left_inner 106
pin_kind inout ground

# abstract and layout

cd $build
lef write $top -hide
write_top
