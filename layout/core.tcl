set top core
source layout/place.tcl

# channels and trunks

set pitch 0.7

proc tap {channel net x y layer} {
    global taps
    dict lappend taps $channel [list $net $x $y $layer]
}

proc channel_nets {channel} {
    global taps
    set nets {}
    foreach item [dict get $taps $channel] {
        set net [lindex $item 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# The held control voltage and the ramp are given quiet neighbours, or an
# empty track where none is left, because a long parallel run beside a switched
# line moved vctrl by millivolts.
set quiet_nets {vssa vdda vinit ib_conv ib_mirror nbias cas}
set guarded_nets {vctrl ramp}

proc track_order {nets} {
    global quiet_nets guarded_nets
    set quiet {}
    set guarded {}
    set other {}
    foreach net $nets {
        if {$net in $guarded_nets} {
            lappend guarded $net
        } elseif {$net in $quiet_nets} {
            lappend quiet $net
        } else {
            lappend other $net
        }
    }
    set order {}
    foreach net $guarded {
        if {[llength $order] == 0 || [lindex $order end] in $guarded_nets} {
            if {[llength $quiet]} {
                set quiet [lassign $quiet neighbour]
                lappend order $neighbour
            } else {
                lappend order ""
            }
        }
        lappend order $net
    }
    if {[llength $guarded]} {
        if {[llength $quiet]} {
            set quiet [lassign $quiet neighbour]
            lappend order $neighbour
        } else {
            lappend order ""
        }
    }
    return [concat $order $quiet $other]
}

# Tracks run on metal3, one a net, stepping away from the row from base.
# Every track reaches left to its net's metal4 trunk.
proc route_channel {channel base direction} {
    global taps pitch trunk_x trunk_y
    set order [track_order [channel_nets $channel]]
    set vias {}
    foreach net $order {
        if {$net eq ""} {
            continue
        }
        set track [expr {$base + $direction * $pitch * [lsearch $order $net]}]
        set left $trunk_x($net)
        set right $left
        foreach item [dict get $taps $channel] {
            lassign $item tap_net x y layer
            if {$tap_net ne $net} {
                continue
            }
            set right [expr {max($right, $x)}]
            set end [expr {$track + $direction * 0.15}]
            if {$layer eq "metal2"} {
                rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
                lappend vias [list via2 $x $track]
            } else {
                rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $end
                lappend vias [list via3 $x $track]
            }
        }
        rect metal3 [expr {$left - 0.2}] [expr {$track - 0.15}] [expr {$right + 0.2}] [expr {$track + 0.15}]
        lappend trunk_y($net) $track
    }
    foreach via $vias {
        square {*}$via 0.1
    }
}

proc channel_depth {nets} {
    global pitch
    return [expr {1.0 + $pitch * ([llength [track_order $nets]] - 1) + 0.6}]
}

# MOS terminals
# Drain, source and body stubs go down and the gate stub goes up. Drain and
# source stubs step 0.05 um outward, because the generator leaves only 0.2 um
# between its strips and the lower gate pad.
proc mos_taps {name below above nets} {
    lassign $nets drain gate source body
    lassign [outline $name] x1 y1 x2 y2
    set center [expr {($x1 + $x2) / 2.0}]
    foreach {label net} [list D $drain S $source] {
        lassign [pin $name $label] x y
        set x [expr {$x < $center ? $x - 0.05 : $x + 0.05}]
        tap $below $net $x $y metal2
    }
    lassign [pin $name G] x y
    tap $above $gate $x $y metal2
    lower_gate_pad $name
    if {[dict exists [dict get $::devices $name pins] B]} {
        body_tap $below $body $x1 $y1
    }
}

# body via at a guard ring corner, clear of the gate pads
proc body_tap {channel net x y} {
    body_via $x $y
    tap $channel $net $x [expr {$y + 0.15}] metal2
}

proc row_nets {row} {
    set below {}
    set above {}
    foreach item $row {
        lassign [lindex $item 4] drain gate source body
        foreach net [list $drain $source $body] {
            if {$net ni $below} {
                lappend below $net
            }
        }
        if {$gate ni $above} {
            lappend above $gate
        }
    }
    return [list $below $above]
}

# row items: name, generator, w, l, {drain gate source body}, gap before it
proc place_row {index row x y} {
    global row_base row_top
    set top $y
    foreach item $row {
        lassign $item name generator width length nets gap
        set x [expr {$x + $gap}]
        lassign [device $name $generator $x $y w $width l $length nf 1 guard 1] x1 y1 x2 y2
        mos_taps $name row${index}_below row${index}_above $nets
        set x $x2
        set top [expr {max($top, $y2)}]
    }
    set row_base($index) $y
    set row_top($index) $top
    return $x
}

# netlist in rows

# trunks in an order that keeps switched lines off vctrl and ramp
# Sleep's trunk comes last and sits in the margin before the devices, so the
# rows keep their places.
set trunk_nets {vssa vctrl vdda ramp vinit step ib_mirror stepb ib_conv init
    nbias src cas iin tail n1 out1 gate midin midout steer dump sleep}
set port_nets {vssa vctrl vdda ramp vinit step ib_mirror stepb ib_conv init sleep}
set x 1.0
foreach net $trunk_nets {
    if {$net in $guarded_nets} {
        set x [expr {$x + 0.8}]
    }
    set trunk_x($net) $x
    set trunk_y($net) {}
    set x [expr {$x + ($net in $guarded_nets ? 1.6 : 0.8)}]
}
set origin_x [expr {$trunk_x(dump) + 3.0}]

# converter and bias nmos
# The loads, like the input pair below, are split into halves that LVS merges
# again, and the halves are drawn in ABBA order.
set nmos_row {
    {xload1_a sg13_hv_nmos 1 8 {n1 n1 vssa vssa} 0}
    {xload2_a sg13_hv_nmos 1 8 {out1 n1 vssa vssa} 0}
    {xload2_b sg13_hv_nmos 1 8 {out1 n1 vssa vssa} 0}
    {xload1_b sg13_hv_nmos 1 8 {n1 n1 vssa vssa} 0}
    {xdrive sg13_hv_nmos 8 4 {gate out1 vssa vssa} 1.5}
    {xfollow sg13_hv_nmos 20 1 {iin gate src vssa} 1.5}
    {xsleep sg13_hv_nmos 1 1 {gate sleep vssa vssa} 1.5}
    {xndiode sg13_hv_nmos 2 4 {nbias nbias vssa vssa} 1.5}
    {xnsink sg13_hv_nmos 2 4 {cas nbias vssa vssa} 1.5}
    {xdump sg13_hv_nmos 2.4 20 {dump dump vssa vssa} 1.5}
}

# bias and steering pmos, input pair in its own well
set pmos_row {
    {xconv_bias sg13_hv_pmos 10 2 {ib_conv ib_conv vdda vdda} 0}
    {xtail sg13_hv_pmos 10 2 {tail ib_conv vdda vdda} 1.5}
    {xsource sg13_hv_pmos 20 2 {gate ib_conv vdda vdda} 1.5}
    {xmirror_bias sg13_hv_pmos 10 2 {ib_mirror ib_mirror vdda vdda} 1.5}
    {xpsource sg13_hv_pmos 2.5 2 {nbias ib_mirror vdda vdda} 1.5}
    {xcasbias sg13_hv_pmos 1 20 {cas cas vdda vdda} 1.5}
    {xtoramp sg13_hv_pmos 2 0.5 {ramp stepb steer vdda} 1.5}
    {xtodump sg13_hv_pmos 2 0.5 {dump step steer vdda} 1.5}
    {xinn_a sg13_hv_pmos 4 4 {n1 src tail tail} 4.0}
    {xinp_a sg13_hv_pmos 4 4 {out1 vctrl tail tail} 0}
    {xinp_b sg13_hv_pmos 4 4 {out1 vctrl tail tail} 0}
    {xinn_b sg13_hv_pmos 4 4 {n1 src tail tail} 0}
}

# mirror and cascode common centroids
# Each array holds five rows of two units with the two output units in the
# middle row, and a ring of dummy units with every terminal on vdda surrounds
# both.
set mirror_rows {}
set dummy {vdda vdda vdda vdda}
for {set r 0} {$r < 7} {incr r} {
    set row {}
    for {set c 0} {$c < 8} {incr c} {
        set column [expr {$c % 4}]
        set position [expr {2 * ($r < 3 ? $r - 1 : $r - 2) + $column}]
        # separate guard rings for the narrow units and the wider cascodes, whose contact bars do not line up
        set gap [expr {$c == 4 ? 1.5 : 0}]
        if {$c < 4} {
            lassign {2 32} width length
        } else {
            lassign {4 4} width length
        }
        if {$r == 0 || $r == 6 || $column == 0 || $column == 3} {
            lappend row [list xdummy_${r}_$c sg13_hv_pmos $width $length $dummy $gap]
        } elseif {$r == 3} {
            if {$c < 4} {
                lappend row [list xout$column sg13_hv_pmos $width $length {midout iin vdda vdda} $gap]
            } else {
                lappend row [list xcout$column sg13_hv_pmos $width $length {steer cas midout vdda} $gap]
            }
        } elseif {$c < 4} {
            lappend row [list xin$position sg13_hv_pmos $width $length {midin iin vdda vdda} $gap]
        } else {
            lappend row [list xcin$position sg13_hv_pmos $width $length {iin cas midin vdda} $gap]
        }
    }
    lappend mirror_rows $row
}

load core

# ports at the left edge, below everything

set port_index 0
foreach net $port_nets {
    set port_y($net) [expr {0.6 + 0.8 * $port_index}]
    lappend trunk_y($net) $port_y($net)
    incr port_index
}
set bottom_channel_base [expr {$port_y([lindex $port_nets end]) + 1.5 + $pitch * 8}]

# capacitor row

set plate_y [expr {$bottom_channel_base + 8.0}]
set unit_pitch 22.2

proc mim_column_links {x y rows} {
    global unit_pitch
    for {set r 0} {$r < $rows - 1} {incr r} {
        set top [expr {$y + $r * $unit_pitch + 10.775}]
        set next [expr {$y + ($r + 1) * $unit_pitch - 10.775}]
        rect metal5 [expr {$x - 0.5}] [expr {$top - 0.1}] [expr {$x + 0.5}] [expr {$next + 0.1}]
        rect metal6 [expr {$x - 0.82}] [expr {$top - 0.9}] [expr {$x + 0.82}] [expr {$next + 0.9}]
    }
}

# Bottom plates join on a metal5 bar and top plates on a TopMetal1 bar below
# the array, so neither plate grows into one wide sheet.
proc mim_feeds {columns plate_bottom contact_bottom top_net bottom_net} {
    global plate_y
    set first [lindex $columns 0]
    set last [lindex $columns end]
    set bar_y [expr {$plate_y - 2.0}]
    set top_bar_y [expr {$plate_y - 5.82}]
    foreach x $columns {
        rect metal5 [expr {$x - 0.5}] [expr {$plate_bottom + 0.1}] [expr {$x + 0.5}] [expr {$bar_y - 0.5}]
        rect metal6 [expr {$x - 0.82}] [expr {$contact_bottom + 0.1}] [expr {$x + 0.82}] [expr {$top_bar_y - 0.82}]
    }
    set bottom_x [expr {$first + 2.0}]
    rect metal5 [expr {$first - 0.5}] [expr {$bar_y - 0.5}] [expr {max($last, $bottom_x) + 0.5}] [expr {$bar_y + 0.5}]
    rect metal6 [expr {$first - 0.82}] [expr {$top_bar_y - 0.82}] [expr {$last + 0.82}] [expr {$top_bar_y + 0.82}]
    square via4 $bottom_x $bar_y 0.1
    tap row0_below $bottom_net $bottom_x [expr {$bar_y + 0.15}] metal4
    rect metal5 [expr {$first - 0.6}] [expr {$top_bar_y - 1.4}] [expr {$first + 0.6}] [expr {$top_bar_y + 0.6}]
    square via5 $first $top_bar_y 0.31
    square via4 $first [expr {$top_bar_y - 1.1}] 0.1
    tap row0_below $top_net $first [expr {$top_bar_y - 0.95}] metal4
}

proc mim_array {prefix net x columns rows} {
    global plate_y unit_pitch
    set centers {}
    set number 1
    for {set c 0} {$c < $columns} {incr c} {
        set cx [expr {$x + 10.775 + $c * $unit_pitch}]
        for {set r 0} {$r < $rows} {incr r} {
            device $prefix$number cap_cmim [expr {$cx - 10.775}] [expr {$plate_y + $r * $unit_pitch}] w 20.35 l 20.35
            incr number
        }
        mim_column_links $cx [expr {$plate_y + 10.775}] $rows
        lappend centers $cx
    }
    mim_feeds $centers $plate_y [expr {$plate_y + 0.8}] $net vssa
    return [expr {$x + ($columns - 1) * $unit_pitch + 21.55}]
}

proc mim_single {name size top_net bottom_net x} {
    global plate_y
    lassign [device $name cap_cmim $x $plate_y w $size l $size] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set inset [expr {0.6 + 0.2}]
    mim_feeds [list $cx] $y1 [expr {$y1 + $inset}] $top_net $bottom_net
    return $x2
}

# bridge capacitors
# Cf and Cc sit at the left edge below the ports, and their top plates reach
# the edge on TopMetal1. A track along the capacitor row put 35 fF on fine,
# three times the drawn Cf.
proc edge_capacitor {name size net x top} {
    global trunk_x trunk_low
    set plate [expr {$size + 1.2}]
    lassign [device $name cap_cmim $x [expr {$top - $plate}] w $size l $size] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    rect metal6 0 [expr {$cy - 0.82}] $cx [expr {$cy + 0.82}]
    port_label $net metal6 0 [expr {$cy - 0.82}] 0.5 [expr {$cy + 0.82}]
    set tab_x [expr {$x1 + 1.0}]
    set via_y [expr {$y1 - 1.7}]
    rect metal5 [expr {$tab_x - 0.5}] [expr {$y1 + 0.1}] [expr {$tab_x + 0.5}] [expr {$y1 - 2.0}]
    square via4 $tab_x $via_y 0.1
    rect metal4 [expr {$trunk_x(vssa) - 0.15}] [expr {$via_y - 0.15}] [expr {$tab_x + 0.15}] [expr {$via_y + 0.15}]
    set trunk_low(vssa) [expr {min($trunk_low(vssa), $via_y - 0.15)}]
    return $x2
}

set trunk_low(vssa) 0
set x [edge_capacitor xcf 2.49 fine 2.5 -2.0]
edge_capacitor xcc 15.22 coarse [expr {$x + 2.5}] -2.0

# init switch beside the ramp capacitor, with the one substrate tie that serves it
set init_x $origin_x
lassign [device xinit sg13_hv_nmos $init_x [expr {$plate_y - 4.0}] w 8 l 0.5 nf 1 guard 0] ix1 iy1 ix2 iy2
lassign [pin xinit D] dx dy
lassign [pin xinit S] sx sy
lassign [pin xinit G] gx gy
tap row0_below ramp [expr {$dx - 0.05}] $dy metal2
tap row0_below vinit [expr {$sx + 0.05}] $sy metal2
tap init_above init $gx $gy metal2
lower_gate_pad xinit
set tie_x [expr {($dx + $sx) / 2.0}]
set tie_y [expr {$iy1 - 1.3}]
box values [snap [expr {$tie_x - 1.0}]] [snap [expr {$tie_y - 0.15}]] [snap [expr {$tie_x + 1.0}]] [snap [expr {$tie_y + 0.15}]]
sg13g2::hvsubconn_draw
body_tap row0_below vssa $tie_x $tie_y

set x [expr {$ix2 + 6.0}]
set x [mim_array xcr ramp $x 4 8]
set x [mim_single xcomp 22 out1 gate [expr {$x + 4.0}]]
set x [mim_array xch vctrl [expr {$x + 4.0}] 4 8]
set mim_top [expr {$plate_y + 7 * $unit_pitch + 21.55}]

# transistor rows

set rows [list $nmos_row $pmos_row {*}$mirror_rows]
set y $mim_top
set right 0
set index 1
foreach row $rows {
    lassign [row_nets $row] below above
    set y [expr {$y + 1.0 + [channel_depth $below]}]
    set right [expr {max($right, [place_row $index $row $origin_x $y])}]
    set y [expr {$row_top($index) + [channel_depth $above]}]
    incr index
}
set row_count [expr {$index - 1}]

# one n-well over the mirror and cascode arrays and their channels
set array_first [lindex [lindex $mirror_rows 0] 0 0]
set array_last [lindex [lindex $mirror_rows end] end 0]
lassign [outline $array_first] ax1 ay1
lassign [outline $array_last] - - ax2 ay2
rect nwell [expr {$ax1 - 0.8}] [expr {$ay1 - 0.8}] [expr {$ax2 + 0.8}] [expr {$ay2 + 0.8}]

# converter resistor, one serpentine between two dummy strips
set resistor_x [expr {$right + 4.0}]
device xres rppd $resistor_x $row_base(1) w 0.5 l 88.6 nx 22 bar 0 guard 1
for {set k 1} {$k < 20} {incr k} {
    set end [expr {$k % 2 ? "R1" : "R2"}]
    lassign [pin xres ${end}_$k] x1 y1
    lassign [pin xres ${end}_[expr {$k + 1}]] x2 y2
    rect metal2 [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y1 + 0.18}]
}
lassign [pin xres R2_1] x y
tap row1_below src $x $y metal2
lassign [pin xres R2_20] x y
tap row1_below vssa $x $y metal2
foreach strip {0 21} {
    lassign [pin xres R1_$strip] x1 y1
    lassign [pin xres R2_$strip] x2 y2
    rect metal2 [expr {$x1 - 0.1}] $y2 [expr {$x1 + 0.1}] $y1
    tap row1_below vssa $x2 $y2 metal2
}
lassign [pin xres B] x y
body_tap row1_below vssa $x $y

# wiring

route_channel row0_below [expr {$plate_y - 8.0}] -1
route_channel init_above [expr {$iy2 + 1.2}] 1
for {set index 1} {$index <= $row_count} {incr index} {
    route_channel row${index}_below [expr {$row_base($index) - 1.0}] -1
    route_channel row${index}_above [expr {$row_top($index) + 1.0}] 1
}

foreach net $trunk_nets {
    if {[llength $trunk_y($net)] == 0} {
        continue
    }
    set low [tcl::mathfunc::min {*}$trunk_y($net)]
    if {[info exists trunk_low($net)]} {
        set low [expr {min($low, $trunk_low($net) + 0.3)}]
    }
    set high [tcl::mathfunc::max {*}$trunk_y($net)]
    rect metal4 [expr {$trunk_x($net) - 0.15}] [expr {$low - 0.3}] [expr {$trunk_x($net) + 0.15}] [expr {$high + 0.3}]
    foreach y $trunk_y($net) {
        square via3 $trunk_x($net) $y 0.1
    }
}

foreach net $port_nets {
    set y $port_y($net)
    rect metal3 0 [expr {$y - 0.15}] [expr {$trunk_x($net) + 0.2}] [expr {$y + 0.15}]
    port_label $net metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
}

write_top
