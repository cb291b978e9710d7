package require json

namespace eval azuta::spec {
    namespace export load corners corner rows row bound limit

    variable processes {tt ff ss fs sf}
    variable levels {low high}
    variable needed {name process vdd temp}
    variable temps {-273 400}

    variable loaded_from ""
    variable corner_data [dict create]
    variable row_data [dict create]
}

proc azuta::spec::is_table {value} {
    return [expr {![catch {dict size $value}]}]
}

# a number as JSON writes it, and finite; tcl alone would take 010 as
# octal and accept 0x10, Inf and NaN
proc azuta::spec::is_number {value} {
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs($value) < 1e300}]
}

proc azuta::spec::read_json {path} {
    if {![file isfile $path]} {
        error "no specification file $path"
    }
    set fd [open $path]
    try {
        set text [read $fd]
    } finally {
        close $fd
    }
    if {[catch {json::json2dict $text} data]} {
        error "$path: invalid JSON: $data"
    }
    return $data
}

proc azuta::spec::check_corner {path index entry} {
    variable processes
    variable levels
    variable needed
    variable temps

    set where "$path: corners\[$index\]"
    if {![is_table $entry]} {
        error "$where is not a table"
    }
    if {[dict exists $entry name]} {
        append where " ([dict get $entry name])"
    }
    foreach key $needed {
        if {![dict exists $entry $key]} {
            error "$where has no $key"
        }
    }

    set process [dict get $entry process]
    if {$process ni $processes} {
        error "$where: unknown process '$process': processes are [join $processes {, }]"
    }
    foreach key {vdd temp} {
        set value [dict get $entry $key]
        if {![is_number $value]} {
            error "$where: $key '$value' is not a number"
        }
    }
    set vdd [dict get $entry vdd]
    if {$vdd <= 0} {
        error "$where: vdd $vdd V is not positive"
    }
    lassign $temps coldest hottest
    set temp [dict get $entry temp]
    if {$temp < $coldest || $temp > $hottest} {
        error "$where: temp $temp C is outside $coldest to $hottest C"
    }

    set corner [dict create]
    foreach key $needed {
        dict set corner $key [dict get $entry $key]
    }
    foreach key {res cap} {
        set level nom
        if {[dict exists $entry $key]} {
            set level [dict get $entry $key]
            if {$level ni $levels} {
                error "$where: $key '$level' is neither low nor high"
            }
        }
        dict set corner $key $level
    }
    return $corner
}

proc azuta::spec::check_row {path index entry} {
    set where "$path: specs\[$index\]"
    if {![is_table $entry]} {
        error "$where is not a table"
    }
    if {![dict exists $entry name]} {
        error "$where has no name"
    }
    append where " ([dict get $entry name])"
    foreach key {min max} {
        if {[dict exists $entry $key] && ![is_number [dict get $entry $key]]} {
            error "$where: $key '[dict get $entry $key]' is not a number"
        }
    }
    if {[dict exists $entry stretch] && ![string is boolean -strict [dict get $entry stretch]]} {
        error "$where: stretch '[dict get $entry stretch]' is neither true nor false"
    }
    return $entry
}

# checked entries by name
proc azuta::spec::entries {path kind checker list} {
    set found [dict create]
    set index 0
    foreach entry $list {
        set checked [$checker $path $index $entry]
        set name [dict get $checked name]
        if {[dict exists $found $name]} {
            error "$path: $kind '$name' appears twice"
        }
        dict set found $name $checked
        incr index
    }
    return $found
}

proc azuta::spec::load {path} {
    variable loaded_from
    variable corner_data
    variable row_data

    set data [read_json $path]
    foreach key {corners specs} {
        if {![is_table $data] || ![dict exists $data $key] || ![llength [dict get $data $key]]} {
            error "$path: the $key list is missing or empty"
        }
    }

    set found_corners [entries $path corner check_corner [dict get $data corners]]
    set found_rows [entries $path row check_row [dict get $data specs]]

    set loaded_from $path
    set corner_data $found_corners
    set row_data $found_rows
    return $path
}

proc azuta::spec::loaded {} {
    variable loaded_from
    if {$loaded_from eq ""} {
        error "no specification loaded"
    }
}

proc azuta::spec::corners {} {
    variable corner_data
    loaded
    return [dict keys $corner_data]
}

proc azuta::spec::pick {kind data name} {
    loaded
    if {![dict exists $data $name]} {
        error "unknown $kind '$name': ${kind}s are [join [dict keys $data] {, }]"
    }
    return [dict get $data $name]
}

proc azuta::spec::corner {name} {
    variable corner_data
    return [pick corner $corner_data $name]
}

proc azuta::spec::rows {{option ""}} {
    variable row_data
    loaded
    switch -- $option {
        "" {
            return [dict keys $row_data]
        }
        -binding {
            set binding {}
            dict for {name row} $row_data {
                if {![dict exists $row stretch] || ![string is true -strict [dict get $row stretch]]} {
                    lappend binding $name
                }
            }
            return $binding
        }
        default {
            error "rows: unknown option '$option': the only option is -binding"
        }
    }
}

proc azuta::spec::row {name} {
    variable row_data
    return [pick row $row_data $name]
}

proc azuta::spec::bound {name} {
    set row [row $name]
    set result [dict create]
    foreach key {min max} {
        if {[dict exists $row $key]} {
            dict set result $key [dict get $row $key]
        }
    }
    return $result
}

# one bound, required
proc azuta::spec::limit {name key} {
    variable loaded_from
    set bound [bound $name]
    if {![dict exists $bound $key]} {
        error "$loaded_from: row $name has no $key"
    }
    return [dict get $bound $key]
}
