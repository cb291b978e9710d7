namespace eval azuta::gmid {
    namespace export load look_up lengths temps vgs_for

    variable columns {device temp l vgs vds w id gm gds gmb cgg cgs cgd cdg cdd cjd isub vth}
    variable quantities {id gm gds gmb cgg cgs cgd cdg cdd cjd isub vth}
    variable devices {nfet pfet}
    variable numeral {\s*[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\s*}

    # bisection halvings, past double precision
    variable steps 60

    # bias within this of a grid end is taken as the end, so that computed
    # biases such as 0.11 * 33 still reach the last node
    variable slack 1e-9

    # biases printed to 0.1 mV
    variable resolution 1e-4

    variable tables [dict create]
}

proc azuta::gmid::key {value} {
    return [format %.10g $value]
}

proc azuta::gmid::header {name line number} {
    variable columns

    set names [lmap field [split $line ,] {string trim $field}]
    foreach column $names {
        if {$column ni $columns} {
            error "$name: unknown column '$column' in the header on line $number"
        }
        if {[llength [lsearch -all -exact $names $column]] > 1} {
            error "$name: column '$column' appears twice in the header on line $number"
        }
    }
    set positions [dict create]
    foreach column $columns {
        set position [lsearch -exact $names $column]
        if {$position < 0} {
            error "$name: column '$column' is missing from the header on line $number"
        }
        dict set positions $column $position
    }
    return [list $names $positions]
}

proc azuta::gmid::garbled {name number line names} {
    variable devices
    variable numeral

    set fields [split $line ,]
    if {[llength $fields] != [llength $names]} {
        return "$name: line $number has [llength $fields] fields, the header has [llength $names]"
    }
    foreach field $fields column $names {
        set field [string trim $field]
        if {$column eq "device"} {
            if {$field ni $devices} {
                return "$name: line $number, column device: unknown device '$field' (known: [join $devices {, }])"
            }
        } elseif {![regexp "^$numeral\$" $field] || ![string is double -strict $field]} {
            return "$name: line $number, column $column: '$field' is not a number"
        }
    }
    return "$name: line $number is garbled"
}

proc azuta::gmid::load {path corner {axes {}}} {
    variable devices
    variable tables

    if {![llength $axes]} {
        set axes [azuta::table::axes]
    }
    foreach axis {temps lengths vgs vds} {
        if {![dict exists $axes $axis]} {
            error "axes for $path give no $axis"
        }
    }

    set name [file tail $path]
    if {![file isfile $path]} {
        error "gm/ID table for corner $corner not found: $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd

    # Tcl reads nan, inf and hex as numbers, so a row must also keep to
    # the characters of decimal numbers and device names
    set allowed "0123456789.eE+-, \t[join [lsort -unique [split [join $devices {}] {}]] {}]"

    # rows by grid point
    set names {}
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![llength $names]} {
            lassign [header $name $line $number] names positions
            set width [llength $names]
            foreach column {device temp l vgs vds} {
                set at($column) [dict get $positions $column]
            }
            continue
        }

        set fields [split $line ,]
        set device [string trim [lindex $fields $at(device)]]
        set valid [expr {[llength $fields] == $width && $device in $devices && [string trim $line $allowed] eq ""}]
        if {$valid} {
            foreach field [lreplace $fields $at(device) $at(device)] {
                if {![string is double -strict $field]} {
                    set valid 0
                    break
                }
            }
        }
        if {!$valid} {
            error [garbled $name $number $line $names]
        }
        foreach column {temp l vgs vds} {
            set field [lindex $fields $at($column)]
            if {![info exists canonical($field)]} {
                set canonical($field) [key $field]
            }
            set $column $canonical($field)
        }
        set group "$device $temp $l"
        set cell "$group $vgs $vds"
        if {[info exists seen($cell)]} {
            error "$name: line $number repeats line $seen($cell) ($device at $temp C, l $l um, vgs $vgs V, vds $vds V)"
        }
        set seen($cell) $number
        set row($cell) $fields
        lappend gates($group) $vgs
        lappend drains($group) $vds
        incr count
    }
    if {![llength $names]} {
        error "$name: the table is empty"
    }
    if {!$count} {
        error "$name: the table has a header but no rows"
    }

    # complete grid per group
    set groups [lsort [array names gates]]
    set grids [dict create]
    foreach group $groups {
        lassign $group device temp l
        set where "$device at $temp C, l $l um"
        set vgs [lsort -real -unique $gates($group)]
        set vds [lsort -real -unique $drains($group)]
        if {[llength $vgs] < 2 || [llength $vds] < 2} {
            error "$name: $where needs at least two vgs and two vds values, has [llength $vgs] and [llength $vds]"
        }
        set rows {}
        foreach gate $vgs {
            foreach drain $vds {
                set cell "$group $gate $drain"
                if {![info exists row($cell)]} {
                    error "$name: grid is incomplete, $where has no row at vgs $gate V, vds $drain V"
                }
                lappend rows $row($cell)
            }
        }
        dict set grids $group [dict create vgs $vgs vds $vds rows $rows positions $positions]
    }

    # every device, temp and l
    set temps [lsort -real -unique [lmap group $groups {lindex $group 1}]]
    set lengths [lsort -real -unique [lmap group $groups {lindex $group 2}]]
    foreach device $devices {
        foreach temp $temps {
            foreach l $lengths {
                set group "$device $temp $l"
                if {![info exists gates($group)]} {
                    error "$name: grid is incomplete, $device at $temp C, l $l um has no rows"
                }
            }
        }
    }

    check_axes $name $axes $grids $temps $lengths
    dict set tables $corner $grids
    return $count
}

