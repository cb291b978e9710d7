namespace eval azuta::study {
    variable figures {zt_ohm bw_mhz idd_ma}
    variable bench [file join $azuta::root benches ac.sp]
    variable corners {tt ss_hot_low ff_cold_high}

    # crossing ranges
    variable supplies {2.97 3.63}
    variable temps {-40 125}
    variable passives {low high}
}

# locked name or PROCESS/VDD/TEMP/RES
proc azuta::study::corner {name} {
    set parts [split $name /]
    if {[llength $parts] == 1} {
        return [azuta::spec::corner $name]
    }
    lassign $parts process vdd temp res
    if {[llength $parts] != 4 || $process ni $azuta::table::processes
            || ![string is double -strict $vdd] || !($vdd > 0) || ![string is double -strict $temp]
            || $res ni $azuta::spice::corners} {
        error "corner '$name' is neither a locked corner nor PROCESS/VDD/TEMP/RES"
    }
    return [dict create name [string map {/ _} $name] process $process vdd $vdd temp $temp res $res cap $res]
}

# models, temperature, supply and leaf cells
proc azuta::study::header {corner {scale 1.0}} {
    dict with corner {}
    set lines [list [azuta::spice::library $process $res $cap $scale] ".temp $temp" ".param vdd=$vdd"]
    # leaf cells only, named after their folders; the test rows beside them stay out
    set cells [lsort [lmap folder [glob -nocomplain -type d -directory [file join $azuta::root cells] *] {
        set path [file join $folder [file tail $folder].spice]
        if {![file exists $path]} continue
        set path
    }]]
    if {![llength $cells]} {
        error "no cell schematics under [file join $azuta::root cells]"
    }
    foreach path $cells {
        lappend lines [string trimright [azuta::read_text $path "no cell schematic $path"]]
    }
    return $lines
}

# rx_top of the amplifier alone, the comparator a capacitor
proc azuta::study::amplifier_top {comparator} {
    if {![azuta::spec::is_number $comparator] || !($comparator > 0)} {
        error "the comparator load '$comparator' is not a positive capacitance in F"
    }
    return [list "* rx_top as the amplifier with the comparator load of the sizing" \
        ".subckt rx_top [join $azuta::netlist::receiver_ports]" \
        "xtia [join $azuta::netlist::ports] tia" \
        "ccomparator VOUT VSS $comparator" \
        ".ends rx_top"]
}

# ac bench around a netlist
proc azuta::study::deck {header netlist comparator} {
    variable bench
    set lines [split [string trimright [azuta::read_text $bench "no ac bench $bench"]] \n]
    set include ".include [file normalize $netlist]"
    return [join [list [lindex $lines 0] {*}$header $include {*}[amplifier_top $comparator] {*}[lrange $lines 1 end]] \n]
}

proc azuta::study::figures {log what} {
    variable figures
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^(\w+)\s*=\s*(.*)$} [string trim $line] -> name value] || $name ni $figures} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$what: $name is printed twice"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "$what: $name = '$value' is not a positive number"
        }
        dict set found $name $value
    }
    set result [dict create]
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "$what: ngspice printed no $name"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# one ac run
proc azuta::study::simulate {dir header netlist comparator what} {
    azuta::write_text [file join $dir ac.sp] "[deck $header $netlist $comparator]\n"
    if {[catch {azuta::spice::run_ngspice $dir ac.sp} log]} {
        error "$what: $log"
    }
    return [figures $log $what]
}

# study run of one corner
proc azuta::study::run {sizing corner dir {header {}}} {
    if {![llength $header]} {
        set header [header $corner]
    }
    set netlist [azuta::write_text [file join $dir tia.spice] "[azuta::netlist::tia $sizing]\n"]
    return [simulate $dir $header $netlist [dict get $sizing load comparator] "study at corner [dict get $corner name]"]
}

