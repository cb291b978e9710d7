source $cell_paint

set pair_ports {INP {left IN} INN {right IN} CLKI {left CLKI} EN {left EN} DOUT {left Q} VDD {left VDD} VSS {left VSS}}
set via 0.26
set via_ext 0.03

# abutment box, crossing tracks and pin boxes of a half, in um
proc half {name} {
    load $name
    units microns
    if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
        error "$name has no abutment box: it is not drawn in $::cell_library"
    }
    lassign $bbox x0 y0 x1 y1
    return [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        tracks [property cross_tracks] gap [property cross_gap] pins [property pin_boxes]]
}

# the first net of the left half to the second of the right on met2, and
# the second of the left to the first of the right on met1 under it
proc cross {axis gap first second} {
    global via via_ext
    set half [expr {$via / 2.0}]
    set end [expr {$half + $via_ext}]
    lassign [lsort -real [list $first $second]] low high
    rect metal2 [expr {$axis - $gap - $end}] [expr {$first - $half}] [expr {$axis + $half}] [expr {$first + $half}]
    rect metal2 [expr {$axis - $half}] [expr {$low - $half}] [expr {$axis + $half}] [expr {$high + $half}]
    rect metal2 [expr {$axis - $half}] [expr {$second - $half}] [expr {$axis + $gap + $end}] [expr {$second + $half}]

    set near [expr {$axis - $gap - $via_ext}]
    set far [expr {$axis + $gap + $via_ext}]
    rect metal1 [expr {$near - $via - $via_ext}] [expr {$second - $half}] [expr {$axis + $half}] [expr {$second + $half}]
    rect metal1 [expr {$axis - $half}] [expr {$low - $half}] [expr {$axis + $half}] [expr {$high + $half}]
    rect metal1 [expr {$axis - $half}] [expr {$first - $half}] [expr {$far + $via + $via_ext}] [expr {$first + $half}]
    rect via1 [expr {$near - $via}] [expr {$second - $half}] $near [expr {$second + $half}]
    rect via1 $far [expr {$first - $half}] [expr {$far + $via}] [expr {$first + $half}]
}

if {[llength $cell_parts] != 2} {
    error "comparator_pair places two halves, its schematic gives [llength $cell_parts]"
}
path search +$cell_library
set left_name [lindex $cell_parts 0 0]
set right_name [lindex $cell_parts 1 0]
set left [half $left_name]
set right [half $right_name]
foreach key {height tracks gap} {
    if {[dict get $left $key] ne [dict get $right $key]} {
        error "the halves $left_name and $right_name differ in $key: [dict get $left $key] and [dict get $right $key]"
    }
}

cellname create comparator_pair
load comparator_pair
units microns
snap internal

# the right half mirrored about the left half's right edge
set axis [dict get $left width]
set width [expr {$axis + [dict get $right width]}]
box values 0 0 0 0
getcell $left_name child 0 0 parent 0 0
box values 0 0 0 0
getcell $right_name h child 0 0 parent $width 0

# x to y and q to qo across the axis
set tracks [dict get $left tracks]
set gap [dict get $left gap]
cross $axis $gap [dict get $tracks Y] [dict get $tracks X]
cross $axis $gap [dict get $tracks QO] [dict get $tracks Q]

# ports on met1 over the pins of the halves
set index 0
foreach {port source} $pair_ports {
    lassign $source side net
    lassign [dict get [set $side] pins $net] x0 y0 x1 y1
    if {$side eq "right"} {
        lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
    }
    rect metal1 $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $port c metal1
    port make [incr index]
}

property FIXED_BBOX [list 0 0 $width [dict get $left height]]
cd [file join $cell_out mag]
save comparator_pair
cd [file join $cell_out gds]
gds write comparator_pair
