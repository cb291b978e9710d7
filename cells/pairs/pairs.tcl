source $cell_paint

# least spacing between the boxes of two facing edges, in um, where edges not
# listed stand box to box. A P+ tap at its box edge, as in a P+ ring or under a
# serpentine, keeps 0.27 um from another P+ tap and from the VSS strip of a
# finger row 0.135 um inside (diff/tap.3), and 0.76 um from the VDD strip
# 0.40 um inside (diff/tap.20).
#
# magic grows the thick-oxide layer of the serpentine's 0.41 um tap to its
# 0.84 um least width. Where the layer of a ring closes around the end of that
# tap, the written layer keeps a 0.03 um step, which fails hvi.2a. A ring
# therefore keeps 0.625 um from a serpentine's ends, which holds the two
# layers 0.7 um apart.
set gaps {
    {tap vss}   0.135
    {tap vdd}   0.36
    {tap tap}   0.27
    {tap dummy} 0.625
}

# edges of each row kind standing upright, and its two ends
set edges {
    finger_row {bottom vss top vdd end cap}
    serpentine {bottom tap top head end dummy}
}

set tests {
    finger_serpentine_side       {layout side turn 0}
    finger_serpentine_side_flip  {layout side turn 1}
    finger_serpentine_stack      {layout stack turn 0}
    finger_serpentine_stack_flip {layout stack turn 1}
    ring_p_serpentine            {layout ring inside serpentine turn 0}
    ring_p_serpentine_flip       {layout ring inside serpentine turn 1}
    ring_p_finger_row            {layout ring inside finger_row turn 0}
    ring_p_finger_row_flip       {layout ring inside finger_row turn 1}
}

proc gap {a b} {
    foreach key [list [list $a $b] [list $b $a]] {
        if {[dict exists $::gaps $key]} {
            return [dict get $::gaps $key]
        }
    }
    return 0
}

# the built layout as signoff reads it. The .mag of a finger row would take
# the leaf cells of the library, which are drawn for rows of their own.
proc read_built {cell} {
    set path [file join [file dirname $::cell_library] gds $cell.gds]
    if {![file exists $path]} {
        error "no $cell.gds in [file dirname $path]"
    }
    gds read $path
    load $cell
    units microns
    if {[catch {property FIXED_BBOX} bbox] || [llength $bbox] != 4} {
        error "$cell has no abutment box"
    }
    box values {*}$bbox
    select area labels
    set pins {}
    foreach name [setlabel text] rectangle [setlabel box] {
        if {![dict exists $pins $name]} {
            dict set pins $name $rectangle
        }
    }
    select clear
    lassign $bbox x0 y0 x1 y1
    dict set ::built $cell [dict create width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] pins $pins]
}

proc size {cell key} {
    return [dict get $::built $cell $key]
}

# edge kinds facing down and up, for a row upright or turned
proc facing {cell turned} {
    set bottom [dict get $::edges $cell bottom]
    set top [dict get $::edges $cell top]
    return [expr {$turned ? [list $top $bottom] : [list $bottom $top]}]
}

