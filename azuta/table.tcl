namespace eval azuta::table {
    variable processes {tt ff ss fs sf}
    variable temps {-40 27 125}
    variable lengths {0.5 0.6 0.8 1 1.5 2 3 4}
    variable vmax 3.63
    variable vsteps 33

    # inv_pair fingers and drain area
    variable devices [dict create \
        nfet [dict create model sky130_fd_pr__nfet_g5v0d10v5 w [dict get [azuta::cells::sizes inv_pair] wn] sign 1] \
        pfet [dict create model sky130_fd_pr__pfet_g5v0d10v5 w [dict get [azuta::cells::sizes inv_pair] wp] sign -1]]
    variable diff_length 0.33

    variable segment {model sky130_fd_pr__res_high_po_0p69 w 0.69 l 2.0 series 10}
    variable res_corners {nom low high}

    variable raw {id gm gds gmbs cgg cgs cgd cdg cdd capbd cgso cgdo cgbo isub vth}
    variable columns {device temp l vgs vds w id gm gds gmb cgg cgs cgd cdg cdd cjd isub vth}
}

proc azuta::table::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file exists [file join $path sky130.lib.spice]]} {
        error "no sky130A combined models under $path"
    }
    return $path
}

proc azuta::table::instance {device index} {
    return "x[string index $device 0]$index"
}

proc azuta::table::probe {device index quantity} {
    variable devices
    set model [dict get $devices $device model]
    return "@m.[instance $device $index].m$model\[$quantity\]"
}

proc azuta::table::step {} {
    variable vmax
    variable vsteps
    return [format %.6g [expr {$vmax / $vsteps}]]
}

proc azuta::table::axes {} {
    variable temps
    variable lengths
    variable vsteps
    set grid {}
    for {set k 0} {$k <= $vsteps} {incr k} {
        lappend grid [format %.6g [expr {$k * [step]}]]
    }
    return [dict create temps $temps lengths $lengths vgs $grid vds $grid]
}

proc azuta::table::sweep_deck {process} {
    variable devices
    variable lengths
    variable temps
    variable raw
    variable vmax
    variable diff_length

    set lines [list "gm/ID sweep of the 5 V devices, process $process"]
    lappend lines ".lib [file join [kit] sky130.lib.spice] $process"
    lappend lines "vg g 0 0" "vd d 0 0" "eg gp 0 g 0 -1" "ed dp 0 d 0 -1"

    set saves {v(g) v(d)}
    dict for {device spec} $devices {
        set w [dict get $spec w]
        set area [expr {$w * $diff_length}]
        set perimeter [expr {2 * ($w + $diff_length)}]
        set nodes [expr {$device eq "nfet" ? "d g 0 0" : "dp gp 0 0"}]
        set index 0
        foreach l $lengths {
            incr index
            lappend lines "[instance $device $index] $nodes [dict get $spec model] w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
            foreach quantity $raw {
                lappend saves [probe $device $index $quantity]
            }
        }
    }

    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    lappend lines "save [join $saves]"
    foreach temp $temps {
        lappend lines "option temp=$temp"
        lappend lines "dc vd 0 $vmax [step] vg 0 $vmax [step]"
        lappend lines "wrdata fet_$temp.dat [join $saves]"
        lappend lines "destroy all"
    }
    return $lines
}

