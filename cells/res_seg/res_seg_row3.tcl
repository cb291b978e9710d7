source $cell_paint

proc metal_pin {name index x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    pin $name $index $x0 $y0 $x1 $y1
}

set count 3

# pads and box of the segment as drawn, from its labels
proc segment_outline {} {
    load res_seg
    units microns
    set outline [dict create box [property FIXED_BBOX]]
    box values {*}[dict get $outline box]
    select area labels
    set labels [dict create]
    foreach name [setlabel text] rectangle [setlabel box] {
        dict set labels $name $rectangle
    }
    select clear
    foreach {name key} {A top B bottom SUB rail} {
        if {![dict exists $labels $name]} {
            error "res_seg has no label $name"
        }
        dict set outline $key [dict get $labels $name]
    }
    return $outline
}

proc shifted {rectangle dx} {
    lassign $rectangle x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
}

# jumpers alternate between the bottom and the top heads
proc draw_serpentine {count} {
    set outline [segment_outline]
    lassign [dict get $outline box] x0 y0 x1 y1
    set pitch [expr {$x1 - $x0}]

    cellname create res_seg_row3
    load res_seg_row3
    units microns
    snap internal
    for {set i 0} {$i < $count} {incr i} {
        box values [expr {$i * $pitch}] 0 [expr {$i * $pitch}] 0
        getcell res_seg child 0 0
    }

    for {set i 0} {$i < $count - 1} {incr i} {
        set head [expr {$i % 2 ? "top" : "bottom"}]
        lassign [shifted [dict get $outline $head] [expr {$i * $pitch}]] a0 b0
        lassign [shifted [dict get $outline $head] [expr {($i + 1) * $pitch}]] - - a1 b1
        rect metal1 $a0 $b0 $a1 $b1
    }

    set last [expr {($count - 1) * $pitch}]
    set end [expr {$count % 2 ? "bottom" : "top"}]
    property FIXED_BBOX [list 0 $y0 [expr {$count * $pitch}] $y1]

    # ports
    metal_pin A 1 {*}[dict get $outline top]
    metal_pin B 2 {*}[shifted [dict get $outline $end] $last]
    lassign [dict get $outline rail] a0 b0 - b1
    metal_pin SUB 3 $a0 $b0 [expr {$count * $pitch}] $b1
}

path search [concat $cell_library [path search]]
draw_serpentine $count
cd [file join $cell_out mag]
save res_seg_row3
cd [file join $cell_out gds]
gds write res_seg_row3
