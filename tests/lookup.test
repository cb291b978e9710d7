package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set tables [file join $root build gmid]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

proc table {process} {
    set path [file join $::tables $process.csv]
    if {![file exists $path]} {
        error "no $path: make tables builds it"
    }
    azuta::gmid::load $path $process
}

# direct operating points
proc operating_points {name process temp points} {
    set dir [makeDirectory $name]
    set lines [list "direct operating points, $process" ".lib $::kit $process"]
    set index 0
    foreach point $points {
        lassign $point device l vgs vds
        incr index
        set w [dict get $azuta::table::devices $device w]
        set sign [dict get $azuta::table::devices $device sign]
        set model [dict get $azuta::table::devices $device model]
        set area [expr {$w * $azuta::table::diff_length}]
        set perimeter [expr {2 * ($w + $azuta::table::diff_length)}]
        lappend lines "vg$index g$index 0 [expr {$sign * $vgs}]" "vd$index d$index 0 [expr {$sign * $vds}]"
        lappend lines "x$index d$index g$index 0 0 $model w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    lappend lines .control "set num_threads=1" "option temp=$temp" op
    for {set i 1} {$i <= $index} {incr i} {
        set device [lindex $points $i-1 0]
        set model [dict get $azuta::table::devices $device model]
        lappend lines "echo \"point $i \$&@m.x$i.m$model\[id\] \$&@m.x$i.m$model\[gm\]\""
    }
    lappend lines .endc .end
    set fd [open [file join $dir op.sp] w]
    puts $fd [join $lines \n]
    close $fd
    set log [azuta::spice::run_ngspice $dir op.sp]
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^point (\d+) (\S+) (\S+)$} [string trim $line] -> i id gm]} {
            set w [dict get $azuta::table::devices [lindex $points $i-1 0] w]
            lappend result [list [expr {abs($id) / $w}] [expr {$gm / $w}]]
        }
    }
    if {[llength $result] != [llength $points]} {
        error "ngspice gave [llength $result] of [llength $points] points:\n$log"
    }
    return $result
}

proc relative {a b} {
    expr {abs($a - $b) / abs($b)}
}

# t = 0.25 in vgs, 0.75 in vds, saturation and triode
proc off_node_points {} {
    set points {}
    foreach device {nfet pfet} {
        lappend points [list $device 1 1.6775 1.7325]
        lappend points [list $device 1 2.2275 0.3025]
    }
    return $points
}

proc compare {process} {
    table $process
    set points [off_node_points]
    set direct [operating_points lookup_$process $process 27 $points]
    set worst 0
    foreach point $points simulated $direct {
        lassign $point device l vgs vds
        foreach quantity {id gm} value $simulated {
            set interpolated [azuta::gmid::look_up $process $device $quantity $l $vgs $vds 27]
            set worst [expr {max($worst, [relative $interpolated $value])}]
        }
    }
    return $worst
}

test lookup-tt {interpolated id and gm against ngspice off the grid nodes, tt} -body {
    set worst [compare tt]
    expr {$worst < 0.02 ? "within 2%" : "off by [format %.2f [expr {100 * $worst}]]%"}
} -result {within 2%}

test lookup-ss {interpolated id and gm against ngspice off the grid nodes, ss} -body {
    set worst [compare ss]
    expr {$worst < 0.02 ? "within 2%" : "off by [format %.2f [expr {100 * $worst}]]%"}
} -result {within 2%}

test lookup-points-tell {the test points tell a reversed slope from the right one} -body {
    table tt
    set tells {}
    foreach point [off_node_points] {
        lassign $point device l vgs vds
        set step 0.11
        set gate [expr {floor($vgs / $step + 1e-9) * $step}]
        set drain [expr {floor($vds / $step + 1e-9) * $step}]
        set reversed_vgs [expr {$gate + $step - ($vgs - $gate)}]
        set reversed_vds [expr {$drain + $step - ($vds - $drain)}]
        set right [azuta::gmid::look_up tt $device id $l $vgs $vds 27]
        set wrong [azuta::gmid::look_up tt $device id $l $reversed_vgs $reversed_vds 27]
        lappend tells [expr {[relative $wrong $right] > 0.04}]
    }
    set tells
} -result {1 1 1 1}

test lookup-temperature {125 C from the table matches ngspice at 125 C and differs from 27 C} -body {
    table tt
    lassign [lindex [operating_points temp_125 tt 125 {{nfet 1 1.65 1.65}}] 0] id_hot
    set table_hot [azuta::gmid::look_up tt nfet id 1 1.65 1.65 125]
    set table_room [azuta::gmid::look_up tt nfet id 1 1.65 1.65 27]
    list [expr {[relative $table_hot $id_hot] < 0.02}] [expr {[relative $table_hot $table_room] > 0.05}]
} -result {1 1}

test lookup-hand-gmid {gm/id at 1.65 V against 2/(vgs - vth) in strong inversion} -body {
    source [file join $root tests cases gmid_small.tcl]
    azuta::gmid::load [file join $root tests cases gmid_small.csv] small $gmid_small::axes
    set ratios {}
    foreach device {nfet pfet} {
        set vth [azuta::gmid::look_up small $device vth 1 1.65 1.65 27]
        set hand [expr {2.0 / (1.65 - $vth)}]
        set table [expr {[azuta::gmid::look_up small $device gm 1 1.65 1.65 27] / [azuta::gmid::look_up small $device id 1 1.65 1.65 27]}]
        lappend ratios [expr {$table / $hand > 0.7 && $table / $hand < 1.3}]
    }
    set ratios
} -result {1 1}

# tt.csv with rows left out
proc table_without {name keep} {
    set path [file join $::tables tt.csv]
    if {![file exists $path]} {
        error "no $path: make tables builds it"
    }
    set fd [open $path]
    set lines [split [string trimright [read $fd] \n] \n]
    close $fd
    set columns [split [lindex $lines 0] ,]
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        foreach column {temp l vgs vds} {
            set $column [lindex $fields [lsearch -exact $columns $column]]
        }
        if {[expr $keep]} {
            lappend kept $line
        }
    }
    set out [file join [makeDirectory cut_tables] $name]
    set fd [open $out w]
    puts $fd [join $kept \n]
    close $fd
    return [list $out [expr {[llength $kept] - 1}]]
}

test lookup-full-table {the full tt table loads against the axes of the sweep} -body {
    azuta::gmid::load [file join $tables tt.csv] tt
} -result 55488

test lookup-cut-temperature {tt cut after 27 C fails on the missing 125 C} -body {
    lassign [table_without tt_cut.csv {$temp != 125}] path rows
    list $rows [catch {azuta::gmid::load $path cut} message] $message
} -result {36992 1 {tt_cut.csv: temperature 125 C is missing (the table has -40, 27 C)}}

test lookup-cut-length {tt without l 0.6 fails on the missing length} -body {
    lassign [table_without tt_no_l.csv {$l != 0.6}] path rows
    azuta::gmid::load $path cut
} -returnCodes error -result {tt_no_l.csv: length 0.6 um is missing (the table has 0.5, 0.8, 1, 1.5, 2, 3, 4 um)}

test lookup-cut-vgs {tt without vgs 0.44 fails on the missing point} -body {
    lassign [table_without tt_no_vgs.csv {abs($vgs - 0.44) > 1e-6}] path rows
    azuta::gmid::load $path cut
} -returnCodes error -result {tt_no_vgs.csv: vgs 0.44 V is missing for nfet at -40 C, l 0.5 um}

cleanupTests
