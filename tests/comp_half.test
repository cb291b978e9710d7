package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set tool [file join $root bin azuta]
set cases [file join $root tests cases]
set ports {IN PO X Y TAIL PS CLKI EN Q QO VDD VSS}
set least {
    w_pre 0.42 l_pre 0.5 w_load 0.42 l_load 0.5 w_bias 0.42 l_bias 0.5 w_input 0.42 l_input 0.5
    w_latch_n 0.42 w_latch_p 0.42 l_latch 0.5 w_reset 0.42 l_reset 0.5 w_tail 0.42 l_tail 0.5
    w_gate_n 0.42 w_gate_p 0.42 l_gate 0.5
}

proc run_tool {args} {
    set status [catch {exec tclsh $::tool {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

proc draw {args} {
    set out [makeDirectory draw_[incr ::draws]]
    return [list {*}[run_tool cell comp_half {*}$args -out $out] $out]
}

proc options_of {sizes} {
    return [concat {*}[lmap {key value} $sizes {list -$key $value}]]
}

proc read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# flat extraction of a drawn cell
proc extracted {out cell} {
    set dir [file join $out mag]
    set script [makeFile [string map [list @DIR@ $dir @CELL@ $cell] {
        path search +@DIR@
        load @CELL@
        extract path @DIR@
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -o @DIR@/@CELL@_x.spice
        quit -noprompt
    }] extract_[incr ::extracts].tcl]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null
    return [read_text [file join $dir ${cell}_x.spice]]
}

# {type gate {drain source} l w} of each transistor
proc devices {netlist} {
    set found {}
    foreach line [split $netlist \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(n|p)fet_g5v0d10v5 .*w=(\S+) l=(\S+)} \
                $line -> drain gate source type w l]} continue
        lappend found [list $type $gate [lsort [list $drain $source]] $l $w]
    }
    return $found
}

# fingers and summed width of each device, inner nets shown as *
proc totals {devices} {
    set result {}
    foreach device $devices {
        lassign $device type gate ends l w
        set ends [lsort [lmap net $ends {expr {$net in $::ports ? $net : "*"}}]]
        set key [list $type $gate $ends $l]
        dict update result $key entry {
            lassign [expr {[info exists entry] ? $entry : {0 0}}] count sum
            set entry [list [incr count] [format %.3f [expr {$sum + $w}]]]
        }
    }
    return [lsort -index 0 -stride 2 $result]
}

# name {x0 y0 x1 y1} of each label and the abutment box, in the .mag's units
proc labels {mag} {
    set text [read_text $mag]
    set found {}
    foreach {- x0 y0 x1 y1 name} [regexp -all -inline -line {^rlabel metal1 (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $text] {
        dict set found $name [list $x0 $y0 $x1 $y1]
    }
    regexp -line {^string FIXED_BBOX (.*)$} $text -> box
    dict set found box $box
    return $found
}

test comp_half-options-default {defaults of comp_half from its schematic} -body {
    azuta::cells::options comp_half {}
} -result {w_pre 8.4 l_pre 1.0 w_load 4.0 l_load 2.0 w_bias 0.42 l_bias 3.0 w_input 8.4 l_input 1.0 w_latch_n 12.2 w_latch_p 4.7 l_latch 1.0 w_reset 1.0 l_reset 0.5 w_tail 6.0 l_tail 0.5 w_gate_n 1.0 w_gate_p 1.0 l_gate 0.5}

test comp_half-options-past {every size 5 nm under its least value is refused, lengths against 0.5 um} -body {
    set wrong {}
    dict for {key value} $least {
        set past [expr {$value - 0.005}]
        set what [expr {[string match l* $key] ? "length" : "width"}]
        if {![catch {azuta::cells::options comp_half [list -$key $past]} message]
                || ![string match "comp_half: $what -$key $past um is under the minimum of $value um" $message]} {
            lappend wrong $key $message
        }
    }
    set wrong
} -result {}

test comp_half-options-inside {every size at its least value is taken} -body {
    azuta::cells::options comp_half [options_of $least]
} -result [dict merge [azuta::cells::options comp_half {}] $least]

test comp_half-options-length-over-width {a length between the least width and the least length is refused} -body {
    azuta::cells::options comp_half {-l_gate 0.45}
} -returnCodes error -result {comp_half: length -l_gate 0.45 um is under the minimum of 0.5 um}

test comp_half-options-garbled {a non-number is refused} -body {
    azuta::cells::options comp_half {-w_pre 8.4x}
} -returnCodes error -result {comp_half: -w_pre must be a number in um, got '8.4x'}

test comp_half-options-empty {an empty size is refused} -body {
    azuta::cells::options comp_half {-l_tail {}}
} -returnCodes error -result {comp_half: -l_tail must be a number in um, got ''}

test comp_half-options-unknown {an option of another cell is refused} -body {
    azuta::cells::options comp_half {-wn 2}
} -returnCodes error -match glob -result {comp_half: unknown option '-wn': options are -w_pre, -l_pre, *}

test comp_half-options-grid {a width off the 5 nm grid is refused} -body {
    azuta::cells::options comp_half {-w_tail 5.9025}
} -returnCodes error -result {comp_half: -w_tail 5.9025 um is off the 0.005 um grid}

test comp_half-draw-past {the drawing exits non-zero 5 nm under the least input width and writes nothing} -body {
    lassign [draw -w_input 0.415] status output out
    list $status $output [glob -nocomplain -directory $out *]
} -result {1 {azuta: comp_half: width -w_input 0.415 um is under the minimum of 0.42 um} {}}

test comp_half-draw-length-past {the drawing exits non-zero 5 nm under the least length} -body {
    lrange [draw -l_pre 0.495] 0 1
} -result {1 {azuta: comp_half: length -l_pre 0.495 um is under the minimum of 0.5 um}}

test comp_half-draw-garbled {the drawing exits non-zero on a non-number} -body {
    lrange [draw -w_tail six] 0 1
} -result {1 {azuta: comp_half: -w_tail must be a number in um, got 'six'}}

test comp_half-draw-unknown {the drawing exits non-zero on an unknown option} -body {
    lrange [draw -m 2] 0 1
} -match glob -result {1 {azuta: comp_half: unknown option '-m'*}}

test comp_half-draw-name-garbled {a cell name that is no identifier is refused} -body {
    lrange [draw -name comp/half] 0 1
} -result {1 {azuta: cell: -name takes a cell name of letters, digits and underscores, got 'comp/half'}}

test comp_half-draw-name-missing {-name without a value is refused} -body {
    lrange [draw -name] 0 1
} -result {1 {azuta: cell: -name needs a value}}

test comp_half-draw-name {a half is written under the name it is given} -body {
    lassign [draw -name comp_half_b] status output out
    set mag [file join $out mag comp_half_b.mag]
    list $status [lsort [glob -tails -directory $out */*]] [regexp -line {^string FIXED_BBOX 0 0 \d+ \d+$} [read_text $mag]]
} -result {0 {gds/comp_half_b.gds mag/comp_half_b.log mag/comp_half_b.mag} 1}

test comp_half-draw-least {the least sizes reach every device} -body {
    lassign [draw {*}[options_of $least]] status output out
    set devices [devices [extracted $out comp_half]]
    list $status [llength $devices] [lsort -unique [lmap device $devices {lrange $device 3 4}]]
} -result {0 13 {{0.5 0.42}}}

test comp_half-draw-default {the default sizes folded into fingers of at most 2.1 um (nfet) and 2.4 um (pfet)} -body {
    lassign [draw] status output out
    list $status [totals [devices [extracted $out comp_half]]]
} -result {0 {{n CLKI {TAIL VSS} 0.5} {3 6.000} {n EN {PS VSS} 3} {1 0.420} {n IN {PO PS} 1} {4 8.400} {n PO {* TAIL} 1} {4 8.400} {n QO {* Q} 0.5} {1 1.000} {n X {* VSS} 0.5} {1 1.000} {n Y {* X} 1} {6 12.210} {p CLKI {* VDD} 0.5} {1 1.000} {p CLKI {VDD X} 0.5} {1 1.000} {p PO {PO VDD} 2} {2 4.000} {p QO {Q VDD} 0.5} {1 1.000} {p X {Q VDD} 0.5} {1 1.000} {p Y {VDD X} 1} {2 4.700}}}

test comp_half-draw-inner-nets {the latch input pair drain and the NAND2 middle are one net each} -body {
    lassign [draw -w_gate_n 2.5] status output out
    set inner {}
    foreach device [devices [extracted $out comp_half]] {
        foreach net [lindex $device 2] {
            if {$net ni $ports} {
                dict incr inner $net
            }
        }
    }
    list $status [lsort -integer [dict values $inner]]
} -result {0 {4 11}}

test comp_half-draw-heights {pins and box height stay put when the sizes change, the width does not} -body {
    lassign [draw {*}[options_of $least]] - - small
    lassign [draw -w_pre 20 -w_latch_n 7.005 -w_load 9.5 -w_gate_n 2.5] - - large
    set small [labels [file join $small mag comp_half.mag]]
    set large [labels [file join $large mag comp_half.mag]]
    set moved {}
    foreach net $ports {
        if {[lrange [dict get $small $net] 1 1] ne [lrange [dict get $large $net] 1 1]
                || [lindex [dict get $small $net] 3] ne [lindex [dict get $large $net] 3]} {
            lappend moved $net
        }
    }
    list $moved [expr {[lindex [dict get $small box] 3] == [lindex [dict get $large box] 3]}] \
        [expr {[lindex [dict get $small box] 2] < [lindex [dict get $large box] 2]}]
} -result {{} 1 1}

test comp_half-draw-own-sizes {two halves under two names keep their own input widths} -body {
    set out [makeDirectory own_sizes]
    set a [run_tool cell comp_half -name comp_half_a -w_pre 5.885 -out $out]
    set b [run_tool cell comp_half -name comp_half_b -out $out]
    set widths {}
    foreach cell {comp_half_a comp_half_b} {
        dict for {key entry} [totals [devices [extracted $out $cell]]] {
            if {[lindex $key 1] eq "IN"} {
                lappend widths $cell $entry
            }
        }
    }
    list [lindex $a 0] [lindex $b 0] $widths
} -result {0 0 {comp_half_a {3 5.880} comp_half_b {4 8.400}}}

test comp_half-parts {the halves of the narrow pair, each under its own name} -body {
    lmap part [azuta::cells::placed [file join $cases pair_narrow comparator_pair.spice]] {
        lassign $part name cell sizes
        list $name $cell [lrange $sizes 0 3]
    }
} -result {{comp_half_a comp_half {-w_pre 5.885 -l_pre 1.0}} {comp_half_b comp_half {-w_pre 8.405 -l_pre 1.0}}}

test comp_half-parts-missing {a missing test cell schematic is refused} -body {
    azuta::cells::placed [file join $cases pair_none comparator_pair.spice]
} -returnCodes error -match glob -result {no test cell schematic */pair_none/comparator_pair.spice}

test comp_half-parts-garbled {a schematic without the test cell's subcircuit is refused} -body {
    azuta::cells::placed [file join $cases pair_garbled comparator_pair.spice]
} -returnCodes error -match glob -result {*comparator_pair.spice has no .subckt comparator_pair closed by .ends}

test comp_half-parts-unclosed {a subcircuit without .ends is refused} -body {
    azuta::cells::placed [file join $cases pair_unclosed comparator_pair.spice]
} -returnCodes error -match glob -result {*comparator_pair.spice has no .subckt comparator_pair closed by .ends}

test comp_half-parts-foreign {an instance of a cell that is not drawn is refused} -body {
    azuta::cells::placed [file join $cases pair_foreign comparator_pair.spice]
} -returnCodes error -match glob -result {*: instance xb is of 'comp_halfx', which is not a drawn cell}

test comp_half-parts-empty {a test cell without instances is refused} -body {
    azuta::cells::placed [file join $cases pair_empty comparator_pair.spice]
} -returnCodes error -match glob -result {*: comparator_pair has no instance of a drawn cell}

# a test cell schematic of the cases beside the pair's placing script
proc pair_copy {case} {
    set dir [makeDirectory pair_$case]
    file copy -force [file join $::cases pair_$case comparator_pair.spice] $dir
    file copy -force [file join $::root cells comp_half comparator_pair.tcl] $dir
    return $dir
}

test comp_half-place-missing {place exits non-zero on a missing schematic} -body {
    run_tool place [file join [makeDirectory place_missing] comparator_pair.spice] -out [makeDirectory place_missing_out]
} -match glob -result {1 {azuta: no test cell schematic */comparator_pair.spice}}

test comp_half-place-no-script {place exits non-zero without a placing script and draws nothing} -body {
    set out [makeDirectory no_script_out]
    set result [run_tool place [file join $cases pair_narrow comparator_pair.spice] -out $out]
    list {*}$result [glob -nocomplain -directory $out *]
} -match glob -result {1 {azuta: no placing script */pair_narrow/comparator_pair.tcl} {}}

test comp_half-place-one {a pair of one half is refused by the placing script} -body {
    set dir [pair_copy one]
    set out [makeDirectory one_out]
    lassign [run_tool place [file join $dir comparator_pair.spice] -out $out] status output
    list $status [string match "*drawing failed: comparator_pair places two halves, its schematic gives 1*" $output] \
        [file exists [file join $out gds comparator_pair.gds]]
} -result {1 1 0}

test comp_half-place-narrow {the mirrored halves cross X with Y and Q with QO and join TAIL and PS at the axis} -body {
    set dir [pair_copy narrow]
    set out [makeDirectory narrow_out]
    lassign [run_tool place [file join $dir comparator_pair.spice] -out $out] status output
    set devices [devices [extracted $out comparator_pair]]

    # latch pfets at l_latch 1.0, and the NAND2 pfets
    set latch {}
    set gated {}
    set feeding {}
    set tails {}
    set sources {}
    set inputs {}
    foreach device $devices {
        lassign $device type gate ends l w
        set other [lsearch -inline -not $ends VDD]
        if {$type eq "p" && $l == 1.0} {
            dict set latch $other $gate
        }
        if {$type eq "p" && $l == 0.5 && $gate ne "CLKI" && $gate eq "DOUT"} {
            lappend gated $other
        }
        if {$type eq "p" && $l == 0.5 && $gate ne "CLKI" && $other eq "DOUT"} {
            lappend feeding $gate
        }
        if {$type eq "n" && $gate eq "CLKI"} {
            lappend tails [lsearch -inline -not $ends VSS]
        }
        if {$type eq "n" && $gate eq "EN"} {
            lappend sources [lsearch -inline -not $ends VSS]
        }
        if {$type eq "n" && $gate in {INP INN}} {
            dict update inputs $gate sum {
                set sum [format %.3f [expr {[info exists sum] ? $sum + $w : $w}]]
            }
        }
    }
    lassign [dict keys $latch] x_a x_b
    set crossed [expr {[dict size $latch] == 2 && [dict get $latch $x_a] eq $x_b && [dict get $latch $x_b] eq $x_a}]
    set q_crossed [expr {[llength $gated] == 1 && [lindex $gated 0] in $feeding}]
    list $status $crossed $q_crossed [llength $tails] [llength [lsort -unique $tails]] \
        [llength [lsort -unique $sources]] [dict get $inputs INP] [dict get $inputs INN]
} -result {0 1 1 6 1 1 5.880 8.400}

cleanupTests
