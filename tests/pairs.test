package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

proc draw {cell out args} {
    set status [catch {exec tclsh [file join $::root bin azuta] cell $cell {*}$args -out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# the cells a test places, drawn into its folder first
proc draw_all {out cells} {
    foreach cell $cells {
        lassign [draw $cell $out] status output
        if {$status} {
            error "drawing $cell failed: $output"
        }
    }
}

proc read_mag {out cell} {
    return [azuta::read_text [file join $out mag $cell.mag] "no $cell.mag in $out"]
}

# um per internal unit of a .mag
proc unit {text} {
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> a b]} {
        return [expr {0.01 * $a / $b}]
    }
    return 0.01
}

proc bbox {out cell} {
    set text [read_mag $out $cell]
    if {![regexp -line {^string FIXED_BBOX (.*)$} $text -> box]} {
        return none
    }
    lmap value $box {format %g [expr {$value * [unit $text]}]}
}

# placed children as {cell xx yy x y}: the diagonal of the transform and the offset in um
proc uses {out cell} {
    set text [read_mag $out $cell]
    set unit [unit $text]
    set result {}
    foreach {- child a b c d e f} [regexp -all -inline -line {^use (\S+) .*\n(?:timestamp .*\n)?transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $text] {
        lappend result [list $child $a $e [format %g [expr {$c * $unit}]] [format %g [expr {$f * $unit}]]]
    }
    return [lsort $result]
}

# flat netlist of a drawn cell, as ext2spice writes it for LVS
proc extracted {out cell} {
    set script [makeFile [string map [list @MAG@ [file join $out mag] @CELL@ $cell] {
        cd @MAG@
        load @CELL@
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -o @CELL@_x.spice
        quit -noprompt
    }] extract_$cell.tcl]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null
    return [file join $out mag ${cell}_x.spice]
}

test options-end {the end cell takes no size} -body {
    azuta::cells::options res_seg_end {-l 3}
} -returnCodes error -match glob -result {res_seg_end: unknown option '-l'*}

test options-serpentine {the capped serpentine takes no size} -body {
    azuta::cells::options serpentine {-l 3}
} -returnCodes error -match glob -result {serpentine: unknown option '-l'*}

test options-pair {a pair takes no size} -body {
    azuta::cells::options ring_p_serpentine {-length 2}
} -returnCodes error -match glob -result {ring_p_serpentine: unknown option '-length'*}

test draw-end-alone {the end cell is not drawn without its segment} -body {
    set out [makeDirectory end_alone]
    lassign [draw res_seg_end $out] status output
    list $status [string match "*no res_seg.mag in*" $output] [file exists [file join $out gds res_seg_end.gds]]
} -result {1 1 0}

test draw-end {the end cell holds one dummy segment, both heads on its one port, in a 1.645 by 7.67 um box} -body {
    set out [makeDirectory end]
    draw_all $out {res_seg res_seg_end}
    set text [azuta::read_text [extracted $out res_seg_end] none]
    list [bbox $out res_seg_end] [azuta::segment::ports $text res_seg_end end] \
        [lmap segment [azuta::segment::segments $text res_seg_end end] {lrange $segment 1 end}]
} -result {{0 0 1.645 7.67} SUB {{SUB SUB SUB 2}}}

test draw-serpentine {the capped serpentine extracts as three segments from A to B and two dummies} -body {
    set out [makeDirectory serpentine]
    draw_all $out {res_seg res_seg_end serpentine}
    set path [extracted $out serpentine]
    list [bbox $out serpentine] [azuta::segment::count $path serpentine A B] [azuta::segment::dummies $path serpentine] \
        [uses $out serpentine]
} -result {{0 0 6.8 7.67} 3 2 {{res_seg 1 1 1.645 0} {res_seg 1 1 2.815 0} {res_seg 1 1 3.985 0} {res_seg_end -1 1 1.645 0} {res_seg_end 1 1 5.155 0}}}

test draw-serpentine-alone {the capped serpentine is not drawn without its end cell} -body {
    set out [makeDirectory serpentine_alone]
    draw_all $out res_seg
    lassign [draw serpentine $out] status output
    list $status [string match "*no res_seg_end.mag in*" $output] [file exists [file join $out gds serpentine.gds]]
} -result {1 1 0}

# leaf rows of the pairs, drawn once
set rows [makeDirectory rows]
draw_all $rows {finger_row res_seg res_seg_end serpentine ring_strip_p}

test draw-stack {finger rows stand 0.36 um below the serpentine's tap and box to box above its heads} -body {
    draw_all $rows finger_serpentine_stack
    uses $rows finger_serpentine_stack
} -result {{finger_row 1 1 0 0} {finger_row 1 1 0 18.625} {serpentine 1 1 0 10.955}}

test draw-stack-flip {turned finger rows stand 0.135 um below the serpentine's tap and box to box above its heads} -body {
    draw_all $rows finger_serpentine_stack_flip
    uses $rows finger_serpentine_stack_flip
} -result {{finger_row 1 -1 0 10.595} {finger_row 1 -1 0 28.995} {serpentine 1 1 0 10.73}}

test draw-side {finger rows and the serpentine stand end to end, box to box} -body {
    draw_all $rows {finger_serpentine_side finger_serpentine_side_flip}
    list [uses $rows finger_serpentine_side] [uses $rows finger_serpentine_side_flip]
} -result {{{finger_row 1 1 0 0} {finger_row 1 1 14.48 0} {serpentine 1 1 7.68 0}} {{finger_row 1 -1 0 10.595} {finger_row 1 -1 14.48 10.595} {serpentine 1 1 7.68 0}}}

test draw-ring-serpentine {the serpentine stands 0.625 um from the ring at its end and 0.27 um at its tap} -body {
    draw_all $rows ring_p_serpentine
    lsearch -all -inline -not [uses $rows ring_p_serpentine] ring_strip_p*
} -result {{serpentine 1 1 1.035 0.68}}

test draw-ring-serpentine-flip {the turned serpentine stands 0.625 um from the ring at its end and box to box at its heads} -body {
    draw_all $rows ring_p_serpentine_flip
    lsearch -all -inline -not [uses $rows ring_p_serpentine_flip] ring_strip_p*
} -result {{serpentine -1 -1 7.835 8.08}}

test draw-ring-finger-row {the finger row stands box to box at its end and 0.135 um above the ring at its vss edge} -body {
    draw_all $rows {ring_p_finger_row ring_p_finger_row_flip}
    lmap cell {ring_p_finger_row ring_p_finger_row_flip} {
        lsearch -all -inline -not [uses $rows $cell] ring_strip_p*
    }
} -result {{{finger_row 1 1 0.41 0.545}} {{finger_row -1 -1 8.09 11.365}}}

test draw-pair-alone {a pair is not drawn without the rows it places} -body {
    set out [makeDirectory pair_alone]
    draw_all $out ring_strip_p
    lassign [draw ring_p_serpentine $out] status output
    list $status [string match "*no serpentine.gds in*" $output] [file exists [file join $out gds ring_p_serpentine.gds]]
} -result {1 1 0}

cleanupTests