proc azuta::gmid::present {values value} {
    variable resolution
    foreach candidate $values {
        if {abs($candidate - $value) <= $resolution} {
            return 1
        }
    }
    return 0
}

proc azuta::gmid::check_axes {name axes grids temps lengths} {
    foreach temp [dict get $axes temps] {
        if {![present $temps $temp]} {
            error "$name: temperature $temp C is missing (the table has [join $temps {, }] C)"
        }
    }
    foreach l [dict get $axes lengths] {
        if {![present $lengths $l]} {
            error "$name: length $l um is missing (the table has [join $lengths {, }] um)"
        }
    }
    foreach group [lsort [dict keys $grids]] {
        lassign $group device temp l
        foreach axis {vgs vds} {
            set values [dict get $grids $group $axis]
            foreach bias [dict get $axes $axis] {
                if {![present $values $bias]} {
                    error "$name: $axis $bias V is missing for $device at $temp C, l $l um"
                }
            }
        }
    }
}

proc azuta::gmid::table {corner device} {
    variable devices
    variable tables

    if {![dict exists $tables $corner]} {
        set loaded [lsort [dict keys $tables]]
        error "gm/ID table for corner '$corner' is not loaded (loaded: [expr {[llength $loaded] ? [join $loaded {, }] : {none}}])"
    }
    if {$device ni $devices} {
        error "unknown device '$device' (known: [join $devices {, }])"
    }
    return [dict get $tables $corner]
}

proc azuta::gmid::temps {corner device} {
    set grids [table $corner $device]
    set found {}
    foreach group [dict keys $grids] {
        if {[lindex $group 0] eq $device} {
            lappend found [lindex $group 1]
        }
    }
    return [lsort -real -unique $found]
}

proc azuta::gmid::lengths {corner device {temp {}}} {
    set grids [table $corner $device]
    if {$temp ne ""} {
        numeric temp $temp C
        set temp [key $temp]
    }
    set found {}
    foreach group [dict keys $grids] {
        lassign $group present at l
        if {$present eq $device && ($temp eq "" || $at eq $temp)} {
            lappend found $l
        }
    }
    return [lsort -real -unique $found]
}

proc azuta::gmid::numeric {what value unit} {
    variable numeral

    if {![regexp "^$numeral\$" $value]} {
        error "$what must be a number[expr {$unit eq {} ? {} : " in $unit"}], got '$value'"
    }
}

proc azuta::gmid::quantity {name} {
    variable quantities

    if {$name ni $quantities && $name ne "gm_id"} {
        error "unknown quantity '$name': quantities are [join $quantities {, }], gm_id"
    }
    return $name
}