# alterparam cannot change the resistor corner once the library is loaded,
# so each corner includes its own parameter files
proc azuta::table::res_deck {process corner} {
    variable segment
    variable temps

    set kit [kit]
    set continuous [file join $kit continuous]
    set lines [list "res_seg at process $process, resistor corner $corner"]
    foreach param {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $param"
    }
    foreach file [list parameters_fet_$process parameters_res_$corner parameters_cap_$corner \
            models_global models_resistors models_capacitors] {
        lappend lines ".include [file join $continuous $file.spice]"
    }
    lappend lines ".include [file join $kit rescap sky130_fd_pr__model__res.model.spice]"

    set model [dict get $segment model]
    set l [dict get $segment l]
    set series [dict get $segment series]
    lappend lines "vone one 0 1" "xone one 0 0 $model l=$l"
    lappend lines "vseries s0 0 1"
    for {set i 1} {$i <= $series} {incr i} {
        set next [expr {$i == $series ? "0" : "s$i"}]
        lappend lines "xs$i s[expr {$i - 1}] $next 0 $model l=$l"
    }

    # substrate capacitance
    lappend lines "vcone cone 0 dc 0 ac 1" "xcone cone cone 0 $model l=$l"
    lappend lines "vcseries cs0 0 dc 0 ac 1"
    for {set i 1} {$i <= $series} {incr i} {
        lappend lines "xcs$i cs[expr {$i - 1}] cs$i 0 $model l=$l"
    }
    lappend lines "vcshort cs$series cs0 0"

    lappend lines .control "set num_threads=1"
    foreach temp $temps {
        lappend lines "option temp=$temp" "op"
        lappend lines "let rone = -1/vone#branch" "let rseries = -1/vseries#branch"
        lappend lines "echo \"res $corner $temp 1 \$&rone\"" "echo \"res $corner $temp $series \$&rseries\""
        lappend lines "ac lin 1 1meg 1meg"
        lappend lines "let cone = imag(-vcone#branch)/(2*pi*1e6)" "let cseries = imag(-vcseries#branch)/(2*pi*1e6)"
        lappend lines "echo \"cap $corner $temp 1 \$&cone\"" "echo \"cap $corner $temp $series \$&cseries\""
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return $lines
}

proc azuta::table::write_lines {path lines} {
    azuta::write_text $path "[join $lines \n]\n"
}

proc azuta::table::prepare {process dir} {
    variable processes
    variable res_corners
    if {$process ni $processes} {
        error "unknown process corner '$process': corners are [join $processes {, }]"
    }
    file mkdir $dir
    set deck [sweep_deck $process]
    foreach corner $res_corners {
        write_lines [file join $dir res_$corner.sp] [res_deck $process $corner]
        lappend deck "source res_$corner.sp"
    }
    lappend deck .endc .end
    write_lines [file join $dir sweep.sp] $deck
    return [file join $dir sweep.sp]
}

proc azuta::table::read_lines {path} {
    return [split [string trim [azuta::read_text $path "ngspice wrote no $path"]] \n]
}

proc azuta::table::fet_rows {path temp} {
    variable devices
    variable lengths
    variable raw
    variable vsteps

    set lines [read_lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows [lrange $lines 1 end]
    set expected [expr {($vsteps + 1) ** 2}]
    if {[llength $rows] != $expected} {
        error "$path holds [llength $rows] points, not $expected"
    }
    foreach {key name} {gate v(g) drain v(d)} {
        if {[set at($key) [lsearch -exact $header $name]] < 0} {
            error "$path has no column $name"
        }
    }
    dict for {device spec} $devices {
        set index 0
        foreach l $lengths {
            incr index
            foreach quantity $raw {
                set column [lsearch -exact $header [probe $device $index $quantity]]
                if {$column < 0} {
                    error "$path has no column for $quantity of [instance $device $index]"
                }
                set at($device,$index,$quantity) $column
            }
        }
    }

    set out {}
    foreach row $rows {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $header]} {
            error "$path: a row has [llength $values] fields, not [llength $header]"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path: '$value' is not a number"
            }
        }
        set vgs [format %.4f [expr {abs([lindex $values $at(gate)])}]]
        set vds [format %.4f [expr {abs([lindex $values $at(drain)])}]]
        dict for {device spec} $devices {
            set w [dict get $spec w]
            set index 0
            foreach l $lengths {
                incr index
                foreach quantity $raw {
                    set $quantity [lindex $values $at($device,$index,$quantity)]
                }
                # ngspice leaves the overlaps out of its capacitances and
                # gives the transcapacitances negative
                lappend out [join [list $device $temp $l $vgs $vds $w \
                    [format %.6e [expr {abs($id) / $w}]] \
                    [format %.6e [expr {$gm / $w}]] \
                    [format %.6e [expr {$gds / $w}]] \
                    [format %.6e [expr {$gmbs / $w}]] \
                    [format %.6e [expr {($cgg + $cgso + $cgdo + $cgbo) / $w}]] \
                    [format %.6e [expr {($cgso - $cgs) / $w}]] \
                    [format %.6e [expr {($cgdo - $cgd) / $w}]] \
                    [format %.6e [expr {($cgdo - $cdg) / $w}]] \
                    [format %.6e [expr {($cdd + $cgdo + $capbd) / $w}]] \
                    [format %.6e [expr {$capbd / $w}]] \
                    [format %.6e [expr {abs($isub) / $w}]] \
                    [format %.6f [expr {abs($vth)}]]] ,]
            }
        }
    }
    return $out
}

