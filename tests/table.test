package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

# a one-length, two-by-two sweep
proc small_grid {body} {
    set saved [list $azuta::table::lengths $azuta::table::vsteps $azuta::table::vmax]
    set azuta::table::lengths {1}
    set azuta::table::vsteps 1
    set azuta::table::vmax 1.0
    try {
        uplevel 1 $body
    } finally {
        lassign $saved azuta::table::lengths azuta::table::vsteps azuta::table::vmax
    }
}

proc fake_dat {name {rows 4} {drop ""} {garble ""}} {
    set header {v-sweep v(g) v(d)}
    foreach device {nfet pfet} {
        foreach quantity $azuta::table::raw {
            set probe [azuta::table::probe $device 1 $quantity]
            if {$probe ne $drop} {lappend header $probe}
        }
    }
    set lines [list [join $header]]
    set sign(nfet) 1
    set sign(pfet) -1
    foreach {vg vd} {0 0 0 1 1 0 1 1} {
        set row [list $vd $vg $vd]
        foreach device {nfet pfet} {
            foreach quantity $azuta::table::raw {
                if {[azuta::table::probe $device 1 $quantity] eq $drop} continue
                set value [switch -- $quantity {
                    id {expr {$sign($device) * 3e-5 * ($vg + 1)}}
                    vth {expr {$sign($device) * 0.8}}
                    cgs {expr {-2e-15}}
                    cgso {expr {5e-16}}
                    default {expr {1e-6}}
                }]
                lappend row $value
            }
        }
        lappend lines [join $row]
    }
    set lines [lrange $lines 0 $rows]
    if {$garble ne ""} {
        lset lines 2 [regsub {\S+$} [lindex $lines 2] $garble]
    }
    return [makeFile [join $lines \n] $name]
}

test table-rows {rows per um of width, magnitudes for the pfet} -body {
    small_grid {
        set rows [azuta::table::fet_rows [fake_dat good.dat] 27]
    }
    set nfet [split [lindex $rows 6] ,]
    set pfet [split [lindex $rows 7] ,]
    list [llength $rows] [lrange $nfet 0 5] [lindex $nfet 6] [lindex $nfet 11] [lindex $pfet 6] [lindex $pfet end]
} -result {8 {nfet 27 1 1.0000 1.0000 1.5} 4.000000e-05 1.666667e-15 1.034483e-05 0.800000}

test table-truncated {a sweep with a point missing fails} -body {
    small_grid {
        azuta::table::fet_rows [fake_dat short.dat 3] 27
    }
} -returnCodes error -match glob -result {*holds 3 points, not 4}

test table-column {a sweep without a probe fails} -body {
    small_grid {
        azuta::table::fet_rows [fake_dat column.dat 4 [azuta::table::probe pfet 1 gds]] 27
    }
} -returnCodes error -match glob -result {*has no column for gds of xp1}

test table-garbled {a non-number in a sweep fails} -body {
    small_grid {
        azuta::table::fet_rows [fake_dat garbled.dat 4 "" 1.0e-6x] 27
    }
} -returnCodes error -match glob -result {*'1.0e-6x' is not a number}

test table-nan {nan in a sweep fails} -body {
    small_grid {
        azuta::table::fet_rows [fake_dat nan.dat 4 "" nan] 27
    }
} -returnCodes error -match glob -result {*'nan' is not a number}

test table-missing {a sweep file that ngspice did not write fails} -body {
    azuta::table::fet_rows [file join [temporaryDirectory] none.dat] 27
} -returnCodes error -match glob -result {ngspice wrote no *none.dat}

test table-res {resistances from the log} -body {
    set log {}
    foreach corner {nom low high} {
        foreach temp {-40 27 125} {
            append log "res $corner $temp 1 1467.65\nres $corner $temp 10 14676.5\n"
            append log "cap $corner $temp 1 1.05e-15\ncap $corner $temp 10 1.05e-14\n"
        }
    }
    set rows [azuta::table::res_rows $log tt]
    list [llength $rows] [lindex $rows 0]
} -result {18 tt,nom,-40,1,0.69,2.0,1467.650,1.0500e-15}

test table-res-short {a log with a resistance missing fails} -body {
    azuta::table::res_rows "res nom 27 1 1467.65\ncap nom 27 1 1.05e-15\n" tt
} -returnCodes error -match glob -result {*no res for nom, -40 C, 1 segments in the log}

test table-res-garbled {a resistance that is no number fails} -body {
    azuta::table::res_rows "res nom 27 1 nan\n" tt
} -returnCodes error -match glob -result {*'nan' is no resistance}

test table-res-cap {a capacitance that is no number fails} -body {
    azuta::table::res_rows "cap nom 27 1 1.0x\n" tt
} -returnCodes error -match glob -result {*'1.0x' is no capacitance}

test table-log {an ngspice error line fails the corner} -body {
    azuta::table::check_log "Circuit: x\nError: unknown subckt: xr1\n" ss
} -returnCodes error -result {ngspice at ss: Error: unknown subckt: xr1}

test table-process {an unknown process corner fails} -body {
    azuta::table::prepare nokit [makeDirectory nokit]
} -returnCodes error -match glob -result {unknown process corner 'nokit'*}

test table-deck {one model load, three temperatures set inside it} -body {
    set deck [join [azuta::table::sweep_deck ss] \n]
    list [regexp -all {\.lib } $deck] [regexp -all {option temp=} $deck] \
        [regexp {option temp=125\ndc vd 0 3.63 0.11 vg 0 3.63 0.11} $deck] [regexp {\.lib \S+sky130.lib.spice ss} $deck]
} -result {1 3 1 1}

test table-widths {the swept fingers are those of inv_pair} -body {
    set sizes [azuta::cells::sizes inv_pair]
    list [expr {[dict get $azuta::table::devices nfet w] == [dict get $sizes wn]}] \
        [expr {[dict get $azuta::table::devices pfet w] == [dict get $sizes wp]}]
} -result {1 1}

test table-axes {the axes of the sweep} -body {
    set axes [azuta::table::axes]
    list [dict get $axes temps] [dict get $axes lengths] [llength [dict get $axes vgs]] \
        [lrange [dict get $axes vgs] 0 2] [lindex [dict get $axes vds] end]
} -result {{-40 27 125} {0.5 0.6 0.8 1 1.5 2 3 4} 34 {0 0.11 0.22} 3.63}

# a kit with an empty tt section
proc broken_kit {} {
    set kit [makeDirectory broken_kit]
    file mkdir [file join $kit sky130A libs.tech combined]
    makeFile ".lib tt\n.endl tt" sky130.lib.spice [file join $kit sky130A libs.tech combined]
    return $kit
}

test table-failed-run {a failed corner leaves no table file and prints no progress} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [broken_kit]
    set out [file join [makeDirectory table_failed] gmid]
    set azuta::quiet 0
} -body {
    set failed [catch {azuta::table::build $out tt 1} message]
    list $failed [string match {* at tt*} $message] [lsort [glob -nocomplain -tails -directory $out *.csv *.tmp]] \
        [file exists [file join $out run tt sweep.log]]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -output {} -result {1 1 {} 1}

cleanupTests