proc azuta::gmid::grid {corner device l temp} {
    set grids [table $corner $device]
    numeric temp $temp C
    numeric l $l um
    set temp [key $temp]
    set l [key $l]

    set group [list $device $temp $l]
    if {[dict exists $grids $group]} {
        return [dict get $grids $group]
    }
    set tabulated [temps $corner $device]
    if {$temp ni $tabulated} {
        error "temperature $temp C is not in the $corner table for $device (temperatures: [join $tabulated {, }] C)"
    }
    error "length $l um is not tabulated for $device at $temp C in $corner (lengths: [join [lengths $corner $device $temp] {, }] um)"
}

proc azuta::gmid::locate {values bias what} {
    variable slack

    set first [lindex $values 0]
    set last [lindex $values end]
    if {$bias < $first - $slack || $bias > $last + $slack} {
        error "$what $bias V is outside the table, $first to $last V"
    }
    set index [lsearch -bisect -real $values $bias]
    set index [expr {max(0, min($index, [llength $values] - 2))}]
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    set fraction [expr {max(0.0, min(1.0, ($bias - $low) / double($high - $low)))}]
    return [list $index $fraction]
}

proc azuta::gmid::interpolate {grid quantity vgs vds} {
    set column [dict get $grid positions $quantity]
    lassign [locate [dict get $grid vgs] $vgs vgs] i tg
    lassign [locate [dict get $grid vds] $vds vds] j td
    set rows [dict get $grid rows]
    set stride [llength [dict get $grid vds]]

    set k [expr {$i * $stride + $j}]
    set f00 [lindex $rows $k $column]
    set f01 [lindex $rows $k+1 $column]
    set f10 [lindex $rows [expr {$k + $stride}] $column]
    set f11 [lindex $rows [expr {$k + $stride + 1}] $column]
    return [expr {(1 - $tg) * (1 - $td) * $f00 + $tg * (1 - $td) * $f10
            + (1 - $tg) * $td * $f01 + $tg * $td * $f11}]
}

proc azuta::gmid::value {grid quantity vgs vds} {
    if {$quantity ne "gm_id"} {
        return [interpolate $grid $quantity $vgs $vds]
    }
    set id [interpolate $grid id $vgs $vds]
    if {$id == 0} {
        error "gm_id is undefined at vgs $vgs V, vds $vds V, where id is zero"
    }
    return [expr {[interpolate $grid gm $vgs $vds] / $id}]
}

proc azuta::gmid::look_up {corner device quantity l vgs vds {temp 27}} {
    table $corner $device
    quantity $quantity
    numeric vgs $vgs V
    numeric vds $vds V
    return [value [grid $corner $device $l $temp] $quantity $vgs $vds]
}

proc azuta::gmid::vgs_for {corner device quantity target l vds {temp 27}} {
    variable steps

    table $corner $device
    quantity $quantity
    numeric $quantity $target {}
    numeric vds $vds V
    set grid [grid $corner $device $l $temp]
    set gates [dict get $grid vgs]
    set curve [lmap gate $gates {value $grid $quantity $gate $vds}]

    set least [tcl::mathfunc::min {*}$curve]
    set greatest [tcl::mathfunc::max {*}$curve]
    if {$target < $least || $target > $greatest} {
        error "$quantity $target is outside its range $least to $greatest for $device at l $l um, vds $vds V, $temp C in $corner"
    }

    # where the curve folds back (gm/id at low vgs, where leakage takes
    # over) the crossing at the highest vgs is taken, the branch that
    # gm/id sizing works on
    for {set k [expr {[llength $gates] - 2}]} {$k >= 0} {incr k -1} {
        set lower [lindex $curve $k]
        set upper [lindex $curve $k+1]
        if {min($lower, $upper) <= $target && $target <= max($lower, $upper)} {
            break
        }
    }

    set low [lindex $gates $k]
    set high [lindex $gates $k+1]
    set rising [expr {$upper >= $lower}]
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {([value $grid $quantity $middle $vds] < $target) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
