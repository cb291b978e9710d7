source $cell_paint

# magic grows the resistor implant of a 0.69 um segment to its 1.27 um least
# width, 0.05 um beyond the segment's side edges, and closes implant gaps of
# up to 0.84 um (rpm.2). Two ends box to box with their implants exactly
# 0.84 um apart are left with a sliver that fails rpm.1a, so an end keeps its
# implant 0.425 um from its outer edge.
set rules [dict create \
    rpm_clear    0.425 \
    rpm_overhang 0.05 \
    m1_space     0.14 \
]

set count 3

proc metal_pin {name index x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    pin $name $index $x0 $y0 $x1 $y1
}

# abutment box and labelled pins of a built cell, in um
proc outline {cell} {
    if {![file exists [file join $::cell_library $cell.mag]]} {
        error "no $cell.mag in $::cell_library"
    }
    load $cell
    units microns
    if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
        error "$cell has no abutment box"
    }
    set result [dict create box $bbox]
    box values {*}$bbox
    select area labels
    foreach name [setlabel text] rectangle [setlabel box] {
        dict set result pins $name $rectangle
    }
    select clear
    return $result
}

proc pins_of {cell outline names} {
    foreach name $names {
        if {![dict exists $outline pins $name]} {
            error "$cell has no label $name"
        }
    }
    return [dict get $outline pins]
}

proc shifted {rectangle dx} {
    lassign $rectangle x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
}

proc fixed_bbox {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    units internal
    property FIXED_BBOX [box values]
    units microns
}

# a dummy segment with both heads on the substrate rail, and room beyond it;
# the tie of the upper head runs down that room, so that no metal crosses the body
proc draw_end {rules} {
    set segment [outline res_seg]
    set pins [pins_of res_seg $segment {A B SUB}]
    lassign [dict get $segment box] - y0 x1 y1
    set width [expr {$x1 + [dict get $rules rpm_clear] + [dict get $rules rpm_overhang]}]
    set tie [expr {$width - [dict get $rules m1_space]}]

    cellname create res_seg_end
    load res_seg_end
    units microns
    snap internal
    box values 0 0 0 0
    getcell res_seg child 0 0 parent 0 0

    lassign [dict get $pins A] - a_bottom a_right a_top
    lassign [dict get $pins B] b_left b_bottom b_right
    lassign [dict get $pins SUB] - s_bottom - s_top
    rect metal1 $b_left $s_top $b_right $b_bottom
    rect metal1 $a_right $a_bottom $x1 $a_top
    rect metal1 $x1 $s_bottom $tie $a_top

    metal_pin SUB 1 0 $s_bottom $tie $s_top
    fixed_bbox 0 $y0 $width $y1
}

# segments side by side at box pitch between two end cells, the left one
# mirrored, with jumpers alternately at the bottom and at the top
proc draw_serpentine {count} {
    set segment [outline res_seg]
    set pins [pins_of res_seg $segment {A B SUB}]
    lassign [dict get $segment box] x0 y0 x1 y1
    set pitch [expr {$x1 - $x0}]
    set end [outline res_seg_end]
    pins_of res_seg_end $end SUB
    lassign [dict get $end box] - - start end_height
    if {$end_height != $y1} {
        error "res_seg_end is $end_height um high, res_seg $y1 um"
    }
    set rail_start [expr {$start - [lindex [dict get $end pins SUB] 2]}]
    set last [expr {$start + ($count - 1) * $pitch}]
    set width [expr {2 * $start + $count * $pitch}]

    cellname create serpentine
    load serpentine
    units microns
    snap internal
    box values 0 0 0 0
    getcell res_seg_end h child 0 0 parent $start 0
    box values 0 0 0 0
    getcell res_seg_end child 0 0 parent [expr {$width - $start}] 0
    for {set i 0} {$i < $count} {incr i} {
        box values 0 0 0 0
        getcell res_seg child 0 0 parent [expr {$start + $i * $pitch}] 0
    }

    for {set i 0} {$i < $count - 1} {incr i} {
        set head [expr {$i % 2 ? "A" : "B"}]
        lassign [shifted [dict get $pins $head] [expr {$start + $i * $pitch}]] a0 b0
        lassign [shifted [dict get $pins $head] [expr {$start + ($i + 1) * $pitch}]] - - a1 b1
        rect metal1 $a0 $b0 $a1 $b1
    }

    # ports
    set tail [expr {$count % 2 ? "B" : "A"}]
    metal_pin A 1 {*}[shifted [dict get $pins A] $start]
    metal_pin B 2 {*}[shifted [dict get $pins $tail] $last]
    lassign [dict get $pins SUB] - s_bottom - s_top
    metal_pin SUB 3 $rail_start $s_bottom [expr {$width - $rail_start}] $s_top
    fixed_bbox 0 $y0 $width $y1
}

path search [concat $cell_library [path search]]
switch -- $cell_name {
    res_seg_end {draw_end $rules}
    serpentine {draw_serpentine $count}
    default {error "serpentine.tcl draws res_seg_end and serpentine, not $cell_name"}
}
cd [file join $cell_out mag]
save $cell_name
cd [file join $cell_out gds]
gds write $cell_name