# a cell whose box lands on x y, upright, mirrored top to bottom (v) or turned by 180 degrees
proc place {cell orient x y} {
    set w [size $cell width]
    set h [size $cell height]
    box values 0 0 0 0
    switch -- $orient {
        0   {getcell $cell child 0 0 parent $x $y}
        v   {getcell $cell v child 0 0 parent $x [expr {$y + $h}]}
        180 {getcell $cell 180 child 0 0 parent [expr {$x + $w}] [expr {$y + $h}]}
    }
    return [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
}

# a row of the test, whose ports are labelled
proc place_row {cell orient x y} {
    lappend ::rows [list $cell $orient $x $y]
    return [place $cell $orient $x $y]
}

# ports of every row over its pins, numbered where a kind stands twice;
# VSS and the serpentine's SUB are the substrate, labelled once
proc label_ports {} {
    set kinds [lmap row $::rows {lindex $row 0}]
    set seen {}
    set done {}
    foreach row $::rows {
        lassign $row cell orient x y
        dict incr seen $cell
        set twice [expr {[llength [lsearch -all $kinds $cell]] > 1}]
        set w [size $cell width]
        set h [size $cell height]
        dict for {name rectangle} [size $cell pins] {
            if {$name in {VSS SUB}} {
                set port VSS
            } elseif {$twice} {
                set port $name[dict get $seen $cell]
            } else {
                set port $name
            }
            if {$port in $done} continue
            lappend done $port
            lassign $rectangle x0 y0 x1 y1
            switch -- $orient {
                0   {set area [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]}
                v   {set area [list [expr {$x + $x0}] [expr {$y + $h - $y1}] [expr {$x + $x1}] [expr {$y + $h - $y0}]]}
                180 {set area [list [expr {$x + $w - $x1}] [expr {$y + $h - $y1}] [expr {$x + $w - $x0}] [expr {$y + $h - $y0}]]}
            }
            rect metal1 {*}$area
            label $port c metal1
            port make [llength $done]
        }
    }
}

# finger rows left and right of a serpentine, bottoms aligned
proc draw_side {turned} {
    set orient [expr {$turned ? "v" : "0"}]
    set x 0
    set boxes {}
    foreach cell {finger_row serpentine finger_row} {
        lappend boxes [place_row $cell [expr {$cell eq "finger_row" ? $orient : "0"}] $x 0]
        set x [expr {$x + [size $cell width]}]
    }
    return $boxes
}

# finger rows below and above a serpentine, each at the spacing of its facing edges
proc draw_stack {turned} {
    set orient [expr {$turned ? "v" : "0"}]
    lassign [facing finger_row $turned] row_bottom row_top
    lassign [facing serpentine 0] serpentine_bottom serpentine_top
    set boxes [list [place_row finger_row $orient 0 0]]
    set y [expr {[size finger_row height] + [gap $row_top $serpentine_bottom]}]
    lappend boxes [place_row serpentine 0 0 $y]
    set y [expr {$y + [size serpentine height] + [gap $serpentine_top $row_bottom]}]
    lappend boxes [place_row finger_row $orient 0 $y]
    return $boxes
}

# a closed p+ ring with the row inside at the least spacing on its left and
# bottom; the strips' length leaves the rest to the right and top
proc draw_ring {cell turned} {
    set length [size ring_strip_p width]
    set width [size ring_strip_p height]
    lassign [facing $cell $turned] bottom top
    set below [gap tap $bottom]
    set above [gap tap $top]
    set side [gap tap [dict get $::edges $cell end]]
    set w [size $cell width]
    set h [size $cell height]
    set across [expr {int(ceil(($w + 2 * ($side + $width)) / $length - 1e-9))}]
    set up [expr {int(ceil(($below + $h + $above) / $length - 1e-9))}]

    set ring_top [expr {$width + $up * $length}]
    for {set i 0} {$i < $across} {incr i} {
        place ring_strip_p 0 [expr {$i * $length}] 0
        place ring_strip_p 0 [expr {$i * $length}] $ring_top
    }

    # a strip turned by 90 degrees has its origin at its upper left corner
    set right [expr {$across * $length - $width}]
    for {set j 0} {$j < $up} {incr j} {
        foreach x [list 0 $right] {
            box values 0 0 0 0
            getcell ring_strip_p 90 child 0 0 parent $x [expr {$width + ($j + 1) * $length}]
        }
    }
    place_row $cell [expr {$turned ? 180 : 0}] [expr {$width + $side}] [expr {$width + $below}]
    return [list [list 0 0 [expr {$across * $length}] [expr {$ring_top + $width}]]]
}

proc enclosing {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach rectangle $boxes {
        lassign $rectangle a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

if {![dict exists $tests $cell_name]} {
    error "pairs.tcl draws [join [dict keys $tests] {, }], not $cell_name"
}
set test [dict get $tests $cell_name]
set layout [dict get $test layout]
set built {}
set rows {}
foreach cell [expr {$layout eq "ring" ? [list ring_strip_p [dict get $test inside]] : {finger_row serpentine}}] {
    read_built $cell
}

cellname create $cell_name
load $cell_name
units microns
snap internal
switch -- $layout {
    side  {set boxes [draw_side [dict get $test turn]]}
    stack {set boxes [draw_stack [dict get $test turn]]}
    ring  {set boxes [draw_ring [dict get $test inside] [dict get $test turn]]}
}
label_ports

set outline [enclosing $boxes]
box values {*}$outline
units internal
property FIXED_BBOX [box values]
units microns
cd [file join $cell_out mag]
save $cell_name
cd [file join $cell_out gds]
gds write $cell_name
