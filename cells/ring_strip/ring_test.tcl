source $cell_paint

proc metal_pin {name index x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    pin $name $index $x0 $y0 $x1 $y1
}

set rules [dict create \
    ring_to_row 0.76 \
]

set tests {
    ring_strip_p_row3 {strip ring_strip_p net VSS}
    ring_strip_n_row3 {strip ring_strip_n net VDD}
    ring_n_test       {strip ring_strip_n net VDD}
    ring_p_inv        {strip ring_strip_p net VSS inside inv_pair orient 0}
    ring_p_inv_flip   {strip ring_strip_p net VSS inside inv_pair orient 180}
}

# a built cell of the library, never an empty one that load would make up
proc load_built {cell} {
    if {![file exists [file join $::cell_library $cell.mag]]} {
        error "no $cell.mag in $::cell_library"
    }
    load $cell
    select top cell
}

# length and width of a strip, whose abutment box starts at its origin
proc strip_size {cell} {
    load_built $cell
    set fixed [property FIXED_BBOX]
    if {[llength $fixed] != 4} {
        error "$cell has no abutment box"
    }
    lassign $fixed x0 y0 x1 y1
    if {$x0 != 0 || $y0 != 0} {
        error "the abutment box of $cell starts at $x0 $y0, not at its origin"
    }
    return [list $x1 $y1]
}

# extent of the diffusion of a cell
proc active_extent {cell} {
    load_built $cell
    select area allactive
    set extent [select bbox]
    select clear
    return $extent
}

# ports of a cell in their order, with the rectangle of each label
proc cell_ports {cell} {
    load_built $cell
    set ports {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        lappend ports $name [box values]
    }
    return $ports
}

proc place {cell orient x y} {
    box values $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
    select clear
}

# horizontal strips run through the corners, upright strips fill between them
proc draw_ring {strip length width across up} {
    set top [expr {$width + $up * $length}]
    set right [expr {$across * $length - $width}]
    for {set i 0} {$i < $across} {incr i} {
        place $strip 0 [expr {$i * $length}] 0
        place $strip 0 [expr {$i * $length}] $top
    }

    # a strip turned by 90 degrees has its origin at its upper left corner
    for {set j 0} {$j < $up} {incr j} {
        set y [expr {$width + ($j + 1) * $length}]
        place $strip 90 0 $y
        place $strip 90 $right $y
    }
    return [list 0 0 [expr {$across * $length}] [expr {$top + $width}]]
}

proc draw_row {strip length width count} {
    for {set i 0} {$i < $count} {incr i} {
        place $strip 0 [expr {$i * $length}] 0
    }
    return [list 0 0 [expr {$count * $length}] $width]
}

# a cell inside a ring, its diffusion held at the ring spacing from the lower and left strips
proc draw_ring_around {rules strip length width cell orient} {
    lassign [active_extent $cell] ax0 ay0 ax1 ay1
    set ports [cell_ports $cell]
    set gap [dict get $rules ring_to_row]
    set across [expr {int(ceil((2 * ($gap + $width) + $ax1 - $ax0) / $length - 1e-9))}]
    set up [expr {int(ceil((2 * $gap + $ay1 - $ay0) / $length - 1e-9))}]

    set corner [expr {$width + $gap}]
    if {$orient == 0} {
        set ox [expr {$corner - $ax0}]
        set oy [expr {$corner - $ay0}]
        set sign 1
    } else {
        set ox [expr {$corner + $ax1}]
        set oy [expr {$corner + $ay1}]
        set sign -1
    }

    load $::cell_name
    set outline [draw_ring $strip $length $width $across $up]
    place $cell $orient $ox $oy

    set index 0
    foreach {name rectangle} $ports {
        lassign $rectangle x0 y0 x1 y1
        set xs [lsort -real [list [expr {$ox + $sign * $x0}] [expr {$ox + $sign * $x1}]]]
        set ys [lsort -real [list [expr {$oy + $sign * $y0}] [expr {$oy + $sign * $y1}]]]
        metal_pin $name [incr index] [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]
    }
    return $outline
}

if {![dict exists $tests $cell_name]} {
    error "ring_test.tcl draws [join [dict keys $tests] {, }], not $cell_name"
}
set test [dict get $tests $cell_name]
set strip [dict get $test strip]
set net [dict get $test net]
units microns
snap internal
addpath $cell_library
lassign [strip_size $strip] length width
cellname create $cell_name

if {[string match *_row3 $cell_name]} {
    load $cell_name
    set outline [draw_row $strip $length $width 3]
    metal_pin $net 1 0 0 $width $width
} elseif {[dict exists $test inside]} {
    set outline [draw_ring_around $rules $strip $length $width [dict get $test inside] [dict get $test orient]]
} else {
    load $cell_name
    set outline [draw_ring $strip $length $width 3 2]
    metal_pin $net 1 0 0 $width $width
}

box values {*}$outline
units internal
property FIXED_BBOX [box values]
units microns
cd [file join $cell_out mag]
save $cell_name
cd [file join $cell_out gds]
gds write $cell_name
