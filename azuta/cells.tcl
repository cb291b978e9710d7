namespace eval azuta::cells {
    namespace export options sizes

    # drawing limits of the 5 V devices, um
    variable limits {
        w_min 0.42
        l_min 0.5
        grid  0.005
    }

    variable drawn {inv_pair switch_p switch_n finger_endcap inv_pair_row3 switch_p_row3 switch_n_row3 finger_row
        res_seg res_seg_row3 comp_half}
    variable memo {}

    # cells drawn by a script of another name, relative to cells/
    variable scripts {
        ring_strip_p      ring_strip/ring_strip.tcl
        ring_strip_n      ring_strip/ring_strip.tcl
        ring_strip_p_row3 ring_strip/ring_test.tcl
        ring_strip_n_row3 ring_strip/ring_test.tcl
        ring_n_test       ring_strip/ring_test.tcl
        ring_p_inv        ring_strip/ring_test.tcl
        ring_p_inv_flip   ring_strip/ring_test.tcl
        res_seg_end       res_seg/serpentine.tcl
        serpentine        res_seg/serpentine.tcl
        finger_serpentine_side       pairs/pairs.tcl
        finger_serpentine_side_flip  pairs/pairs.tcl
        finger_serpentine_stack      pairs/pairs.tcl
        finger_serpentine_stack_flip pairs/pairs.tcl
        ring_p_serpentine            pairs/pairs.tcl
        ring_p_serpentine_flip       pairs/pairs.tcl
        ring_p_finger_row            pairs/pairs.tcl
        ring_p_finger_row_flip       pairs/pairs.tcl
    }
    lappend drawn {*}[dict keys $scripts]

    # least sizes other than the device limits, um; a res_high_po body is
    # drawn 0.16 um shorter than its l, and poly.1a asks for 0.35 um
    variable floors {
        res_seg      {l 0.51}
        ring_strip_p {length 0.36 width 0.41}
        ring_strip_n {length 0.36 width 0.41}
    }

    # widths a finger row is drawn for: a size of the cell, or a limit where it has no such device
    variable row_widths {
        inv_pair      {row_wn wn row_wp wp}
        switch_p      {row_wn w_min row_wp w}
        switch_n      {row_wn w row_wp w_min}
        finger_endcap {row_wn w_min row_wp w_min}
    }

    # test cells drawn from leaf cells, with the options of the leaf where there is one
    variable parts {
        inv_pair_row3 inv_pair
        switch_p_row3 switch_p
        switch_n_row3 switch_n
        finger_row    {inv_pair switch_p switch_n}
    }
}

proc azuta::cells::known {} {
    variable drawn
    return [lsort $drawn]
}

# default sizes from the .subckt line of the cell's schematic
proc azuta::cells::sizes {cell} {
    variable memo
    if {[dict exists $memo $cell]} {
        return [dict get $memo $cell]
    }
    set path [schematic $cell]
    set text [azuta::read_text $path "no schematic $path for cell '$cell'"]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> rest]} {
        error "$path has no .subckt $cell line"
    }
    set result {}
    foreach word [regexp -all -inline {\S+} $rest] {
        if {![string match *=* $word]} continue
        lassign [split $word =] key value
        if {![string is double -strict $value]} {
            error "$path: default $key of $cell is '$value', not a number"
        }
        dict set result [string tolower $key] $value
    }
    dict set memo $cell $result
    return $result
}

# the drawing script, in the folder of the cell or of its leaf
proc azuta::cells::script {cell} {
    variable scripts
    if {[dict exists $scripts $cell]} {
        return [file join $azuta::root cells [dict get $scripts $cell]]
    }
    set found [glob -nocomplain [file join $azuta::root cells * $cell.tcl]]
    if {[llength $found] != 1} {
        error "no drawing script cells/*/$cell.tcl"
    }
    return [lindex $found 0]
}

# the schematic beside the drawing script
proc azuta::cells::schematic {cell} {
    variable scripts
    if {[dict exists $scripts $cell]} {
        return [file join [file dirname [script $cell]] $cell.spice]
    }
    set found [glob -nocomplain [file join $azuta::root cells * $cell.spice]]
    if {[llength $found] != 1} {
        return [file join $azuta::root cells $cell $cell.spice]
    }
    return [lindex $found 0]
}