proc azuta::table::res_rows {log process} {
    variable res_corners
    variable temps
    variable segment
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^(res|cap) (\S+) (\S+) (\d+) (\S+)$} [string trim $line] -> kind corner temp count value]} {
            set what [expr {$kind eq "res" ? "resistance" : "capacitance"}]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
                error "res_seg at $process $corner $temp: '$value' is no $what"
            }
            dict set found $corner,$temp,$count $kind $value
        }
    }

    set rows {}
    foreach corner $res_corners {
        foreach temp $temps {
            foreach count [list 1 [dict get $segment series]] {
                set key $corner,$temp,$count
                foreach kind {res cap} {
                    if {![dict exists $found $key $kind]} {
                        error "res_seg at $process: no $kind for $corner, $temp C, $count segments in the log"
                    }
                }
                lappend rows [join [list $process $corner $temp $count [dict get $segment w] [dict get $segment l] \
                    [format %.3f [dict get $found $key res]] [format %.4e [dict get $found $key cap]]] ,]
            }
        }
    }
    return $rows
}

proc azuta::table::check_log {log process} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice at $process: [string trim $line]"
        }
    }
}

proc azuta::table::collect {process dir log} {
    variable temps
    variable columns
    check_log $log $process
    set rows {}
    foreach temp $temps {
        lappend rows {*}[fet_rows [file join $dir fet_$temp.dat] $temp]
    }
    return [dict create fet [linsert $rows 0 [join $columns ,]] res [res_rows $log $process]]
}

# corners in parallel
proc azuta::table::build {out processes jobs} {
    variable running
    file mkdir $out
    set queue $processes
    set results {}
    array unset running
    set active 0

    while {[llength $queue] || $active} {
        while {[llength $queue] && $active < $jobs} {
            set queue [lassign $queue process]
            set dir [file join $out run $process]
            file delete -force $dir
            set deck [prepare $process $dir]
            set command "cd [list $dir] && exec env OMP_NUM_THREADS=1 ngspice -b [file tail $deck]"
            set pipe [open [list | sh -c $command < /dev/null 2>@1] r]
            chan configure $pipe -blocking 0
            set running($pipe) [list $process $dir "" [clock milliseconds]]
            chan event $pipe readable [list azuta::table::drain $pipe]
            incr active
        }
        vwait azuta::table::finished
        lassign $azuta::table::finished pipe status
        lassign $running($pipe) process dir log start
        unset running($pipe)
        incr active -1
        write_lines [file join $dir sweep.log] [list $log]
        if {$status} {
            error "ngspice failed at $process, see [file join $dir sweep.log]"
        }
        dict set results $process [collect $process $dir $log]
        azuta::progress [format "table %s: %.1f s" $process [expr {([clock milliseconds] - $start) / 1e3}]]
    }

    set res [list [join {process res temp segments w l ohm farad} ,]]
    foreach process $processes {
        write_lines [file join $out $process.csv] [dict get $results $process fet]
        lappend res {*}[dict get $results $process res]
    }
    write_lines [file join $out res.csv] $res
}

proc azuta::table::drain {pipe} {
    variable running
    set log [lindex $running($pipe) 2]
    append log [read $pipe]
    lset running($pipe) 2 $log
    if {[chan eof $pipe]} {
        chan configure $pipe -blocking 1
        set status [catch {close $pipe}]
        set azuta::table::finished [list $pipe $status]
    }
}
