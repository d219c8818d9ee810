# Placement and geometry procedures shared by every layout script. The
# script sets top to its cell's name before it sources this file from the
# project's root.

set build [file normalize build/layout]
file mkdir $build/$top
cd $build/$top
drc off

# geometry

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# a horizontal and a vertical line of the given width centred on y or x
proc hline {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a labelled port on the given layer
proc port_label {net layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    port make
}

# device placement

# A generated cell is saved once and read back, because its labels are the
# only record of where its terminals lie.
proc read_cell {def} {
    global build top cell_cache
    if {[info exists cell_cache($def)]} {
        return $cell_cache($def)
    }
    load $def
    set fixed {}
    catch {set fixed [property FIXED_BBOX]}
    save
    load $top
    set labels {}
    set xmin 1e9
    set ymin 1e9
    set xmax -1e9
    set ymax -1e9
    set section ""
    set handle [open $build/$top/$def.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {[lindex $line 0] eq "rect" && $section ne "checkpaint"} {
            lassign [lrange $line 1 4] x1 y1 x2 y2
            set xmin [expr {min($xmin, $x1 * 0.005)}]
            set ymin [expr {min($ymin, $y1 * 0.005)}]
            set xmax [expr {max($xmax, $x2 * 0.005)}]
            set ymax [expr {max($ymax, $y2 * 0.005)}]
        }
        if {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            dict set labels [lindex $line 7] \
                [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        }
    }
    close $handle
    if {$fixed eq ""} {
        set fixed [list $xmin $ymin $xmax $ymax]
    }
    set cell_cache($def) [list $fixed $labels]
    return $cell_cache($def)
}

# Places a generated device with the lower left corner of its outline at x y.
proc device {name generator x y args} {
    global devices
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$generator $name {*}$args
    lassign [read_cell [instance list celldef $name]] fixed labels
    lassign $fixed fx1 fy1 fx2 fy2
    set ox [expr {[snap $x] - $fx1}]
    set oy [expr {[snap $y] - $fy1}]
    set pins {}
    dict for {label position} $labels {
        dict set pins $label [list [expr {$ox + [lindex $position 0]}] [expr {$oy + [lindex $position 1]}]]
    }
    dict set devices $name [dict create outline \
        [list [expr {$ox + $fx1}] [expr {$oy + $fy1}] [expr {$ox + $fx2}] [expr {$oy + $fy2}]] \
        pins $pins params $args]
    return [dict get $devices $name outline]
}

proc pin {name label} {
    global devices
    return [dict get $devices $name pins $label]
}

proc outline {name} {
    global devices
    return [dict get $devices $name outline]
}

# The lower gate pad of a short device is under the metal2 minimum area, so
# it is lengthened downward.
proc lower_gate_pad {name} {
    if {[dict get $::devices $name params l] >= 1} {
        return
    }
    lassign [pin $name G] x gate_y
    lassign [pin $name D] - channel_y
    set y [expr {2 * $channel_y - $gate_y}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.445}] [expr {$x + 0.14}] [expr {$y + 0.1}]
}

# the upper pad likewise, lengthened upward
proc upper_gate_pad {name} {
    if {[dict get $::devices $name params l] >= 1} {
        return
    }
    lassign [pin $name G] x y
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.1}] [expr {$x + 0.14}] [expr {$y + 0.445}]
}

# metal1 pad and via1 on a guard ring or substrate tie
proc body_via {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    square via1 $x $y 0.1
}

# output

proc write_top {} {
    global build top
    select top cell
    puts "$top outline [box values]"
    cd $build
    save $top
    gds write $top.gds
    quit -noprompt
}