proc azuta::cells::options {cell arguments} {
    variable parts

    if {$cell ni [known]} {
        error "unknown cell '$cell': known cells are [join [known] {, }]"
    }
    if {![dict exists $parts $cell]} {
        return [leaf_options $cell $cell $arguments]
    }
    set leaves [dict get $parts $cell]
    if {[llength $leaves] == 1} {
        return [leaf_options $cell [lindex $leaves 0] $arguments]
    }
    if {[llength $arguments]} {
        error "$cell takes no options, got '[join $arguments]'"
    }
    return [common_row [lmap leaf $leaves {list $leaf [leaf_options $cell $leaf {}]}]]
}

# row widths raised to the widest cell of the row
proc azuta::cells::common_row {cells} {
    set widest {}
    foreach pair $cells {
        lassign $pair leaf params
        foreach key {row_wn row_wp} {
            if {![dict exists $widest $key] || [dict get $params $key] > [dict get $widest $key]} {
                dict set widest $key [dict get $params $key]
            }
        }
    }
    set result {}
    foreach pair $cells {
        lassign $pair leaf params
        dict set result $leaf [dict merge $params $widest]
    }
    return $result
}

# least value of each option; a row is never narrower than the cell's own device
proc azuta::cells::least {leaf params} {
    variable limits
    variable row_widths
    variable floors
    set rows [expr {[dict exists $row_widths $leaf] ? [dict get $row_widths $leaf] : {}}]
    set result {}
    foreach key [dict keys $params] {
        if {[string match l* $key]} {
            set source l_min
        } elseif {[dict exists $rows $key]} {
            set source [dict get $rows $key]
        } else {
            set source w_min
        }
        dict set result $key [expr {[dict exists $params $source] ? [dict get $params $source] : [dict get $limits $source]}]
        if {[dict exists $floors $leaf $key]} {
            dict set result $key [dict get $floors $leaf $key]
        }
    }
    return $result
}

proc azuta::cells::leaf_options {cell leaf arguments} {
    variable limits
    variable row_widths

    set params [sizes $leaf]
    set rows [expr {[dict exists $row_widths $leaf] ? [dict keys [dict get $row_widths $leaf]] : {}}]
    foreach key $rows {
        dict set params $key {}
    }
    if {[llength $arguments] % 2} {
        error "$cell: options come in pairs (-name value), got '[join $arguments]'"
    }

    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $params $key]} {
            error "$cell: unknown option '$option': options are [join [lmap k [dict keys $params] {string cat - $k}] {, }]"
        }
        if {![string is double -strict $value]} {
            error "$cell: $option must be a number in um, got '$value'"
        }
        dict set params $key $value
    }

    set least [least $leaf $params]
    foreach key $rows {
        if {[dict get $params $key] eq ""} {
            dict set params $key [dict get $least $key]
        }
    }
    dict for {key value} $params {
        set minimum [dict get $least $key]
        if {$value < $minimum - 1e-9} {
            set what [expr {[string match l* $key] ? "length" : $key in $rows ? "row width" : "width"}]
            error "$cell: $what -$key $value um is under the minimum of $minimum um"
        }
        set steps [expr {$value / [dict get $limits grid]}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$cell: -$key $value um is off the [dict get $limits grid] um grid"
        }
    }
    return $params
}

# drawn cells of a test cell's schematic, each as {name cell sizes}, where
# an instance with sizes is drawn as a cell of its own, cell_instance
proc azuta::cells::placed {path} {
    set text [azuta::read_text $path "no test cell schematic $path"]
    set top [file tail [file rootname $path]]
    set inside 0
    set closed 0
    set parts [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $top} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set closed 1
            break
        }
        if {![string match x* $first]} continue
        set sizes {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                lappend sizes -[string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set cell [lindex $nodes end]
        if {$cell ni [known]} {
            error "$path: instance [lindex $words 0] is of '$cell', which is not a drawn cell"
        }
        set name $cell
        if {[llength $sizes]} {
            set name ${cell}_[string range $first 1 end]
        }
        dict set parts $name [list $name $cell $sizes]
    }
    if {!$closed} {
        error "$path has no .subckt $top closed by .ends"
    }
    if {![dict size $parts]} {
        error "$path: $top has no instance of a drawn cell"
    }
    return [dict values $parts]
}