proc azuta::study::compare {sizing corners out {scale 1.0}} {
    variable figures

    # headers and predictions before any run
    set predicted {}
    set predict_us {}
    set headers {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set headers $name [header $corner $scale]

        # tables loaded first, so that only the prediction is timed
        azuta::predict::figures $sizing $corner $scale
        set azuta::predict::memo {}
        set start [clock microseconds]
        dict set predicted $name [azuta::predict::figures $sizing $corner $scale]
        dict set predict_us $name [expr {[clock microseconds] - $start}]
    }

    # a failed run must not leave the last table looking current
    file mkdir $out
    file delete [file join $out study.md]

    set lines [list "| corner | figure | predicted | ngspice | ratio |" "|---|---|---|---|---|"]
    set times [list "| corner | prediction | ngspice op and ac | ratio |" "|---|---|---|---|"]
    foreach corner $corners {
        set name [dict get $corner name]
        set dir [file join $out $name]
        file delete -force $dir
        file mkdir $dir
        set start [clock microseconds]
        set simulated [run $sizing $corner $dir [dict get $headers $name]]
        set ngspice_us [expr {[clock microseconds] - $start}]

        set ratios {}
        foreach figure $figures {
            set p [dict get $predicted $name $figure]
            set s [dict get $simulated $figure]
            set ratio [expr {$p / $s}]
            lappend lines [format "| %s | %s | %.5g | %.5g | %.3f |" $name $figure $p $s $ratio]
            lappend ratios [format "%s %.3f" [lindex [split $figure _] 0] $ratio]
        }
        set us [dict get $predict_us $name]
        lappend times [format "| %s | %.1f ms | %.1f ms | %.1f |" $name [expr {$us / 1e3}] \
            [expr {$ngspice_us / 1e3}] [expr {double($ngspice_us) / max($us, 1)}]]
        azuta::progress "study $name: predicted over ngspice [join $ratios {, }]"
    }

    set notes {}
    if {$scale != 1.0} {
        set notes [list "Every feedback resistor at $scale of its value, in the prediction and in the kit's res_high_po parameters." ""]
    }
    set text [join [list {*}$notes {*}$lines "" {*}$times] \n]
    azuta::write_text [file join $out study.md] "$text\n"
    return $text
}

# all 40 crossings
proc azuta::study::crossings {} {
    variable supplies
    variable temps
    variable passives
    set names {}
    foreach process $azuta::table::processes {
        foreach vdd $supplies {
            foreach temp $temps {
                foreach res $passives {
                    lappend names $process/$vdd/$temp/$res
                }
            }
        }
    }
    return $names
}

# least figure, first on ties
proc azuta::study::least {table figure} {
    set best {}
    dict for {name values} $table {
        set value [dict get $values $figure]
        if {![llength $best] || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    if {![llength $best]} {
        error "no figures to pick the least $figure from"
    }
    return $best
}

proc azuta::study::predict_crossings {sizing out} {
    variable figures
    set table {}
    foreach name [crossings] {
        dict set table $name [azuta::predict::figures $sizing [corner $name]]
    }

    set lines [list "# Crossings" "" \
        "Predicted by azuta::predict at every crossing of process, supply, temperature and resistor corner\
        (PROCESS/VDD/TEMP/RES, with the capacitor corner equal to the resistor corner)." ""]
    lappend lines "| crossing | [join $figures { | }] |" "|---|---|---|---|"
    dict for {name values} $table {
        lappend lines [format "| %s | %.5g | %.5g | %.4g |" $name {*}[lmap figure $figures {dict get $values $figure}]]
    }
    set summary {}
    foreach figure {zt_ohm bw_mhz} {
        lassign [least $table $figure] name value
        lappend summary [format "least %s %.5g at %s" $figure $value $name]
    }
    lappend lines "" {*}[lmap line $summary {string cat [string toupper $line 0] .}]

    file mkdir $out
    azuta::write_text [file join $out crossings.md] "[join $lines \n]\n"
    return [join $summary \n]
}

# rx_top with its generated blocks, as include lines
proc azuta::study::includes {netlists what} {
    return [lmap block {tia comparator rx_top} {
        set path [file normalize [file join $netlists $block.spice]]
        if {![file exists $path]} {
            error "$what: no $path"
        }
        string cat ".include " $path
    }]
}

# a bench deck with the project's own header and blocks in place of signoff's
proc azuta::study::bench_deck {bench corner netlists what} {
    set lines [split [string trimright [azuta::read_text $bench "$what: no bench $bench"]] \n]
    return [join [list [lindex $lines 0] {*}[header $corner] {*}[includes $netlists $what] {*}[lrange $lines 1 end]] \n]\n
}
