package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

proc draw {cell args} {
    set out [makeDirectory draw_[incr ::draws]]
    set status [catch {exec tclsh [file join $::root bin azuta] cell $cell {*}$args -out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output] $out]
}

proc files {dir} {
    lsort [lmap path [glob -nocomplain -directory $dir * */*] {
        string range $path [string length $dir/] end
    }]
}

# abutment box of a drawn cell, in magic's units of 5 nm
proc abutment {out cell} {
    set fd [open [file join $out mag $cell.mag]]
    set text [read $fd]
    close $fd
    regexp -line {^string FIXED_BBOX (.*)$} $text -> box
    return $box
}

proc extracted {out cell} {
    set script [makeFile [string map [list @MAG@ [file join $out mag] @CELL@ $cell] {
        cd @MAG@
        load @CELL@
        extract all
        ext2spice lvs
        ext2spice -o @CELL@_x.spice
        quit -noprompt
    }] extract.tcl]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null
    set fd [open [file join $out mag ${cell}_x.spice]]
    set text [read $fd]
    close $fd
    return $text
}

# switch_p
test switch-p-default {defaults of switch_p, its row as wide as its pmos} -body {
    azuta::cells::options switch_p {}
} -result {w 5.8 l 0.5 row_wn 0.42 row_wp 5.8}

test switch-p-width-past {a pmos width just under 0.42 um is refused} -body {
    azuta::cells::options switch_p {-w 0.415}
} -returnCodes error -result {switch_p: width -w 0.415 um is under the minimum of 0.42 um}

test switch-p-length-past {a length just under 0.5 um is refused} -body {
    azuta::cells::options switch_p {-l 0.495}
} -returnCodes error -result {switch_p: length -l 0.495 um is under the minimum of 0.5 um}

test switch-p-row-past {a pmos row narrower than the finger is refused} -body {
    azuta::cells::options switch_p {-w 3 -row_wp 2.995}
} -returnCodes error -result {switch_p: row width -row_wp 2.995 um is under the minimum of 3 um}

test switch-p-nrow-past {an nmos row under 0.42 um is refused} -body {
    azuta::cells::options switch_p {-row_wn 0.415}
} -returnCodes error -result {switch_p: row width -row_wn 0.415 um is under the minimum of 0.42 um}

test switch-p-inside {the least sizes are taken} -body {
    azuta::cells::options switch_p {-w 0.42 -l 0.5 -row_wn 0.42 -row_wp 0.42}
} -result {w 0.42 l 0.5 row_wn 0.42 row_wp 0.42}

test switch-p-unknown {an option of another cell is refused} -body {
    azuta::cells::options switch_p {-wp 2}
} -returnCodes error -result {switch_p: unknown option '-wp': options are -w, -l, -row_wn, -row_wp}

test switch-p-garbled {a non-number is refused} -body {
    azuta::cells::options switch_p {-w 5,8}
} -returnCodes error -result {switch_p: -w must be a number in um, got '5,8'}

# switch_n
test switch-n-default {defaults of switch_n, its row as wide as its nmos} -body {
    azuta::cells::options switch_n {}
} -result {w 1.5 l 0.5 row_wn 1.5 row_wp 0.42}

test switch-n-width-past {an nmos width just under 0.42 um is refused} -body {
    azuta::cells::options switch_n {-w 0.415}
} -returnCodes error -result {switch_n: width -w 0.415 um is under the minimum of 0.42 um}

test switch-n-length-past {a length just under 0.5 um is refused} -body {
    azuta::cells::options switch_n {-l 0.495}
} -returnCodes error -result {switch_n: length -l 0.495 um is under the minimum of 0.5 um}

test switch-n-row-past {an nmos row narrower than the finger is refused} -body {
    azuta::cells::options switch_n {-row_wn 1.495}
} -returnCodes error -result {switch_n: row width -row_wn 1.495 um is under the minimum of 1.5 um}

test switch-n-prow-past {a pmos row under 0.42 um is refused} -body {
    azuta::cells::options switch_n {-row_wp 0.415}
} -returnCodes error -result {switch_n: row width -row_wp 0.415 um is under the minimum of 0.42 um}

test switch-n-inside {the least sizes are taken} -body {
    azuta::cells::options switch_n {-w 0.42 -l 0.5 -row_wn 0.42 -row_wp 0.42}
} -result {w 0.42 l 0.5 row_wn 0.42 row_wp 0.42}

test switch-n-unknown {an unknown option is refused} -body {
    azuta::cells::options switch_n {-m 2}
} -returnCodes error -match glob -result {switch_n: unknown option '-m'*}

test switch-n-garbled {a non-number is refused} -body {
    azuta::cells::options switch_n {-row_wp {}}
} -returnCodes error -result {switch_n: -row_wp must be a number in um, got ''}

# finger_endcap
test endcap-default {the end cap defaults to the least row} -body {
    azuta::cells::options finger_endcap {}
} -result {row_wn 0.42 row_wp 0.42}

test endcap-past {a row width just under 0.42 um is refused} -body {
    list [catch {azuta::cells::options finger_endcap {-row_wn 0.415}} a] $a \
        [catch {azuta::cells::options finger_endcap {-row_wp 0.415}} b] $b
} -result {1 {finger_endcap: row width -row_wn 0.415 um is under the minimum of 0.42 um} 1 {finger_endcap: row width -row_wp 0.415 um is under the minimum of 0.42 um}}

test endcap-inside {any row from the least up is taken} -body {
    azuta::cells::options finger_endcap {-row_wn 0.42 -row_wp 6.61}
} -result {row_wn 0.42 row_wp 6.61}

test endcap-unknown {a device size is no option of the end cap} -body {
    azuta::cells::options finger_endcap {-w 1}
} -returnCodes error -result {finger_endcap: unknown option '-w': options are -row_wn, -row_wp}

test endcap-garbled {a non-number is refused} -body {
    azuta::cells::options finger_endcap {-row_wn 1..5}
} -returnCodes error -result {finger_endcap: -row_wn must be a number in um, got '1..5'}

test endcap-grid {a row width off the grid is refused} -body {
    azuta::cells::options finger_endcap {-row_wp 1.502}
} -returnCodes error -result {finger_endcap: -row_wp 1.502 um is off the 0.005 um grid}

# rows
test row3-options {a row of three takes the options of its leaf} -body {
    azuta::cells::options switch_n_row3 {-w 2}
} -result {w 2 l 0.5 row_wn 2 row_wp 0.42}

test row3-past {a row of three refuses what its leaf refuses, under its own name} -body {
    azuta::cells::options inv_pair_row3 {-l 0.495}
} -returnCodes error -result {inv_pair_row3: length -l 0.495 um is under the minimum of 0.5 um}

test finger-row-default {the mixed row is drawn at the widest row of its cells} -body {
    azuta::cells::options finger_row {}
} -result {inv_pair {wn 1.5 wp 5.8 l 1.0 row_wn 1.5 row_wp 5.8} switch_p {w 5.8 l 0.5 row_wn 1.5 row_wp 5.8} switch_n {w 1.5 l 0.5 row_wn 1.5 row_wp 5.8}}

test finger-row-options {the mixed row takes no options} -body {
    azuta::cells::options finger_row {-wn 2}
} -returnCodes error -result {finger_row takes no options, got '-wn 2'}

test common-row-order {the widest row wins in either order} -body {
    set a {row_wn 1.0 row_wp 6.61}
    set b {row_wn 2.5 row_wp 5.8}
    list [azuta::cells::common_row [list [list x $a] [list y $b]]] \
        [azuta::cells::common_row [list [list y $b] [list x $a]]]
} -result {{x {row_wn 2.5 row_wp 6.61} y {row_wn 2.5 row_wp 6.61}} {y {row_wn 2.5 row_wp 6.61} x {row_wn 2.5 row_wp 6.61}}}

test script-leaf-folder {a row of three is drawn from its leaf's folder} -body {
    file tail [file dirname [azuta::cells::script switch_p_row3]]
} -result switch_p

test script-missing {a cell without a drawing script is refused} -body {
    azuta::cells::script res_seg_row9
} -returnCodes error -result {no drawing script cells/*/res_seg_row9.tcl}

# drawings
test draw-switch-past {the drawing exits non-zero and writes nothing under 0.42 um} -body {
    lassign [draw switch_p -w 0.415] status output out
    list $status $output [files $out]
} -result {1 {azuta: switch_p: width -w 0.415 um is under the minimum of 0.42 um} {}}

test draw-switch-garbled {the drawing exits non-zero on a non-number} -body {
    lrange [draw switch_n -l half] 0 1
} -result {1 {azuta: switch_n: -l must be a number in um, got 'half'}}

test draw-endcap-unknown {the end cap drawing exits non-zero on an unknown option} -body {
    lrange [draw finger_endcap -height 10] 0 1
} -match glob -result {1 {azuta: finger_endcap: unknown option '-height'*}}

test draw-switch-least {the least switch sizes reach the layout} -body {
    lassign [draw switch_p -w 0.42 -l 0.5] status output out
    lassign [draw switch_n -w 0.42 -l 0.5] status_n output_n out_n
    list $status [regexp {pfet_g5v0d10v5 .*w=0.42 l=0.5} [extracted $out switch_p]] \
        $status_n [regexp {nfet_g5v0d10v5 .*w=0.42 l=0.5} [extracted $out_n switch_n]]
} -result {0 1 0 1}

test draw-switch-sizes {other switch sizes reach the layout} -body {
    lassign [draw switch_n -w 3.2 -l 1.5] status output out
    list $status [regexp {nfet_g5v0d10v5 .*w=3.2 l=1.5} [extracted $out switch_n]]
} -result {0 1}

test draw-common-height {cells drawn for one row share its height} -body {
    set boxes {}
    foreach {cell options} {
        inv_pair {-wn 1.5 -wp 6.61 -l 2}
        switch_p {-w 5.8 -row_wn 1.5 -row_wp 6.61}
        switch_n {-w 1.5 -row_wp 6.61}
        finger_endcap {-row_wn 1.5 -row_wp 6.61}
    } {
        lassign [draw $cell {*}$options] status output out
        lappend boxes $status [lindex [abutment $out $cell] 3]
    }
    set boxes
} -result {0 2281 0 2281 0 2281 0 2281}

test draw-row3-pitch {a row of three is three boxes wide} -body {
    lassign [draw switch_n -w 2] status output out
    lassign [draw switch_n_row3 -w 2] row_status row_output row_out
    lassign [abutment $out switch_n] - - width height
    list $status $row_status [abutment $row_out switch_n_row3] [expr {3 * $width}] $height
} -result {0 0 {0 0 876 1143} 876 1143}

test draw-row3-files {a row of three leaves its own cell and log only} -body {
    lassign [draw inv_pair_row3] status output out
    list $status [files $out]
} -result {0 {gds gds/inv_pair_row3.gds mag mag/inv_pair_row3.log mag/inv_pair_row3.mag}}

cleanupTests
