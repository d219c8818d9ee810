set top buffer
source layout/rows.tcl
source layout/place.tcl

# Miller capacitor, side of the square in um
set miller_size 26

set pitch 0.7
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set supply_nets {vssa vdda}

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

load buffer

# floorplan
# The first stage and the driver stand in rows on the left, with the Miller
# capacitor and the nulling resistor to their right. The bias, tail and output
# sources share one vdda row across the top.

# vssa rail, and out from the driver's drains
set y [channel rail -0.4 {vssa out}]
to_edge rail vssa left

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
to_edge middle sleep left
to_edge middle inp left
place_outward [list \
    [list xdummy_left $pmos 10 2 {tail tail tail tail}] \
    [list xin_p_a $pmos 10 2 {second inp tail tail}] \
    [list xin_n_a $pmos 10 2 {first out tail tail}] \
    [list xin_n_b $pmos 10 2 {tail out first tail}] \
    [list xin_p_b $pmos 10 2 {tail inp second tail}] \
    [list xdummy_right $pmos 10 2 {tail tail tail tail}]] $pair_x $pair_y 1
dummy xdummy_left
dummy xdummy_right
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
# labelled with the other ports, in the schematic's order
riser out $out_x bottom 0

# bias, tails and output sources in one vdda row, the sources over the capacitor
set pmos_y [channel upper [expr {$pair_y + 11.18}] {out vdda tail ib sleepb}]
foreach net {vdda ib sleepb} {
    to_edge upper $net left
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
