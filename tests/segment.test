package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set cases [file join $root tests cases]
set tables [file join $root build gmid]
set schematic [file join $root cells res_seg res_seg_row3.spice]
set capped [file join $root cells res_seg serpentine.spice]

proc case {name} {
    file join $::cases $name
}

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# a folder of extracted netlists from the cases
proc extracted {name segment row {capped segment_serpentine.spice}} {
    set dir [makeDirectory $name]
    file copy -force [case $segment] [file join $dir res_seg.spice]
    file copy -force [case $row] [file join $dir res_seg_row3.spice]
    file copy -force [case $capped] [file join $dir serpentine.spice]
    return $dir
}

# exit code and output of bin/azuta segments
proc command {arguments} {
    set status [catch {exec tclsh [file join $::root bin azuta] segments {*}$arguments 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] $output]
}

test segment-placed {the schematic of the serpentine places three segments from A to B} -body {
    azuta::segment::count $schematic res_seg_row3 A B
} -result 3

test segment-row {the extracted serpentine holds three segments from A to B, in either direction} -body {
    list [azuta::segment::check_count [case segment_row3.spice] $schematic res_seg_row3 A B] \
        [azuta::segment::check_count [case segment_row3.spice] $schematic res_seg_row3 B A]
} -result {3 3}

test segment-short {a serpentine one short, closed over the gap, fails} -body {
    azuta::segment::check_count [case segment_short.spice] $schematic res_seg_row3 A B
} -returnCodes error -match glob -result {res_seg_row3: 2 segments from A to B in */segment_short.spice, 3 placed in */res_seg_row3.spice}

test segment-over {a serpentine one segment too long fails} -body {
    azuta::segment::check_count [case segment_over.spice] $schematic res_seg_row3 A B
} -returnCodes error -match glob -result {res_seg_row3: 4 segments from A to B*, 3 placed*}

test segment-open {a serpentine with a segment left out and its jumpers in place fails} -body {
    azuta::segment::check_count [case segment_open.spice] $schematic res_seg_row3 A B
} -returnCodes error -match glob -result {*segment_open.spice: no series chain of segments from A to B}

test segment-cut {a netlist cut off before .ends fails} -body {
    azuta::segment::count [case segment_cut.spice] res_seg_row3 A B
} -returnCodes error -match glob -result {*segment_cut.spice: .subckt res_seg_row3 has no .ends}

test segment-garbled {a segment line with a node missing fails} -body {
    azuta::segment::count [case segment_garbled.spice] res_seg A B
} -returnCodes error -match glob -result {*segment_garbled.spice: garbled segment 'X0 A B sky130_fd_pr__res_high_po_0p69 l=2'}

test segment-missing {a missing netlist fails} -body {
    azuta::segment::count [case segment_none.spice] res_seg_row3 A B
} -returnCodes error -match glob -result {no netlist */segment_none.spice}

test segment-other-cell {a netlist of another cell fails} -body {
    azuta::segment::count [case segment_one.spice] res_seg_row3 A B
} -returnCodes error -match glob -result {*segment_one.spice has no .subckt res_seg_row3}

test segment-shared-end {chains that share an end are told apart, in either order} -body {
    set first {{r1 IN a} {r2 a n1} {r3 n1 b} {r4 b c} {r5 c n2}}
    set second [lreverse $first]
    lmap segments [list $first $second] {
        list [azuta::segment::chain $segments IN n1 case] [azuta::segment::chain $segments n1 n2 case] \
            [azuta::segment::chain $segments n2 n1 case]
    }
} -result {{2 3 3} {2 3 3}}

test segment-parallel {two chains between the same ends fail} -body {
    azuta::segment::chain {{r1 A m} {r2 m B} {r3 A B}} A B case
} -returnCodes error -result {case: 2 chains of segments from A to B}

test segment-branch {a node that joins three segments ends the chain} -body {
    azuta::segment::chain {{r1 A m} {r2 m B} {r3 m SUB}} A B case
} -returnCodes error -result {case: no series chain of segments from A to B}

test segment-dummies-placed {the schematic of the capped serpentine places three segments and two dummies} -body {
    list [azuta::segment::count $capped serpentine A B] [azuta::segment::dummies $capped serpentine]
} -result {3 2}

test segment-dummies {the extracted capped serpentine holds three segments from A to B and two dummies} -body {
    list [azuta::segment::check_count [case segment_serpentine.spice] $capped serpentine A B] \
        [azuta::segment::check_dummies [case segment_serpentine.spice] $capped serpentine]
} -result {3 2}

test segment-dummy-open {a dummy with a head off the rail fails} -body {
    azuta::segment::check_dummies [case segment_dummy_open.spice] $capped serpentine
} -returnCodes error -match glob -result {serpentine: 1 dummies in */segment_dummy_open.spice, 2 placed in */serpentine.spice}

test segment-dummy-extra {a third dummy fails} -body {
    azuta::segment::check_dummies [case segment_dummy_extra.spice] $capped serpentine
} -returnCodes error -match glob -result {serpentine: 3 dummies in */segment_dummy_extra.spice, 2 placed in */serpentine.spice}

