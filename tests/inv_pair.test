package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

proc draw {args} {
    set out [makeDirectory draw_[incr ::draws]]
    set status [catch {exec tclsh [file join $::root bin azuta] cell inv_pair {*}$args -out $out 2>@1} output]
    return [list $status [string trim $output] $out]
}

# bin/azuta cell in a folder
proc cell_in {dir tool args} {
    set status [catch {exec sh -c {cd "$1" && shift && exec tclsh "$@"} cell $dir $tool cell inv_pair {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# tool copy, drawing script mapped
proc tool_copy {name map} {
    set copy [makeDirectory $name]
    foreach folder {bin azuta cells} {
        file copy [file join $::root $folder] $copy
    }
    set script [file join $copy cells inv_pair inv_pair.tcl]
    set fd [open $script]
    set text [read $fd]
    close $fd
    set fd [open $script w]
    puts $fd [string map $map $text]
    close $fd
    return [file join $copy bin azuta]
}

proc files {dir} {
    lsort [lmap path [glob -nocomplain -directory $dir * */* .* */.*] {
        if {[file tail $path] in {. ..}} continue
        string range $path [string length $dir/] end
    }]
}

# abutment box and port rectangles of a drawn cell, in magic's units of 5 nm
proc abutment {out} {
    set fd [open [file join $out mag inv_pair.mag]]
    set text [read $fd]
    close $fd
    regexp -line {^string FIXED_BBOX (.*)$} $text -> box
    set ports {}
    foreach {- area name} [regexp -all -line -inline {^rlabel metal1 (\S+ \S+ \S+ \S+) 0 (\S+)$} $text] {
        dict set ports $name $area
    }
    return [list $box $ports]
}

proc extracted {out} {
    set script [makeFile [string map [list @MAG@ [file join $out mag]] {
        cd @MAG@
        load inv_pair
        extract all
        ext2spice lvs
        ext2spice -o inv_pair_x.spice
        quit -noprompt
    }] extract.tcl]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null
    set fd [open [file join $out mag inv_pair_x.spice]]
    set text [read $fd]
    close $fd
    return $text
}

test cell-options-default {defaults of inv_pair} -body {
    azuta::cells::options inv_pair {}
} -result {wn 1.5 wp 5.8 l 1.0 row_wn 1.5 row_wp 5.8}

test cell-options-width-past {a width just under 0.42 um is refused} -body {
    azuta::cells::options inv_pair {-wn 0.41}
} -returnCodes error -match glob -result {*width -wn 0.41 um is under the minimum of 0.42 um}

test cell-options-pwidth-past {a pmos width just under 0.42 um is refused} -body {
    azuta::cells::options inv_pair {-wp 0.41}
} -returnCodes error -match glob -result {*width -wp 0.41 um is under*}

test cell-options-length-past {a length just under 0.5 um is refused} -body {
    azuta::cells::options inv_pair {-l 0.49}
} -returnCodes error -match glob -result {*length -l 0.49 um is under the minimum of 0.5 um}

test cell-options-inside {the least width and length are taken} -body {
    azuta::cells::options inv_pair {-wn 0.42 -wp 0.42 -l 0.5}
} -result {wn 0.42 wp 0.42 l 0.5 row_wn 0.42 row_wp 0.42}

test cell-options-row-past {a row narrower than the nmos is refused} -body {
    azuta::cells::options inv_pair {-wn 2 -row_wn 1.995}
} -returnCodes error -match glob -result {*row width -row_wn 1.995 um is under the minimum of 2 um}

test cell-options-prow-past {a row narrower than the pmos is refused} -body {
    azuta::cells::options inv_pair {-row_wp 5.795}
} -returnCodes error -match glob -result {*row width -row_wp 5.795 um is under the minimum of 5.8 um}

test cell-options-row-inside {a row as wide as the devices is taken} -body {
    azuta::cells::options inv_pair {-row_wp 5.8 -wn 2 -row_wn 2}
} -result {wn 2 wp 5.8 l 1.0 row_wn 2 row_wp 5.8}

test cell-options-row-default {the row follows the devices unless given} -body {
    azuta::cells::options inv_pair {-wn 3 -wp 7.5 -row_wp 9}
} -result {wn 3 wp 7.5 l 1.0 row_wn 3 row_wp 9}

test cell-options-row-garbled {a row width that is no number is refused} -body {
    azuta::cells::options inv_pair {-row_wn wide}
} -returnCodes error -match glob -result {*-row_wn must be a number in um, got 'wide'}

test cell-options-garbled {a non-number is refused} -body {
    azuta::cells::options inv_pair {-wn 1.5x}
} -returnCodes error -match glob -result {*-wn must be a number in um, got '1.5x'}

test cell-options-unknown {an unknown option is refused} -body {
    azuta::cells::options inv_pair {-width 2}
} -returnCodes error -match glob -result {*unknown option '-width'*}

test cell-options-unpaired {an option without a value is refused} -body {
    azuta::cells::options inv_pair {-wn}
} -returnCodes error -match glob -result {*options come in pairs*}

test cell-options-grid {a size off the 5 nm grid is refused} -body {
    azuta::cells::options inv_pair {-l 0.5025}
} -returnCodes error -match glob -result {*off the 0.005 um grid}

test cell-options-cell {an unknown cell is refused} -body {
    azuta::cells::options nokit_cell {}
} -returnCodes error -match glob -result {unknown cell 'nokit_cell'*}

test draw-width-past {the drawing exits non-zero under 0.42 um} -body {
    lrange [draw -wn 0.41] 0 1
} -match glob -result {1 {*under the minimum of 0.42 um*}}

test draw-length-past {the drawing exits non-zero under 0.5 um} -body {
    lrange [draw -l 0.49] 0 1
} -match glob -result {1 {*under the minimum of 0.5 um*}}

test draw-garbled {the drawing exits non-zero on a non-number} -body {
    lrange [draw -l one] 0 1
} -match glob -result {1 {*must be a number*}}

test draw-unknown {the drawing exits non-zero on an unknown option} -body {
    lrange [draw -m 2] 0 1
} -match glob -result {1 {*unknown option '-m'*}}

test draw-least {the least sizes are drawn with those sizes} -body {
    lassign [draw -wn 0.42 -wp 0.42 -l 0.5] status output out
    set netlist [extracted $out]
    list $status [regexp {nfet_g5v0d10v5 .*w=0.42 l=0.5} $netlist] [regexp {pfet_g5v0d10v5 .*w=0.42 l=0.5} $netlist]
} -result {0 1 1}

test draw-sizes {other sizes reach the layout} -body {
    lassign [draw -wn 3 -wp 9.5 -l 2] status output out
    set netlist [extracted $out]
    list $status [regexp {nfet_g5v0d10v5 .*w=3 l=2} $netlist] [regexp {pfet_g5v0d10v5 .*w=9.5 l=2} $netlist]
} -result {0 1 1}

test draw-abutment {rails run across the abutment box} -body {
    lassign [draw] status output out
    lassign [abutment $out] box ports
    list $status $box [dict get $ports VDD] [dict get $ports VSS]
} -result {0 {0 0 392 2119} {0 1962 392 2020} {0 46 392 104}}

test draw-row-height {a wider pmos row raises the box and the vdd rail and keeps the gate line} -body {
    lassign [draw -row_wp 7.0] status output out
    lassign [abutment $out] box ports
    list $status $box [dict get $ports VDD] [dict get $ports IN]
} -result {0 {0 0 392 2359} {0 2202 392 2260} {167 595 225 653}}

test draw-out-missing {-out without a value is refused and nothing is written} -body {
    set dir [makeDirectory out_missing]
    list {*}[cell_in $dir [file join $root bin azuta] -out] [files $dir]
} -result {1 {azuta: cell: -out needs a value} {}}

test draw-out-option {-out followed by another option is refused} -body {
    set dir [makeDirectory out_option]
    list {*}[cell_in $dir [file join $root bin azuta] -out -wn 2] [files $dir]
} -result {1 {azuta: cell: -out needs a value} {}}

test draw-width-missing {a size option without a value is refused and nothing is written} -body {
    set dir [makeDirectory width_missing]
    list {*}[cell_in $dir [file join $root bin azuta] -wn] [files $dir]
} -result {1 {azuta: cell: -wn needs a value} {}}

test draw-unknown-nothing {an unknown option writes nothing} -body {
    set dir [makeDirectory unknown_nothing]
    lassign [cell_in $dir [file join $root bin azuta] -m 2] status output
    list $status [string match "*unknown option '-m'*" $output] [files $dir]
} -result {1 1 {}}

test draw-failed {a drawing that fails after magic wrote both files leaves no cell} -body {
    set tool [tool_copy failing_tool [list "gds write inv_pair" "gds write inv_pair\nerror {deliberate test failure}"]]
    set out [makeDirectory failed_out]
    lassign [cell_in $out $tool -out $out] status output
    list $status [string match "*drawing failed: deliberate test failure*" $output] [files $out]
} -result {1 1 {mag mag/inv_pair.log}}

test draw-no-gds {a drawing that writes no gds leaves no mag either} -body {
    set tool [tool_copy no_gds_tool [list "gds write inv_pair" ""]]
    set out [makeDirectory no_gds_out]
    lassign [cell_in $out $tool -out $out] status output
    list $status $output [files $out]
} -result {1 {azuta: magic wrote no gds for inv_pair} {mag mag/inv_pair.log}}

test draw-files {a drawing leaves the cell, its log and nothing else} -body {
    lassign [draw] status output out
    list $status [files $out]
} -result {0 {gds gds/inv_pair.gds mag mag/inv_pair.log mag/inv_pair.mag}}

cleanupTests
