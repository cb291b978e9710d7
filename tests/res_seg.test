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

proc bbox {out cell} {
    set fd [open [file join $out mag $cell.mag]]
    set text [read $fd]
    close $fd
    if {![regexp -line {^string FIXED_BBOX (.*)$} $text -> box]} {
        return none
    }
    return $box
}

test res-seg-options-default {the segment is 2 um long unless told} -body {
    azuta::cells::options res_seg {}
} -result {l 2}

test res-seg-options-past {a length just under 0.51 um is refused} -body {
    azuta::cells::options res_seg {-l 0.505}
} -returnCodes error -result {res_seg: length -l 0.505 um is under the minimum of 0.51 um}

test res-seg-options-inside {the least length is taken} -body {
    azuta::cells::options res_seg {-l 0.51}
} -result {l 0.51}

test res-seg-options-garbled {a non-number is refused} -body {
    azuta::cells::options res_seg {-l 2um}
} -returnCodes error -result {res_seg: -l must be a number in um, got '2um'}

test res-seg-options-width {the width belongs to the device and is no option} -body {
    azuta::cells::options res_seg {-w 1.41}
} -returnCodes error -result {res_seg: unknown option '-w': options are -l}

test res-seg-options-grid {a length off the 5 nm grid is refused} -body {
    azuta::cells::options res_seg {-l 2.0025}
} -returnCodes error -match glob -result {*off the 0.005 um grid}

test res-seg-row-options {the serpentine takes no sizes} -body {
    azuta::cells::options res_seg_row3 {-l 3}
} -returnCodes error -match glob -result {res_seg_row3: unknown option '-l'*}

test res-seg-draw-past {the drawing exits non-zero under 0.51 um} -body {
    draw res_seg [makeDirectory past] -l 0.505
} -result {1 {azuta: res_seg: length -l 0.505 um is under the minimum of 0.51 um}}

test res-seg-draw-least {the least length extracts as l = 0.51} -body {
    set out [makeDirectory least]
    lassign [draw res_seg $out -l 0.51] status
    list $status [azuta::segment::segments [azuta::read_text [extracted $out res_seg] none] res_seg least]
} -result {0 {{X0 A B SUB 0.51}}}

test res-seg-draw-default {the default segment extracts as l = 2 in its 1.17 by 7.67 um box} -body {
    set out [makeDirectory default]
    lassign [draw res_seg $out] status
    list $status [azuta::segment::segments [azuta::read_text [extracted $out res_seg] none] res_seg default] [bbox $out res_seg]
} -result {0 {{X0 A B SUB 2}} {0 0 117 767}}

test res-seg-draw-long {a 3 um segment extracts as l = 3} -body {
    set out [makeDirectory long]
    lassign [draw res_seg $out -l 3] status
    list $status [azuta::segment::segments [azuta::read_text [extracted $out res_seg] none] res_seg long]
} -result {0 {{X0 A B SUB 3}}}

test res-seg-row {the drawn serpentine extracts as three segments from A to B in a box of three pitches} -body {
    set out [makeDirectory row]
    lassign [draw res_seg $out] first
    lassign [draw res_seg_row3 $out] second
    list $first $second [azuta::segment::count [extracted $out res_seg_row3] res_seg_row3 A B] [bbox $out res_seg_row3]
} -result {0 0 3 {0 0 351 767}}

test res-seg-row-alone {the serpentine is not drawn without its segment} -body {
    set out [makeDirectory row_alone]
    lassign [draw res_seg_row3 $out] status output
    list $status [file exists [file join $out gds res_seg_row3.gds]]
} -result {1 0}

cleanupTests