test segment-dummy-order {dummies stay out of the chain wherever they stand} -body {
    set segments {{d1 SUB SUB SUB} {r1 A m SUB} {r2 m B SUB} {d2 SUB SUB SUB}}
    list [azuta::segment::chain $segments A B case] [azuta::segment::chain [lreverse $segments] B A case]
} -result {2 2}

test segment-shorted {a segment with both heads on one node of the chain is no dummy and fails} -body {
    azuta::segment::chain {{r1 A m SUB} {r2 m m SUB} {r3 m B SUB}} A B case
} -returnCodes error -result {case: segment r2 has both ends on m}

test segment-table {one segment at tt, nominal, 27 C from res.csv} -body {
    azuta::segment::table_ohm [file join $tables res.csv] tt nom 27
} -result 1467.650

test segment-table-garbled {a garbled resistance in res.csv fails} -body {
    azuta::segment::table_ohm [case segment_res_garbled.csv] tt nom 27
} -returnCodes error -match glob -result {*segment_res_garbled.csv: garbled line 'tt,nom,27,1,0.69,2.0,14x7.650,2.9798e-16'}

test segment-table-row {a table without the row fails} -body {
    azuta::segment::table_ohm [case segment_res_garbled.csv] tt nom 125
} -returnCodes error -match glob -result {*segment_res_garbled.csv has no row of one segment at tt, nom, 125 C}

test segment-table-missing {a missing table fails} -body {
    azuta::segment::table_ohm [case segment_none.csv] tt nom 27
} -returnCodes error -match glob -result {no resistor table *segment_none.csv: make tables builds it}

test segment-limit {2.1% off fails on either side, 1.9% off passes} -body {
    list [message {azuta::segment::compare 1021 1000}] [message {azuta::segment::compare 979 1000}] \
        [format %.3f [azuta::segment::compare 1019 1000]] [format %.3f [azuta::segment::compare 981 1000]]
} -result {{res_seg: 1021.00 ohm extracted, 1000.00 ohm in res.csv (+2.10%, more than 2%)} {res_seg: 979.00 ohm extracted, 1000.00 ohm in res.csv (-2.10%, more than 2%)} 0.019 -0.019}

test segment-ohm {ngspice reads the extracted segment as the table does} -body {
    set ohm [azuta::segment::resistance [case segment_one.spice] [makeDirectory ohm_one]]
    format %.2f $ohm
} -result 1467.65

test segment-ohm-long {a body drawn 0.16 um too long reads about 5% high and fails} -body {
    set ohm [azuta::segment::resistance [case segment_long.spice] [makeDirectory ohm_long]]
    azuta::segment::compare $ohm 1467.650
} -returnCodes error -match glob -result {res_seg: 15*.* ohm extracted, 1467.65 ohm in res.csv (+5.*%, more than 2%)}

test segment-ohm-two {a segment that extracts as two devices fails} -body {
    azuta::segment::resistance [case segment_two.spice] [makeDirectory ohm_two]
} -returnCodes error -match glob -result {*segment_two.spice: 2 res_high_po devices in res_seg, not one}

test segment-ohm-ports {a segment without its SUB port fails} -body {
    azuta::segment::resistance [case segment_ports.spice] [makeDirectory ohm_ports]
} -returnCodes error -match glob -result {*segment_ports.spice: res_seg has ports 'A B', not A, B and SUB}

test segment-ohm-missing {a missing extracted segment fails} -body {
    azuta::segment::resistance [case segment_none.spice] [makeDirectory ohm_none]
} -returnCodes error -match glob -result {no extracted netlist */segment_none.spice}

test segment-command {bin/azuta segments passes on the extracted cases} -body {
    set dir [extracted command_pass segment_one.spice segment_row3.spice]
    command [list -extracted $dir -tables $tables -out [makeDirectory command_pass_run]]
} -result {0 {res_seg: 1467.65 ohm extracted, 1467.65 ohm in res.csv at tt, nom, 27 C (+0.00%)
res_seg_row3: 3 segments from A to B, as placed
serpentine: 3 segments from A to B and 2 dummies, as placed}}

test segment-command-short {bin/azuta segments fails on a serpentine one short and still checks the segment} -body {
    set dir [extracted command_short segment_one.spice segment_short.spice]
    lassign [command [list -extracted $dir -tables $tables -out [makeDirectory command_short_run]]] status output
    list $status [lindex [split $output \n] 0] [string match "*res_seg_row3: 2 segments from A to B*3 placed*\nazuta: segment check failed" $output]
} -result {1 {res_seg: 1467.65 ohm extracted, 1467.65 ohm in res.csv at tt, nom, 27 C (+0.00%)} 1}

test segment-command-dummy {bin/azuta segments fails on a capped serpentine with a dummy off the rail} -body {
    set dir [extracted command_dummy segment_one.spice segment_row3.spice segment_dummy_open.spice]
    lassign [command [list -extracted $dir -tables $tables -out [makeDirectory command_dummy_run]]] status output
    list $status [string match "*\nserpentine: 1 dummies in *, 2 placed in *\nazuta: segment check failed" $output]
} -result {1 1}

test segment-command-empty {bin/azuta segments fails on a folder without netlists} -body {
    lassign [command [list -extracted [makeDirectory command_empty] -tables $tables -out [makeDirectory command_empty_run]]] status output
    list $status [llength [lsearch -all [split $output \n] {no *netlist *}]]
} -result {1 3}

cleanupTests
