package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

proc run_cell {tool cell out args} {
    set status [catch {exec tclsh $tool cell $cell {*}$args -out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

proc draw {cell args} {
    set out [makeDirectory draw_[incr ::draws]]
    lassign [run_cell [file join $::root bin azuta] $cell $out {*}$args] status output
    return [list $status $output $out]
}

# the leaf cells a test cell places, drawn into its folder first
proc draw_with_strips {tool cell} {
    set out [makeDirectory built_[incr ::draws]]
    foreach leaf {ring_strip_p ring_strip_n inv_pair} {
        lassign [run_cell [file join $::root bin azuta] $leaf $out] status output
        if {$status} {
            error "drawing $leaf failed: $output"
        }
    }
    lassign [run_cell $tool $cell $out] status output
    return [list $status $output $out]
}

# tool copy with one drawing script mapped
proc tool_copy {name script map} {
    set copy [makeDirectory $name]
    foreach folder {bin azuta cells} {
        file copy [file join $::root $folder] $copy
    }
    set path [file join $copy cells ring_strip $script]
    set fd [open $path]
    set text [read $fd]
    close $fd
    set fd [open $path w]
    puts -nonewline $fd [string map $map $text]
    close $fd
    return [file join $copy bin azuta]
}

proc read_mag {out cell} {
    set fd [open [file join $out mag $cell.mag]]
    set text [read $fd]
    close $fd
    return $text
}

# magic's extraction of a drawn cell, as its .ext text
proc extracted {out cell} {
    set script [makeFile [string map [list @MAG@ [file join $out mag] @CELL@ $cell] {
        cd @MAG@
        load @CELL@
        extract all
        quit -noprompt
    }] extract_$cell.tcl]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null
    set fd [open [file join $out mag $cell.ext]]
    set text [read $fd]
    close $fd
    return $text
}

proc root_of {parents node} {
    while {[dict exists $parents $node]} {
        set node [dict get $parents $node]
    }
    return $node
}

# ports, devices, and the nets that the port and every strip's port fall into.
# A p+ strip's port is the substrate, so p+ strips fall into one net even apart.
proc wiring {text} {
    set ports {}
    set devices 0
    set instances {}
    set parents {}
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            use {lappend instances [lindex $line 2]}
            port {lappend ports [lindex $line 1]}
            device - fet {incr devices}
            merge {
                set a [root_of $parents [lindex $line 1]]
                set b [root_of $parents [lindex $line 2]]
                if {$a ne $b} {
                    dict set parents $a $b
                }
            }
        }
    }
    set port [lindex $ports 0]
    set nets [lsort -unique [lmap node [list $port {*}[lmap one $instances {string cat $one / $port}]] {root_of $parents $node}]]
    return [list ports $ports devices $devices nets [llength $nets]]
}

test options-default {defaults of both strips} -body {
    list [azuta::cells::options ring_strip_p {}] [azuta::cells::options ring_strip_n {}]
} -result {{length 2 width 0.41} {length 2 width 0.41}}

test options-length-past {a strip just under 0.36 um long is refused} -body {
    azuta::cells::options ring_strip_p {-length 0.355}
} -returnCodes error -match glob -result {*length -length 0.355 um is under the minimum of 0.36 um}

test options-width-past {a strip just under 0.41 um wide is refused} -body {
    azuta::cells::options ring_strip_n {-width 0.405}
} -returnCodes error -match glob -result {*width -width 0.405 um is under the minimum of 0.41 um}

test options-inside {the least length and width are taken} -body {
    azuta::cells::options ring_strip_n {-length 0.36 -width 0.41}
} -result {length 0.36 width 0.41}

test options-garbled {a non-number is refused} -body {
    azuta::cells::options ring_strip_p {-length 2um}
} -returnCodes error -match glob -result {*-length must be a number in um, got '2um'}

test options-unknown {an unknown option is refused} -body {
    azuta::cells::options ring_strip_p {-l 2}
} -returnCodes error -match glob -result {*unknown option '-l': options are -length, -width}

test options-grid {a length off the 5 nm grid is refused} -body {
    azuta::cells::options ring_strip_p {-length 2.0025}
} -returnCodes error -match glob -result {*off the 0.005 um grid}

test options-test-cell {a test cell takes no size} -body {
    azuta::cells::options ring_p_inv {-length 2}
} -returnCodes error -match glob -result {*unknown option '-length'*}

test draw-length-past {the drawing exits non-zero under 0.36 um} -body {
    lrange [draw ring_strip_p -length 0.355] 0 1
} -match glob -result {1 {*under the minimum of 0.36 um*}}

test draw-width-past {the drawing exits non-zero under 0.41 um} -body {
    lrange [draw ring_strip_n -width 0.405] 0 1
} -match glob -result {1 {*under the minimum of 0.41 um*}}

test draw-garbled {the drawing exits non-zero on a non-number} -body {
    lrange [draw ring_strip_n -length two] 0 1
} -match glob -result {1 {*must be a number*}}

test draw-least {the least strip has its size as abutment box, one port and no device} -body {
    lassign [draw ring_strip_p -length 0.36 -width 0.41] status output out
    list $status [regexp -line {^string FIXED_BBOX 0 0 72 82$} [read_mag $out ring_strip_p]] \
        [wiring [extracted $out ring_strip_p]]
} -result {0 1 {ports VSS devices 0 nets 1}}

test draw-sizes {other sizes reach the layout} -body {
    lassign [draw ring_strip_n -length 5 -width 0.8] status output out
    set mag [read_mag $out ring_strip_n]
    list $status [regexp -line {^string FIXED_BBOX 0 0 1000 160$} $mag] [regexp -line {^rect -66 -66 1066 226$} $mag]
} -result {0 1 1}

test strip-ports {the n+ strip's one port is VDD} -body {
    lassign [draw ring_strip_n] status output out
    list $status [wiring [extracted $out ring_strip_n]]
} -result {0 {ports VDD devices 0 nets 1}}

test row-wiring {each row of three is one net on its port, with no device} -body {
    lmap cell {ring_strip_p_row3 ring_strip_n_row3} {
        lassign [draw_with_strips [file join $root bin azuta] $cell] status output out
        list $status [wiring [extracted $out $cell]]
    }
} -result {{0 {ports VSS devices 0 nets 1}} {0 {ports VDD devices 0 nets 1}}}

test ring-wiring {the closed n+ ring is one net on VDD, with no device} -body {
    lassign [draw_with_strips [file join $root bin azuta] ring_n_test] status output out
    list $status [wiring [extracted $out ring_n_test]]
} -result {0 {ports VDD devices 0 nets 1}}

test ring-open {an n+ ring with its right side moved out is seen as two nets} -body {
    set tool [tool_copy open_ring ring_test.tcl [list {place $strip 90 $right $y} {place $strip 90 [expr {$right + 3}] $y}]]
    lassign [draw_with_strips $tool ring_n_test] status output out
    list $status [dict get [wiring [extracted $out ring_n_test]] nets]
} -result {0 2}

test pair-place {inv_pair sits 0.76 um from the ring's lower and left strips in both turns} -body {
    lmap cell {ring_p_inv ring_p_inv_flip} {
        lassign [draw_with_strips [file join $root bin azuta] $cell] status output out
        list $status [regexp -inline -line {^transform .*$} [lindex [regexp -inline {use inv_pair[^\n]*\n[^<]*} [read_mag $out $cell]] 0]]
    }
} -result {{0 {{transform 1 0 234 0 1 207}}} {0 {{transform -1 0 626 0 -1 2273}}}}

test pair-missing-cell {a pair without a built inv_pair is refused} -body {
    set out [makeDirectory no_inv]
    foreach leaf {ring_strip_p ring_strip_n} {
        run_cell [file join $root bin azuta] $leaf $out
    }
    run_cell [file join $root bin azuta] ring_p_inv $out
} -match glob -result {1 {*no inv_pair.mag in *}}

test row-no-box {a row of strips that have no abutment box is refused} -body {
    set tool [tool_copy no_box ring_strip.tcl [list {property FIXED_BBOX [box values]} {}]]
    set out [makeDirectory no_box_out]
    run_cell $tool ring_strip_p $out
    run_cell $tool ring_strip_p_row3 $out
} -match glob -result {1 {*ring_strip_p has no abutment box*}}

cleanupTests
